"""mcs_div23_1: dual-modulus divide-by-2/3 cell for a Vaucher-style
programmable divider chain (IEEE JSSC 35(7), 2000), built from two TSPC flops
with the cell's logic merged into their first stages.

Chain: cell i's CLK is cell i-1's FOUT (cell 0's is the input clock), cell
i's MODIN_B is cell i+1's MODOUT_B, the last cell's MODIN_B is tied low.  n
cells divide by 2^n + sum(P_i 2^i); the output is cell 0's MODOUT_B, low for
one input period per output period.  The modulus signals are active low.

With fo the cell's divide-by-2 phase and m its modulus-out state:
  flop A stores FOUT = !fo:        FOUT'     = fo | (m & P)   (P = 1 and m: hold fo one more
                                                                input period, i.e. divide by 3)
  flop B stores MODOUT_B = !m:     MODOUT_B' = MODIN_B | FOUT (m' = modin & fo)
Each flop is the mcs_dfftspc_1 TSPC flop (p-latch, precharged n stage,
n-latch, static output inverter) whose first stage computes !D as a complex
gate: an n network that pulls x low when D = 1, its dual p network in series
with the CLK p device.  Flop A reads fo and m from the stage-3 dynamic nodes
qa and qb (qa = !FOUT, qb = !MODOUT_B), held while its first stage samples
(CLK low), as the TSPC divide-by-2 feeds itself back.
Widths in um; L is 0.13 um.
"""

PORTS = ["CLK", "P", "MODIN_B", "FOUT", "MODOUT_B", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "P": "I", "MODIN_B": "I", "FOUT": "O", "MODOUT_B": "O",
             "VDD": "B", "VSS": "B"}

PARAMS = {
    "wpa1": 0.48,  # flop A stage 1 p network (three in series with CLK)
    "wna1": 0.30,  # flop A stage 1 n, qa alone
    "wna2": 0.34,  # flop A stage 1 n, qb and P in series
    "wpb1": 0.48,  # flop B stage 1 p stack (CLK, FOUT, MODIN_B)
    "wnb1": 0.30,  # flop B stage 1 n (parallel)
    "wp2": 0.40,   # stage 2 precharge p (CLK)
    "wn2": 0.34,   # stage 2 evaluate n stack
    "wp3": 0.48,   # stage 3 p
    "wn3": 0.34,   # stage 3 n stack
    "wpo": 0.48,   # output inverters p
    "wno": 0.34,   # output inverters n
}


def _stages(f, q):
    """Stages 2 and 3 and the output inverter of flop f, from x{f} to q{f} and output q."""
    return [
        (f"MP{f}4", "p", f"y{f}", "CLK", "VDD", "wp2"),
        (f"MN{f}4", "n", f"y{f}", f"x{f}", f"b{f}", "wn2"),
        (f"MN{f}5", "n", f"b{f}", "CLK", "VSS", "wn2"),
        (f"MP{f}5", "p", f"q{f}", f"y{f}", "VDD", "wp3"),
        (f"MN{f}6", "n", f"q{f}", "CLK", f"c{f}", "wn3"),
        (f"MN{f}7", "n", f"c{f}", f"y{f}", "VSS", "wn3"),
        (f"MP{f}6", "p", q, f"q{f}", "VDD", "wpo"),
        (f"MN{f}8", "n", q, f"q{f}", "VSS", "wno"),
    ]


# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = [
    # flop A stage 1: xa = !(qa | (qb & P)) while CLK is low
    ("MNa1", "n", "xa", "qa", "VSS", "wna1"),
    ("MNa2", "n", "xa", "qb", "sa", "wna2"),
    ("MNa3", "n", "sa", "P", "VSS", "wna2"),
    ("MPa1", "p", "xa", "CLK", "ka", "wpa1"),
    ("MPa2", "p", "ka", "qa", "ja", "wpa1"),
    ("MPa3", "p", "ja", "qb", "VDD", "wpa1"),
    ("MPa7", "p", "ja", "P", "VDD", "wpa1"),
    # flop B stage 1: xb = !(MODIN_B | FOUT) while CLK is low
    ("MNb1", "n", "xb", "MODIN_B", "VSS", "wnb1"),
    ("MNb2", "n", "xb", "FOUT", "VSS", "wnb1"),
    ("MPb1", "p", "xb", "CLK", "kb", "wpb1"),
    ("MPb2", "p", "kb", "FOUT", "jb", "wpb1"),
    ("MPb3", "p", "jb", "MODIN_B", "VDD", "wpb1"),
] + _stages("a", "FOUT") + _stages("b", "MODOUT_B")

# Sequences chosen (by exhaustive model runs) so that the outputs are the same
# from every start state after two cycles, every input transition occurs, and
# swapping MODIN_B and P changes the outputs.  The cell has no reset: the
# golden model is run from each start state of its two flops.
BENCH = {
    "clock": "CLK",
    "inputs": {"MODIN_B": "0101010010", "P": "0100101010"},
    "outputs": ["FOUT", "MODOUT_B"],
    "init": {"fout_r": [0, 1], "modout_b_r": [0, 1]},
    "window": "cycle", "divide": {},
}
