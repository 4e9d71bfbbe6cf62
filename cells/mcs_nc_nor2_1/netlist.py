"""mcs_nc_nor2_1: TSPC NC stage, nor2 form (Y = !(A | B) when it acts), drive 1.

N-precharged stage (Yuan-Svensson precharged N-block): precharges Y high
while CLK is low, evaluates through the n network while CLK is high; Y is
dynamic (held by its capacitance) when the network is off.
Stage types and their clock phases: docs/stages.md.  dont_use for free
synthesis: the stages are meant to be chained in a pipeline.
"""

PORTS = ["CLK", "A", "B", "Y", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "A": "I", "B": "I", "Y": "O", "VDD": "B", "VSS": "B"}

PARAMS = {      # width (um); L is 0.13 um
    "wp": 0.60,    # every p device
    "wn": 0.60,    # every n device
}

# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    ("MP1", "p", "Y", "CLK", "VDD", "wp"),
    ("MN1", "n", "Y", "A", "f1", "wn"),
    ("MN2", "n", "Y", "B", "f2", "wn"),
    ("MN3", "n", "f1", "CLK", "VSS", "wn"),
    ("MN4", "n", "f2", "CLK", "VSS", "wn"),
]

# docs/bench.md: inputs change on the edge before the phase in which the stage
# acts and Y is sampled at the end of that phase.
BENCH = {"clock": "CLK", "inputs": {"A": [1, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 0],
                     "B": [0, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 1]},
         "outputs": ["Y"], "launch": "fall", "sample": "fall",
         "window": "half", "divide": {}}
