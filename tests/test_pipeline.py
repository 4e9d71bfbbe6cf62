"""The reference's TSPC pipeline built from our stage cells, post-layout: two
NC -> NC2 -> PC -> PC2 sections (docs/stages.md) in one deck, against the
chain of the cells' Verilog models in Icarus, with the bench of docs/bench.md."""
import pytest

from mcs import build, extract
from mcs.golden import Bench, expected
from mcs.netlist import cell_dir
from mcs.simulate import Condition, check_signoff, run_signoff, signoff_goldens, subckt_ports

# (cell, inputs in order A, B; "0"/"1" a tie), output net.  Section 1 computes
# A & B (a NAND, then NOR and NAND with a tie as inverters); section 2 passes it on.
CHAIN = [("mcs_nc_nand2_1", ["A", "B"], "s1"), ("mcs_nc2_nor2_1", ["s1", "0"], "s2"),
         ("mcs_pc_nand2_1", ["s2", "1"], "s3"), ("mcs_pc2_nor2_1", ["s3", "0"], "Q4"),
         ("mcs_nc_inv_1", ["Q4"], "s5"), ("mcs_nc2_inv_1", ["s5"], "s6"),
         ("mcs_pc_inv_1", ["s6"], "s7"), ("mcs_pc2_inv_1", ["s7"], "Q8")]
VLOG_TIE = {"VDD": "1'b1", "VSS": "1'b0"}
PORTS = ["CLK", "A", "B", "Q4", "Q8", "VDD", "VSS"]
# Inputs launched on the falling edge feed the NC stage that evaluates while
# CLK is high; each section's output is valid at the next rising edge.
BENCH = Bench(inputs={"A": [1, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1], "B": [1, 0, 1, 1, 1, 1, 0, 0, 1, 1, 1, 0]},
              outputs=("Q4", "Q8"), sample="next_rise", window="half", divide={})


def _pins(cell, ins, out):
    pins = {"CLK": "CLK", "Y": out, "VDD": "VDD", "VSS": "VSS"}
    pins.update({p: {"0": "VSS", "1": "VDD"}.get(n, n) for p, n in zip("AB", ins)})
    return pins


@pytest.fixture(scope="module")
def pipeline(tmp_path_factory):
    """(SPICE of the chain of extracted cells, Verilog of the chain of models)."""
    work = tmp_path_factory.mktemp("pipe")
    spice, verilog = [], []
    body, vbody = [], []
    for k, (cell, ins, out) in enumerate(CHAIN):
        if not any(c == cell for c, _, _ in CHAIN[:k]):
            build.build(cell, out=work / cell)
            spice.append(f".include {extract.extract(work / cell / f'{cell}.gds', cell, work / cell / 'pex')}")
            verilog.append((cell_dir(cell) / "model.v").read_text())
        pins = _pins(cell, ins, out)
        pex = work / cell / "pex" / f"{cell}_pex.spice"
        body.append(f"X{k} " + " ".join(pins[p] for p in subckt_ports(pex, cell)) + f" {cell}")
        conn = ", ".join(f".{p}({VLOG_TIE.get(n, n)})" for p, n in pins.items() if p not in ("VDD", "VSS"))
        vbody.append(f"  {cell} u{k}({conn});")
    net = work / "pipe.spice"
    net.write_text("\n".join(spice) + f"\n.subckt pipe {' '.join(PORTS)}\n" + "\n".join(body) + "\n.ends\n")
    nets = sorted({o for _, _, o in CHAIN} - {"Q4", "Q8"})
    model = work / "pipe.v"
    model.write_text("\n".join(verilog) + "\nmodule pipe(input CLK, A, B, output Q4, Q8);\n"
                     f"  wire {', '.join(nets)};\n" + "\n".join(vbody) + "\nendmodule\n")
    return net, model


def test_golden_pipeline_is_and_with_one_cycle_per_section(pipeline):
    (g,) = expected(pipeline[1], "pipe", BENCH)
    a, b = BENCH.inputs["A"], BENCH.inputs["B"]
    ab = [x & y for x, y in zip(a, b)]
    assert g["Q4"] == ab and g["Q8"][1:] == ab[:-1]


@pytest.mark.parametrize("cond,period", [(Condition("mos_tt", 1.2, 25), 1e-9),
                                         (Condition("mos_ss", 0.972, 125), 1e-9),
                                         (Condition("mos_ss", 0.972, 125), 1e-7)])
def test_pipeline_postlayout(pipeline, tmp_path, cond, period):
    net, model = pipeline
    r = run_signoff(net, "pipe", None, cond, BENCH, period, tmp_path)
    chk = check_signoff(r, signoff_goldens(model, "pipe", BENCH))
    assert chk.ok, (chk.mismatches, {k: v.outs for k, v in r.runs.items()})
