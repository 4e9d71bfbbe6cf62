"""mcs_pc_nand2_1: TSPC PC stage, nand2 form (Y = !(A & B) when it acts), drive 1.

P-precharged stage (Yuan-Svensson precharged P-block): predischarges Y low
while CLK is high, evaluates through the p network while CLK is low; Y is
dynamic when the network is off.
Stage types and their clock phases: docs/stages.md.  dont_use for free
synthesis: the stages are meant to be chained in a pipeline.
"""

PORTS = ["CLK", "A", "B", "Y", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "A": "I", "B": "I", "Y": "O", "VDD": "B", "VSS": "B"}

PARAMS = {      # width (um); L is 0.13 um
    "wp": 0.80,    # every p device
    "wn": 0.42,    # every n device
}

# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    ("MP1", "p", "h", "CLK", "VDD", "wp"),
    ("MP2", "p", "Y", "A", "h", "wp"),
    ("MP3", "p", "Y", "B", "h2", "wp"),
    ("MP4", "p", "h2", "CLK", "VDD", "wp"),
    ("MN1", "n", "Y", "CLK", "VSS", "wn"),
]

# docs/bench.md: inputs change on the edge before the phase in which the stage
# acts and Y is sampled at the end of that phase.
BENCH = {"clock": "CLK", "inputs": {"A": [1, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 0],
                     "B": [0, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 1]},
         "outputs": ["Y"], "launch": "rise", "sample": "next_rise",
         "window": "half", "divide": {}}
