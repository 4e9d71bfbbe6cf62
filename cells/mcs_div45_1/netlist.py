"""mcs_div45_1: dual-modulus divide-by-4/5 prescaler cell, modulus control MC
(MC = 0: divide by 4, MC = 1: divide by 5), from three TSPC flops with the
gating merged into their first stages.

With Q1, Q2, Q3 the three flops' states (FOUT = Q2):
  flop 1:  Q1' = !(Q2 | Q3)      first stage x1 = NAND(q2, q3)
  flop 2:  Q2' = Q1              first stage x2 = !Q1 (the mcs_dfftspc_1 stage)
  flop 3:  Q3' = Q2 & MC         first stage x3 = NAND(FOUT, MC)
MC = 0 clears Q3 and flops 1 and 2 form a twisted-ring divide-by-4; MC = 1
lets Q3 delay Q2 one more period (states 000, 100, 110, 011, 001: divide by
5).  Every state not on the cycle enters it within three periods.
Each flop is the mcs_dfftspc_1 TSPC flop (p-latch, precharged n stage, n-latch,
static output inverter) whose first stage computes !D; flop 1 reads q2 and q3,
the stage-3 dynamic nodes (q = !Q), held while its first stage samples
(CLK low), as the div23 cell's flop A does.  Flop 3 needs no output inverter:
only its q3 is read.
Widths in um; L is 0.13 um.
"""

PORTS = ["CLK", "MC", "FOUT", "VDD", "VSS"]
PORT_DIRS = {"CLK": "I", "MC": "I", "FOUT": "O", "VDD": "B", "VSS": "B"}

# At mos_ff 1.32 V -40 C the sequence fails with a CLK ramp of 0.3294 ns
# (20-80 %) or slower: during a slow edge the gated first stages and the
# precharged stages conduct at once.  The fast Liberty's CLK max_transition
# is the last index that passes (spec.toml: limits.clk_max_slew); typ and
# slow keep the library's clock index.

PARAMS = {
    "wp1": 0.48,   # stage 1 p (CLK in series with the input devices)
    "wn1": 0.34,   # stage 1 n, two in series (flops 1 and 3)
    "wnd": 0.30,   # stage 1 n, flop 2
    "wp2": 0.40,   # stage 2 precharge p (CLK)
    "wn2": 0.34,   # stage 2 evaluate n stack
    "wp3": 0.48,   # stage 3 p
    "wn3": 0.34,   # stage 3 n stack
    "wpo": 0.48,   # output inverters p
    "wno": 0.34,   # output inverters n
}


def _nand_stage(f, a, b):
    """Stage 1 of flop f: x{f} = !(a & b) while CLK is low."""
    return [
        (f"MP{f}1", "p", f"x{f}", "CLK", f"k{f}", "wp1"),
        (f"MP{f}2", "p", f"k{f}", a, "VDD", "wp1"),
        (f"MP{f}3", "p", f"k{f}", b, "VDD", "wp1"),
        (f"MN{f}1", "n", f"x{f}", b, f"s{f}", "wn1"),
        (f"MN{f}2", "n", f"s{f}", a, "VSS", "wn1"),
    ]


def _stages(f, out=None):
    """Stages 2 and 3 of flop f from x{f} to q{f}, and its output inverter to `out`."""
    devs = [
        (f"MP{f}4", "p", f"y{f}", "CLK", "VDD", "wp2"),
        (f"MN{f}4", "n", f"y{f}", f"x{f}", f"b{f}", "wn2"),
        (f"MN{f}5", "n", f"b{f}", "CLK", "VSS", "wn2"),
        (f"MP{f}5", "p", f"q{f}", f"y{f}", "VDD", "wp3"),
        (f"MN{f}6", "n", f"q{f}", "CLK", f"c{f}", "wn3"),
        (f"MN{f}7", "n", f"c{f}", f"y{f}", "VSS", "wn3"),
    ]
    if out:
        devs += [(f"MP{f}6", "p", out, f"q{f}", "VDD", "wpo"),
                 (f"MN{f}8", "n", out, f"q{f}", "VSS", "wno")]
    return devs


# name, type, drain, gate, source, width parameter (bulk: VDD for p, VSS for n)
DEVICES = (
    _nand_stage(1, "q2", "q3") + _stages(1, "o1")
    + [("MP21", "p", "x2", "CLK", "k2", "wp1"),
       ("MP22", "p", "k2", "o1", "VDD", "wp1"),
       ("MN21", "n", "x2", "o1", "VSS", "wnd")] + _stages(2, "FOUT")
    + _nand_stage(3, "FOUT", "MC") + _stages(3)
)

# MC toggles in every pattern (0->0, 0->1, 1->1, 1->0); the flops have no
# reset, so the golden model runs from each of their eight start states.
BENCH = {
    "clock": "CLK",
    "inputs": {"MC": "SEQ10"},
    "outputs": ["FOUT"],
    "init": {"q1_r": [0, 1], "q2_r": [0, 1], "q3_r": [0, 1]},
    "window": "cycle", "divide": {},
}
