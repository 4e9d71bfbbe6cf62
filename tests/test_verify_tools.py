"""The verification wrappers on the kit's own cells: they pass what is right and
catch what is broken. Kit files are copied under tmp dirs, never into the repo."""
import subprocess

import klayout.db as db
import pytest

from mcs.array import ROW_H, build_array, kit_cells
from mcs.drc import kit_env, kit_root, run_drc
from mcs.extract import extract, subckt_ports
from mcs.lvs import run_lvs
from mcs.simulate import write_spiceinit

INV = "sg13g2_inv_1"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def kit_subckt(name):
    text = (kit_root() / KIT_CDL).read_text().splitlines()
    start = text.index(next(l for l in text if l.upper().startswith(f".SUBCKT {name.upper()} ")))
    end = next(i for i in range(start, len(text)) if text[i].upper().startswith(".ENDS"))
    return "\n".join(text[start:end + 1]) + "\n"


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    d = tmp_path_factory.mktemp("kit")
    gds = kit_cells([INV, "sg13g2_dfrbpq_1", "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4"], d)
    cdl = d / f"{INV}.cdl"
    cdl.write_text(kit_subckt(INV))
    return d, gds, cdl


def edited(src, dst, edit):
    lay = db.Layout()
    lay.read(str(src))
    edit(lay, lay.top_cell())
    lay.write(str(dst))
    return dst


def test_inv_drc_clean(kit, tmp_path):
    _, gds, _ = kit
    r = run_drc(gds[INV], INV, tmp_path / "drc")
    assert r.count == 0, r.by_rule
    assert r.report_path.exists()


def test_drc_catches_metal1_sliver(kit, tmp_path):
    _, gds, _ = kit

    def sliver(lay, cell):
        # 0.16 wide Metal1 bar 0.10 above the VSS rail (top edge y=0.22): M1.b is 0.18.
        cell.shapes(lay.layer(8, 0)).insert(db.DBox(0.2, 0.32, 1.2, 0.48))

    bad = edited(gds[INV], tmp_path / "bad.gds", sliver)
    r = run_drc(bad, INV, tmp_path / "drc")
    assert r.count > 0
    assert "M1.b" in r.by_rule, r.by_rule


def test_inv_lvs_match(kit, tmp_path):
    _, gds, cdl = kit
    r = run_lvs(gds[INV], cdl, INV, tmp_path / "lvs")
    assert r.match, r.summary


def test_lvs_accepts_our_cdl_format(kit, tmp_path):
    # mcs/netlist.py cdl() style: M<name>, 4 terminals, m/w/l/ng with w,l in u.
    cdl = tmp_path / "ours.cdl"
    cdl.write_text(f""".SUBCKT {INV} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MMN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MMP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
""")
    assert run_lvs(kit[1][INV], cdl, INV, tmp_path / "ok").match
    # ... and the widths are compared, not just the connectivity.
    cdl.write_text(cdl.read_text().replace("w=0.74u", "w=0.60u"))
    assert not run_lvs(kit[1][INV], cdl, INV, tmp_path / "w").match


def test_lvs_catches_swapped_nets(kit, tmp_path):
    _, gds, cdl = kit
    swapped = tmp_path / "swapped.cdl"
    # NMOS source on VDD instead of VSS.
    swapped.write_text(cdl.read_text().replace("Y A VSS VSS sg13_lv_nmos", "Y A VDD VSS sg13_lv_nmos"))
    assert swapped.read_text() != cdl.read_text()
    r = run_lvs(gds[INV], swapped, INV, tmp_path / "lvs")
    assert not r.match, r.summary


def test_lvs_catches_missing_contact(kit, tmp_path):
    _, gds, cdl = kit

    def drop_output_contacts(lay, cell):
        # Every Cont on the PMOS drain column (the Y side) goes: Y loses the PMOS.
        shapes = cell.shapes(lay.layer(6, 0))
        hits = [s for s in shapes.each() if s.dbox.left > 0.8 and 2.0 < s.dbox.bottom < 3.5]
        assert hits
        for s in hits:
            shapes.erase(s)

    bad = edited(gds[INV], tmp_path / "bad.gds", drop_output_contacts)
    r = run_lvs(bad, cdl, INV, tmp_path / "lvs")
    assert not r.match, r.summary


def test_lvs_catches_missing_pin_label(kit, tmp_path):
    _, gds, cdl = kit

    def drop_label(lay, cell):
        shapes = cell.shapes(lay.layer(8, 25))
        shapes.erase(next(s for s in shapes.each() if s.is_text() and s.text_string == "A"))

    bad = edited(gds[INV], tmp_path / "bad.gds", drop_label)
    assert not run_lvs(bad, cdl, INV, tmp_path / "lvs").match


