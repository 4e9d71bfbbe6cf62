"""mcs_dfftspck_1: positive-edge TSPC D flip-flop, drive 1, no reset, with a
keeper on every dynamic node, so that it holds its state with the clock
stopped in either phase and with D changing at any phase (a slow stage).

The mcs_dfftspc_1 flop (X = !D latch, Y precharged, QB = !Y latch, Q = !QB)
plus keepers that only act while their node floats, so none fights a
driver (no ratio to size, no static current):
  X   floats while CLK is high and D is low (captured D = 1, then D falls):
      held low by MNKX, gated by xk = !X (MPXI/MNXI), to b, which MN3 ties
      to VSS only while CLK is high.  Gated by xk, not Y: Y is still high
      when an X that rose before the edge must discharge it.
  Y   floats while CLK is high: held high by MPKY1-2 (gates X and yk = !Y,
      MPYI/MNYI: off while X evaluates Y, so the evaluation never fights
      them) and low by MNKY (gate yk) to b (CLK high only: the precharge
      never fights it).
  QB  floats while CLK is low: held by MPKQ1-2 (gates CLK and Q) and MNKQ
      (gate Q) to c, which MN5 ties to VSS while Y is high (always, with
      CLK low).
The previous keeper flop (Y held up only, X not at all) failed below about
1 MHz at mos_ff 1.32 V 125 C once D changed while CLK was high.
Widths in um; L is 0.13 um.
"""

PORTS = ["CLK", "D", "Q", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "D": "I", "Q": "O", "VDD": "B", "VSS": "B"}

PARAMS = {
    "wp1": 1.20,   # stage 1 p stack (D, CLK): X rises against xk's inverter and b's charge in time
    "wn1": 0.30,   # stage 1 n (D)
    "wp2": 0.40,   # stage 2 precharge p (CLK)
    "wn2": 0.70,   # stage 2 evaluate n stack (X, CLK), wide: Y falls before X does when D rises just after the edge
    "wp3": 0.48,   # stage 3 p (Y)
    "wn3": 0.34,   # stage 3 n stack (CLK, Y)
    "wpo": 0.48,   # output inverter p
    "wno": 0.36,   # output inverter n (at 0.34 the extracted cell stopped ngspice, "timestep too small", at mos_ss 1.08 V 125 C, 100 ns)
    "wpk": 0.30,   # keepers and their inverters, p (the narrowest contacted slot)
    "wnk": 0.30,   # keepers and their inverters, n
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
    ("MPXI", "p", "xk", "X",  "VDD", "wpk"),
    ("MNXI", "n", "xk", "X",  "VSS", "wnk"),
    ("MNKX", "n", "X",  "xk", "b",   "wnk"),
    ("MPYI", "p", "yk", "Y",  "VDD", "wpk"),
    ("MNYI", "n", "yk", "Y",  "VSS", "wnk"),
    ("MPKY1", "p", "ky", "X",  "VDD", "wpk"),
    ("MPKY2", "p", "Y",  "yk", "ky",  "wpk"),
    ("MNKY", "n", "Y",  "yk", "b",   "wnk"),
    ("MPKQ1", "p", "kq", "CLK", "VDD", "wpk"),
    ("MPKQ2", "p", "QB", "Q",  "kq",  "wpk"),
    ("MNKQ", "n", "QB", "Q",  "c",   "wnk"),
]
