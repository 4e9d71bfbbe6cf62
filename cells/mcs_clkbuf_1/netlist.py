"""mcs_clkbuf_1: clock buffer, X = A through two inverters.

The input inverter (MP1/MN1) is small to keep A's load low; the output
inverter is three parallel fingers (MP2..4/MN2..4), about 3.5 times wider,
sized to drive a row of TSPC flops (about 20 fF: eight mcs_dfftspc_1 clock
pins plus wire) with the 20-80 % edges the flop's Liberty tables assume
(within its 0.0966 ns slew index point at tt).
Widths in um; L is 0.13 um.
"""

PORTS = ["A", "X", "VDD", "VSS"]
PORT_DIRS = {"A": "I", "X": "O", "VDD": "B", "VSS": "B"}

PARAMS = {
    "wp1": 0.50,   # input inverter p
    "wn1": 0.36,   # input inverter n
    "wp2": 0.70,   # output inverter p, per finger (three fingers)
    "wn2": 0.53,   # output inverter n, per finger
}

SIZING_LOAD_FF = 20.0   # the sizing loop's load: the row this buffer is meant to drive

FINGERS = 3    # output inverter fingers (mcs_clkbuf_2 reuses this file with more)


def devices(fingers):
    """name, type, drain, gate, source, width parameter."""
    return [("MP1", "p", "AN", "A", "VDD", "wp1"), ("MN1", "n", "AN", "A", "VSS", "wn1")] + \
        [(f"M{t.upper()}{k}", t, "X", "AN", s, f"w{t}2")
         for k in range(2, fingers + 2) for t, s in (("p", "VDD"), ("n", "VSS"))]


DEVICES = devices(FINGERS)

# Combinational bench (proposed "clock": None mode, docs/bench.md): A takes
# the 10-bit sequence at the start of each cycle, X is sampled before mid-cycle.
BENCH = {"clock": None, "inputs": {"A": "SEQ10"}, "outputs": ["X"], "sample": "rise", "window": None, "divide": {}}