def test_extract_inv(kit, tmp_path):
    _, gds, _ = kit
    net = extract(gds[INV], INV, tmp_path / "pex")
    ports = subckt_ports(net, INV)
    assert sorted(ports) == ["A", "VDD", "VSS", "Y"]
    devs = [l.split() for l in net.read_text().splitlines() if l.startswith("X")]
    assert sorted(d[5] for d in devs) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    # Bulks are the supply nets: the well and substrate ties are extracted as connected.
    assert {d[5]: d[4] for d in devs} == {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
    assert any(l.startswith("C") for l in net.read_text().splitlines())

    # It loads in ngspice with the kit models and inverts, ports in Magic's order.
    run = tmp_path / "sim"
    run.mkdir()
    write_spiceinit(run)
    conn = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}
    (run / "tb.sp").write_text(f"""* inv op
.lib cornerMOSlv.lib mos_tt
.include {net}
X1 {' '.join(conn[p] for p in ports)} {INV}
Vdd vdd 0 1.2
Va a 0 {{va}}
.param va=0
.control
op
print v(y)
alterparam va=1.2
reset
op
print v(y)
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=run, env=kit_env(),
                         capture_output=True, text=True).stdout
    vy = [float(l.split("=")[1]) for l in out.splitlines() if l.strip().startswith("v(y)")]
    assert len(vy) == 2, out
    assert vy[0] > 1.19 and vy[1] < 0.01, vy


@pytest.mark.parametrize("model,keep_tie", [("sg13_lv_pmos", lambda b: b.top < 3.6),
                                             ("sg13_lv_nmos", lambda b: b.bottom > 0)])
def test_extract_shows_missing_tie(kit, tmp_path, model, keep_tie):
    # Without its tie Activ strip the well/substrate is its own net (Magic calls
    # them w_... and sub), so the bulk check in test_extract_inv means something.
    def drop_tie(lay, cell):
        shapes = cell.shapes(lay.layer(1, 0))
        for s in [s for s in shapes.each() if not keep_tie(s.dbox)]:
            shapes.erase(s)

    bad = edited(kit[1][INV], tmp_path / "bad.gds", drop_tie)
    devs = [l.split() for l in extract(bad, INV, tmp_path / "pex").read_text().splitlines() if l.startswith("X")]
    bulk = {d[5]: d[4] for d in devs}[model]
    assert bulk not in ("VDD", "VSS")


def test_kit_array_drc_clean(kit, tmp_path):
    _, gds, _ = kit
    pattern = ["sg13g2_decap_4", "sg13g2_fill_1", INV, "sg13g2_fill_2", "sg13g2_decap_4",
               INV, "sg13g2_dfrbpq_1", INV, "sg13g2_fill_1"]
    out = build_array(gds, pattern, tmp_path / "array.gds")
    lay = db.Layout()
    lay.read(str(out))
    top = lay.cell("ARRAY")
    assert top.child_instances() == 2 * len(pattern)
    box = top.dbbox_per_layer(lay.layer(189, 4))
    width = sum(lay.cell(n).dbbox_per_layer(lay.layer(189, 4)).width() for n in pattern)
    assert (box.left, box.bottom, box.width(), box.top) == pytest.approx((0, 0, width, 2 * ROW_H))
    r = run_drc(out, "ARRAY", tmp_path / "drc")
    assert r.count == 0, r.by_rule


def test_array_renames_clashing_children(kit, tmp_path):
    # Two files whose masters share a child name "SUB" with different content.
    paths = {}
    for name, w in (("CA", 0.48), ("CB", 0.96)):
        lay = db.Layout()
        sub = lay.create_cell("SUB")
        sub.shapes(lay.layer(8, 0)).insert(db.DBox(0, 1, w, 1.2))
        c = lay.create_cell(name)
        c.shapes(lay.layer(189, 4)).insert(db.DBox(0, 0, w, ROW_H))
        c.insert(db.DCellInstArray(sub.cell_index(), db.DTrans()))
        paths[name] = tmp_path / f"{name}.gds"
        lay.write(str(paths[name]))
    out = build_array(paths, ["CA", "CB"], tmp_path / "a.gds")
    lay = db.Layout()
    lay.read(str(out))
    subs = {n: lay.cell(next(lay.cell(n).each_child_cell())) for n in ("CA", "CB")}
    assert {c.name for c in subs.values()} == {"SUB", "SUB$1"}
    assert subs["CA"].dbbox().width() == pytest.approx(0.48)
    assert subs["CB"].dbbox().width() == pytest.approx(0.96)
    assert lay.cell("CB").dbbox_per_layer(lay.layer(189, 4)).width() == pytest.approx(0.96)
