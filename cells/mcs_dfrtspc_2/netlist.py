"""mcs_dfrtspc_2: positive-edge TSPC D flip-flop, drive 2, asynchronous
active-low reset RESET_B (Q = 0 while RESET_B is low): mcs_dfrtspc_1 with
its output inverter doubled, two fingers per device (MP5a/MP5b, MN6a/MN6b)
sharing the Q drain.

The mcs_dfftspc_1 flop (X = !D latch, Y precharged, QB = !Y latch, Q = !QB)
with the reset acting on X and QB:
  MPRX   VDD -> X, and MNRX in series with MN1: X is held high.  With CLK high
         Y then evaluates low and MP4 holds QB high; with CLK low Y precharges.
  MPRQ   VDD -> QB: QB high while CLK is low (MP4 and MN4 both off).
  MNRQ   in series with MN4 and MN5: no path pulls QB low during reset, also not in
         the instant after a rising edge before Y has fallen.
No node is left floating in a wrong state at release: with CLK high, X is
high and Y low, so QB stays high through the rest of the high phase (X may
only fall, as in normal operation); with CLK low, X follows D and Y is
precharged, so the first rising edge evaluates as in normal operation.

Gate lengths are variables on the p devices whose off current leaks into a
dynamic node held low (the n gates stay at 0.13 um: SG13G2's LV nmos leaks
more with a longer gate, reports/low_clock.md): MP1/MP2 and MPRX (X while
CLK is high), MP4 and MPRQ (QB while CLK is low).
"""

PORTS = ["CLK", "D", "RESET_B", "Q", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "D": "I", "RESET_B": "I", "Q": "O", "VDD": "B", "VSS": "B"}

PARAMS = {      # width (um) of each device group; lp*: gate lengths (um)
    "wp1": 0.48,   # stage 1 p stack (D, CLK)
    "wn1": 0.34,   # stage 1 n stack (D, RESET_B)
    "wp2": 0.40,   # stage 2 precharge p (CLK)
    "wn2": 0.34,   # stage 2 evaluate n stack (X, CLK)
    "wp3": 0.48,   # stage 3 p (Y)
    "wn3": 0.34,   # stage 3 n stack (CLK, RESET_B, Y)
    "wpo": 0.48,   # output inverter p, per finger
    "wno": 0.34,   # output inverter n, per finger
    "wpr": 0.30,   # reset pull-ups on X and QB
    "lp1": 0.13,   # stage 1 p stack (D, CLK)
    "lp3": 0.13,   # stage 3 p (Y)
    "lpr": 0.13,   # reset pull-ups on X and QB
}

BENCH = {"ties": {"RESET_B": 1}}

# name, type, drain, gate, source, width parameter[, length parameter]
# (bulk: VDD for p, VSS for n; L 0.13 um where no length is named)
DEVICES = [
    ("MP1", "p", "a",  "D",       "VDD", "wp1", "lp1"),
    ("MP2", "p", "X",  "CLK",     "a",   "wp1", "lp1"),
    ("MN1", "n", "X",  "D",       "e",   "wn1"),
    ("MNRX", "n", "e", "RESET_B", "VSS", "wn1"),
    ("MPRX", "p", "X", "RESET_B", "VDD", "wpr", "lpr"),
    ("MP3", "p", "Y",  "CLK",     "VDD", "wp2"),
    ("MN2", "n", "Y",  "X",       "b",   "wn2"),
    ("MN3", "n", "b",  "CLK",     "VSS", "wn2"),
    ("MP4", "p", "QB", "Y",       "VDD", "wp3", "lp3"),
    ("MPRQ", "p", "QB", "RESET_B", "VDD", "wpr", "lpr"),
    ("MN4", "n", "QB", "CLK",     "c",   "wn3"),
    ("MNRQ", "n", "c", "RESET_B", "f",   "wn3"),
    ("MN5", "n", "f",  "Y",       "VSS", "wn3"),
    ("MP5a", "p", "Q", "QB",      "VDD", "wpo"),
    ("MP5b", "p", "Q", "QB",      "VDD", "wpo"),
    ("MN6a", "n", "Q", "QB",      "VSS", "wno"),
    ("MN6b", "n", "Q", "QB",      "VSS", "wno"),
]
