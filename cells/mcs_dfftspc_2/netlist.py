"""mcs_dfftspc_2: positive-edge TSPC D flip-flop, drive 2, no reset.

mcs_dfftspc_1 with its output inverter doubled: two fingers per device
(MP5a/MP5b, MN6a/MN6b) sharing the Q drain.

Yuan-Svensson TSPC master-slave with a static output inverter:
  stage 1, p-latch (transparent while CLK is low):  X = !D
  stage 2, precharged n-stage (precharge while CLK low, evaluate high):  Y = !X
  stage 3, n-latch (transparent while CLK is high): QB = !Y
  output inverter:                                   Q = !QB
X, Y and QB are dynamic nodes; Y is the precharged node.
Widths and the p gate lengths below, in um, are the sizing variables (the
loop's record overrides them).

Gate lengths are variables on the p devices whose off current leaks into a
dynamic node held low (the n gates stay at 0.13 um: SG13G2's LV nmos leaks
more with a longer gate, reports/low_clock.md): MP2 (X while CLK is high)
and MP4 (QB while CLK is low).
"""

PORTS = ["CLK", "D", "Q", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "D": "I", "Q": "O", "VDD": "B", "VSS": "B"}

PARAMS = {      # width (um) of each device group; lp*: gate lengths (um)
    "wp1": 0.48,   # stage 1 p stack (D, CLK)
    "wn1": 0.30,   # stage 1 n (D)
    "wp2": 0.40,   # stage 2 precharge p (CLK)
    "wn2": 0.34,   # stage 2 evaluate n stack (X, CLK)
    "wp3": 0.48,   # stage 3 p (Y)
    "wn3": 0.34,   # stage 3 n stack (CLK, Y)
    "wpo": 0.48,   # output inverter p, per finger
    "wno": 0.34,   # output inverter n, per finger
    "lp1": 0.13,   # stage 1 p stack (D, CLK)
    "lp3": 0.13,   # stage 3 p (Y)
}

# name, type, drain, gate, source, width parameter[, length parameter]
# (bulk: VDD for p, VSS for n; L 0.13 um where no length is named)
DEVICES = [
    ("MP1", "p", "a",  "D",   "VDD", "wp1", "lp1"),
    ("MP2", "p", "X",  "CLK", "a",   "wp1", "lp1"),
    ("MN1", "n", "X",  "D",   "VSS", "wn1"),
    ("MP3", "p", "Y",  "CLK", "VDD", "wp2"),
    ("MN2", "n", "Y",  "X",   "b",   "wn2"),
    ("MN3", "n", "b",  "CLK", "VSS", "wn2"),
    ("MP4", "p", "QB", "Y",   "VDD", "wp3", "lp3"),
    ("MN4", "n", "QB", "CLK", "c",   "wn3"),
    ("MN5", "n", "c",  "Y",   "VSS", "wn3"),
    ("MP5a", "p", "Q", "QB",  "VDD", "wpo"),
    ("MP5b", "p", "Q", "QB",  "VDD", "wpo"),
    ("MN6a", "n", "Q", "QB",  "VSS", "wno"),
    ("MN6b", "n", "Q", "QB",  "VSS", "wno"),
]
