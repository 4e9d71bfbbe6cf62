"""mcs_dfrtspck_1: positive-edge TSPC D flip-flop, drive 1, asynchronous
active-low reset RESET_B, with a keeper on every dynamic node (a slow stage
of a ripple counter: holds its state with the clock stopped).

mcs_dfrtspc_1 (reset on X and QB: MPRX, MNRX, MPRQ, MNRQ) with a keeper on
X, Y and QB, each gated so that it acts only while its node floats
(docs/holding_cells.md says why each is gated as it is).  X's keeper
also passes MNKR (gate RESET_B): reset must raise X through MPRX even with
CLK stopped high, which a keeper to VSS would fight; QB's n keeper goes to c,
above MNRQ, so reset cuts it too.  wn2 0.70: with Y's keeper restoring Y once
X falls, Y must evaluate before D may move after the edge (0.34 failed the
hold placement at mos_ss 0.972 V 125 C, 1 GHz, pre-layout; 0.50 failed
`after_rise` there, extracted).  wp1 1.20: X must rise before the edge while
xk still holds X's keeper on, or the keeper pulls X back as CLK rises (0.70,
0.85 and 0.97 missed D 200-250 ps before the edge at mos_ss 0.972 V 125 C,
extracted); the stack's gate contacts sit on T3 (Cnt.e holds to 1.26).
Widths in um; L is 0.13 um.
"""

PORTS = ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "D": "I", "RESET_B": "I", "Q": "O", "VDD": "B", "VSS": "B"}
PARAMS = {
    "wp1": 1.20,   # stage 1 p stack (D, CLK): raises X before the edge against X's keeper; see above
    "wn1": 0.34,   # stage 1 n stack (D, RESET_B)
    "wp2": 0.40,   # stage 2 precharge p (CLK)
    "wn2": 0.70,   # stage 2 evaluate n stack (X, CLK): see above
    "wp3": 0.48,   # stage 3 p (Y)
    "wn3": 0.34,   # stage 3 n stack (CLK, RESET_B, Y)
    "wpo": 0.48,   # output inverter p
    "wno": 0.34,   # output inverter n
    "wpr": 0.30,   # reset pull-ups on X and QB
    "wpk": 0.30,   # keepers and their inverters, p
    "wnk": 0.30,   # keepers and their inverters, n
}
# the reset held inactive in the sequence bench
BENCH = {"ties": {"RESET_B": 1}}

# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    ("MP1", "p", "a",  "D",       "VDD", "wp1"),
    ("MP2", "p", "X",  "CLK",     "a",   "wp1"),
    ("MN1", "n", "X",  "D",       "e",   "wn1"),
    ("MNRX", "n", "e", "RESET_B", "VSS", "wn1"),
    ("MPRX", "p", "X", "RESET_B", "VDD", "wpr"),
    ("MP3", "p", "Y",  "CLK",     "VDD", "wp2"),
    ("MN2", "n", "Y",  "X",       "b",   "wn2"),
    ("MN3", "n", "b",  "CLK",     "VSS", "wn2"),
    ("MP4", "p", "QB", "Y",       "VDD", "wp3"),
    ("MPRQ", "p", "QB", "RESET_B", "VDD", "wpr"),
    ("MN4", "n", "QB", "CLK",     "c",   "wn3"),
    ("MNRQ", "n", "c", "RESET_B", "f",   "wn3"),
    ("MN5", "n", "f",  "Y",       "VSS", "wn3"),
    ("MP5", "p", "Q",  "QB",      "VDD", "wpo"),
    ("MN6", "n", "Q",  "QB",      "VSS", "wno"),
    ("MPXI", "p", "xk", "X", "VDD", "wpk"),
    ("MNXI", "n", "xk", "X", "VSS", "wnk"),
    ("MNKX", "n", "X", "xk", "g", "wnk"),
    ("MNKR", "n", "g", "RESET_B", "b", "wnk"),
    ("MPYI", "p", "yk", "Y", "VDD", "wpk"),
    ("MNYI", "n", "yk", "Y", "VSS", "wnk"),
    ("MPKY1", "p", "ky", "X", "VDD", "wpk"),
    ("MPKY2", "p", "Y", "yk", "ky", "wpk"),
    ("MNKY", "n", "Y", "yk", "b", "wnk"),
    ("MPKQ1", "p", "kq", "CLK", "VDD", "wpk"),
    ("MPKQ2", "p", "QB", "Q", "kq", "wpk"),
    ("MNKQ", "n", "QB", "Q", "c", "wnk"),
]
