"""mcs_tap: well and substrate tie, two sites: p+ under VSS, n+ under VDD,
contacted every site.  Every logic cell ties its wells too; this cell lets a
block meet LU.b where rows hold only fill."""
PORTS = ["VDD", "VSS"]
PORT_DIRS = {"VDD": "B", "VSS": "B"}
PARAMS = {}
DEVICES = []
