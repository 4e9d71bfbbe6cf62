"""mcs_dfftspck_1: positive-edge TSPC D flip-flop, drive 1, no reset, with
keepers so that every internal node is held while the clock stops.

The mcs_dfftspc_1 flop (X = !D latch, Y precharged, QB = !Y latch, Q = !QB)
plus weak feedback devices on the nodes that float with a stopped clock:
  MPK1-2  VDD -> Y,  gate QB: Y high while CLK is high and X low (the
          measured failure of the keeperless flop: Y leaks away through MN2/MN3);
  MPK3-4  VDD -> QB, gate Q, and MNK1-2 QB -> c, gate Q: QB while CLK is low
          (MP4 and MN4 are both off); MNK reaches VSS through MN5 (gate Y), so
          it is off whenever MP4 pulls QB up and never fights it.
X (high, floating while CLK is high and D low) needs no keeper: a keeper
there (VDD -> X, gate Y) changed no result of mcs.holdtime down to 100 Hz.
Each keeper is two devices in series: a contacted slot needs 0.30 um of
diffusion (Cnt.c each side), the generator then drew only L = 0.13, and one
0.30 um keeper overpowers the 0.34 um stacks at tt/ss 1.08 V (measured).
"""

PORTS = ["CLK", "D", "Q", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "D": "I", "Q": "O", "VDD": "B", "VSS": "B"}

# The cell's purpose: its state held while the clock stops (spec.toml: the
# cell's `hold`, low_clock.hold_period_s).  With D changing at every phase of
# the clock it does not (X floats once D falls after the rising edge, and Y's
# keeper only pulls up): reports/low_clock.md states what it holds, and the
# 10 ms is a row of the unmet list until a holding topology replaces it.

# The flop's bench, with its own hold guard: its hold time is longer than
# the spec's 100 ps (lib/ states it per corner), so D first changes 250 ps
# after the rising edge (at 1 GHz, a quarter period: the guard's ceiling).
BENCH = {"hold_guard_ps": 250.0}

PARAMS = {      # width (um) of each device group; L is 0.13 um
    "wp1": 0.48,   # stage 1 p stack (D, CLK)
    "wn1": 0.30,   # stage 1 n (D)
    "wp2": 0.40,   # stage 2 precharge p (CLK)
    "wn2": 0.60,   # stage 2 evaluate n stack (X, CLK), wide: Y must fall against its keeper
                   # before D may change; at 0.34 D changing 250 ps after the rising edge failed
                   # at mos_ss 0.972 V 125 C, 1 GHz (measured on the phase-covering bench); the
                   # generator's widest, 0.685, fails the kit's M1.c1
    "wp3": 0.48,   # stage 3 p (Y)
    "wn3": 0.34,   # stage 3 n stack (CLK, Y)
    "wpo": 0.48,   # output inverter p
    "wno": 0.34,   # output inverter n
    "wpk": 0.30,   # keepers, p (the narrowest device a contacted slot fits)
    "wnk": 0.30,   # QB keeper, n
}

# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    ("MP1", "p", "a",  "D",   "VDD", "wp1"),
    ("MP2", "p", "X",  "CLK", "a",   "wp1"),
    ("MN1", "n", "X",  "D",   "VSS", "wn1"),
    ("MP3", "p", "Y",  "CLK", "VDD", "wp2"),
    ("MN2", "n", "Y",  "X",   "b",   "wn2"),
    ("MN3", "n", "b",  "CLK", "VSS", "wn2"),
    ("MP4", "p", "QB", "Y",   "VDD", "wp3"),
    ("MN4", "n", "QB", "CLK", "c",   "wn3"),
    ("MN5", "n", "c",  "Y",   "VSS", "wn3"),
    ("MP5", "p", "Q",  "QB",  "VDD", "wpo"),
    ("MN6", "n", "Q",  "QB",  "VSS", "wno"),
    ("MPK1", "p", "Y",  "QB", "k1",  "wpk"),
    ("MPK2", "p", "k1", "QB", "VDD", "wpk"),
    ("MPK3", "p", "QB", "Q",  "k2",  "wpk"),
    ("MPK4", "p", "k2", "Q",  "VDD", "wpk"),
    ("MNK1", "n", "QB", "Q",  "k3",  "wnk"),
    ("MNK2", "n", "k3", "Q",  "c",   "wnk"),
]
