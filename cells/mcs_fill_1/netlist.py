"""mcs_fill_1: filler, 1 site(s): rails, NWell, pSD and the tie diffusion
strips, contacted as the kit's fill cells are, that keep Activ and
Metal1 continuous across abutting cells."""
PORTS = ["VDD", "VSS"]
PORT_DIRS = {"VDD": "B", "VSS": "B"}
PARAMS = {}
DEVICES = []
