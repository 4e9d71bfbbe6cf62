"""mcs_pc_inv_1: TSPC PC stage, inv form (Y = !A when it acts), drive 1.

P-precharged stage (Yuan-Svensson precharged P-block): predischarges Y low
while CLK is high, evaluates through the p network while CLK is low; Y is
dynamic when the network is off.
Stage types and their clock phases: docs/stages.md.  dont_use for free
synthesis: the stages are meant to be chained in a pipeline.
"""

PORTS = ["CLK", "A", "Y", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "A": "I", "Y": "O", "VDD": "B", "VSS": "B"}

PARAMS = {      # width (um); L is 0.13 um
    "wp": 0.80,    # every p device
    "wn": 0.42,    # every n device
}

# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    ("MP1", "p", "h", "CLK", "VDD", "wp"),
    ("MP2", "p", "Y", "A", "h", "wp"),
    ("MN1", "n", "Y", "CLK", "VSS", "wn"),
]

# docs/bench.md: inputs change on the edge before the phase in which the stage
# acts and Y is sampled at the end of that phase.
BENCH = {"clock": "CLK", "inputs": {"A": "SEQ10"},
         "outputs": ["Y"], "launch": "rise", "sample": "next_rise",
         "window": "half", "divide": {}}
