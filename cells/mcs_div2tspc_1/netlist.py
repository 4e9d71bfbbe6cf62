"""mcs_div2tspc_1: TSPC divide-by-2, Q toggles on each rising CLK edge.

The mcs_dfftspc_1 flop (X latch, precharged Y, QB latch, Q = !QB inverter)
with its first stage gated by its own QB instead of D: X = !QB = Q is
sampled while CLK is low, so the rising edge stores !Q.  QB is held by
stage 3 while CLK is low (MN4 off, Y precharged high turns MP4 off), so the
first stage never sees the edge it is causing.  No reset: the start state
is whatever the supply ramp leaves.
Widths in um are the sizing variables.
"""

PORTS = ["CLK", "Q", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "Q": "O", "VDD": "B", "VSS": "B"}

PARAMS = {      # width (um) of each device group; L is 0.13 um
    "wp1": 0.48,   # stage 1 p stack (QB, CLK)
    "wn1": 0.30,   # stage 1 n (QB)
    "wp2": 0.40,   # stage 2 precharge p (CLK)
    "wn2": 0.34,   # stage 2 evaluate n stack (X, CLK)
    "wp3": 0.48,   # stage 3 p (Y)
    "wn3": 0.34,   # stage 3 n stack (CLK, Y)
    "wpo": 0.48,   # output inverter p
    "wno": 0.34,   # output inverter n
}

# no data input: ten cycles from either start state of the model's register
BENCH = {"inputs": {}, "outputs": ["Q"], "init": {"q_r": [0, 1]}, "window": None, "divide": {}}

# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    ("MP1", "p", "a",  "QB",  "VDD", "wp1"),
    ("MP2", "p", "X",  "CLK", "a",   "wp1"),
    ("MN1", "n", "X",  "QB",  "VSS", "wn1"),
    ("MP3", "p", "Y",  "CLK", "VDD", "wp2"),
    ("MN2", "n", "Y",  "X",   "b",   "wn2"),
    ("MN3", "n", "b",  "CLK", "VSS", "wn2"),
    ("MP4", "p", "QB", "Y",   "VDD", "wp3"),
    ("MN4", "n", "QB", "CLK", "c",   "wn3"),
    ("MN5", "n", "c",  "Y",   "VSS", "wn3"),
    ("MP5", "p", "Q",  "QB",  "VDD", "wpo"),
    ("MN6", "n", "Q",  "QB",  "VSS", "wno"),
]
