"""mcs_div2tspck_1: TSPC divide-by-2 with a keeper on every dynamic node, Q
toggles on each rising CLK edge and holds with the clock stopped (the late
stages of a divider chain).  mcs_div2tspc_1 (the flop with its first stage
gated by its own QB) with the keepers of mcs_dfrtspck_1, each acting only
while its node floats (docs/holding_cells.md says why each is gated as it
is).  No reset.
Widths in um; L is 0.13 um.
"""

PORTS = ["CLK", "Q", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "Q": "O", "VDD": "B", "VSS": "B"}
# no data input: ten cycles from either start state of the model's register
BENCH = {"inputs": {}, "outputs": ["Q"], "init": {"q_r": [0, 1]}, "window": None, "divide": {}}
PARAMS = {
    "wp1": 0.70,   # stage 1 p stack (QB, CLK)
    "wn1": 0.30,   # stage 1 n (QB)
    "wp2": 0.40,   # stage 2 precharge p (CLK)
    "wn2": 0.34,   # stage 2 evaluate n stack (X, CLK)
    "wp3": 0.48,   # stage 3 p (Y)
    "wn3": 0.34,   # stage 3 n stack (CLK, Y)
    "wpo": 0.48,   # output inverter p
    "wno": 0.34,   # output inverter n
    "wpk": 0.30,   # keepers and their inverters, p
    "wnk": 0.30,   # keepers and their inverters, n
}

# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    ("MP1", "p", "a",  "QB",   "VDD", "wp1"),
    ("MP2", "p", "X",  "CLK", "a",   "wp1"),
    ("MN1", "n", "X",  "QB",   "VSS", "wn1"),
    ("MP3", "p", "Y",  "CLK", "VDD", "wp2"),
    ("MN2", "n", "Y",  "X",   "b",   "wn2"),
    ("MN3", "n", "b",  "CLK", "VSS", "wn2"),
    ("MP4", "p", "QB", "Y",   "VDD", "wp3"),
    ("MN4", "n", "QB", "CLK", "c",   "wn3"),
    ("MN5", "n", "c",  "Y",   "VSS", "wn3"),
    ("MP5", "p", "Q",  "QB",  "VDD", "wpo"),
    ("MN6", "n", "Q",  "QB",  "VSS", "wno"),
    # X low held while CLK is high
    ("MPXI", "p", "xk", "X", "VDD", "wpk"),
    ("MNXI", "n", "xk", "X", "VSS", "wnk"),
    ("MNKX", "n", "X", "xk", "b", "wnk"),
    # Y held both ways while CLK is high
    ("MPYI", "p", "yk", "Y", "VDD", "wpk"),
    ("MNYI", "n", "yk", "Y", "VSS", "wnk"),
    ("MPKY1", "p", "ky", "X", "VDD", "wpk"),
    ("MPKY2", "p", "Y", "yk", "ky", "wpk"),
    ("MNKY", "n", "Y", "yk", "b", "wnk"),
    # QB held both ways while CLK is low
    ("MPKQ1", "p", "kq", "CLK", "VDD", "wpk"),
    ("MPKQ2", "p", "QB", "Q", "kq", "wpk"),
    ("MNKQ", "n", "QB", "Q", "c", "wnk"),
]
