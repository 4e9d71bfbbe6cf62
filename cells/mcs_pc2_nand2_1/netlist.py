"""mcs_pc2_nand2_1: TSPC PC2 stage, nand2 form (Y = !(A & B) when it acts), drive 1.

P-C2MOS latch (Yuan-Svensson p-latch): transparent while CLK is low (Y = f);
while CLK is high only its n network can act (Y falls if f = 0, else holds),
so it holds when its input is predischarged low (driven by a PC stage).
Stage types and their clock phases: docs/stages.md.  dont_use for free
synthesis: the stages are meant to be chained in a pipeline.
"""

PORTS = ["CLK", "A", "B", "Y", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "A": "I", "B": "I", "Y": "O", "VDD": "B", "VSS": "B"}

PARAMS = {      # width (um); L is 0.13 um
    "wp": 0.62,    # every p device (one contact per slot: Metal1 passes under the VDD slot)
    "wn": 0.60,    # every n device
}

# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    ("MP1", "p", "m", "A", "VDD", "wp"),
    ("MP2", "p", "m", "B", "VDD", "wp"),
    ("MP3", "p", "Y", "CLK", "m", "wp"),
    ("MN1", "n", "Y", "A", "k", "wn"),
    ("MN2", "n", "k", "B", "VSS", "wn"),
]

# docs/bench.md: inputs change on the edge before the phase in which the stage
# acts and Y is sampled at the end of that phase.
BENCH = {"clock": "CLK", "inputs": {"A": [1, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 0],
                     "B": [0, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 1]},
         "outputs": ["Y"], "launch": "rise", "sample": "next_rise",
         "window": "half", "divide": {}}
