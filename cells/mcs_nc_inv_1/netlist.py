"""mcs_nc_inv_1: TSPC NC stage, inv form (Y = !A when it acts), drive 1.

N-precharged stage (Yuan-Svensson precharged N-block): precharges Y high
while CLK is low, evaluates through the n network while CLK is high; Y is
dynamic (held by its capacitance) when the network is off.
Stage types and their clock phases: docs/stages.md.  dont_use for free
synthesis: the stages are meant to be chained in a pipeline.
"""

PORTS = ["CLK", "A", "Y", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "A": "I", "Y": "O", "VDD": "B", "VSS": "B"}

PARAMS = {      # width (um); L is 0.13 um
    "wp": 0.60,    # every p device
    "wn": 0.60,    # every n device
}

# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    ("MP1", "p", "Y", "CLK", "VDD", "wp"),
    ("MN1", "n", "Y", "A", "f", "wn"),
    ("MN2", "n", "f", "CLK", "VSS", "wn"),
]

# docs/bench.md: inputs change on the edge before the phase in which the stage
# acts and Y is sampled at the end of that phase.
BENCH = {"clock": "CLK", "inputs": {"A": "SEQ10"},
         "outputs": ["Y"], "launch": "fall", "sample": "fall",
         "window": "half", "divide": {}}
