"""mcs_nc2_nor2_1: TSPC NC2 stage, nor2 form (Y = !(A | B) when it acts), drive 1.

N-C2MOS latch (Yuan-Svensson n-latch): transparent while CLK is high (Y =
f); while CLK is low only its p network can act (Y rises if f = 1, else
holds), so it holds when its input is precharged high (driven by an NC
stage).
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
    ("MP1", "p", "k", "A", "VDD", "wp"),
    ("MP2", "p", "Y", "B", "k", "wp"),
    ("MN1", "n", "Y", "CLK", "m", "wn"),
    ("MN2", "n", "m", "A", "VSS", "wn"),
    ("MN3", "n", "m", "B", "VSS", "wn"),
]

# docs/bench.md: inputs change on the edge before the phase in which the stage
# acts and Y is sampled at the end of that phase.
BENCH = {"clock": "CLK", "inputs": {"A": [1, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 0],
                     "B": [0, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 1]},
         "outputs": ["Y"], "launch": "fall", "sample": "fall",
         "window": "half", "divide": {}}
