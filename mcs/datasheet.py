"""Datasheet per cell (Markdown + PNG) from the characterisation data, the
layout and the stick's loop record; flops side by side with the kit's
sg13g2_dfrbpq_1 measured by the same characteriser and bench."""
import json

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import characterise, liberty, simulate, spec, stick  # noqa: E402
from .characterise import LOADS, table  # noqa: E402
from .netlist import cell_dir, load  # noqa: E402
from .rules import ROW_H  # noqa: E402

ROOT = simulate.ROOT
KIT = "sg13g2_dfrbpq_1"
LAYERS = [((31, 0), "NWell", "#ffe9a8"), ((14, 0), "pSD", "#f4c7ff"), ((1, 0), "Activ", "#5cb85c"),
          ((5, 0), "GatPoly", "#d9534f"), ((8, 0), "Metal1", "#337ab7"), ((6, 0), "Cont", "#222222")]
TT = simulate.corner_condition("typ")
ENERGY_PERIOD = 1e-9


def layout_png(cell, gds, out):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    fig, ax = plt.subplots(figsize=(max(3.0, top.bbox().width() * ly.dbu * 1.1), 4.5), dpi=100)
    for (l, d), name, color in LAYERS:
        reg = db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
        for i, poly in enumerate(reg.each()):
            pts = [(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()]
            ax.fill(*zip(*pts), color=color, alpha=0.55 if name != "Cont" else 0.9, lw=0.4,
                    ec="k", label=name if i == 0 else None)
    for s in top.shapes(ly.layer(8, 25)).each():
        if s.is_text():
            ax.text(s.text.x * ly.dbu, s.text.y * ly.dbu, s.text.string, fontsize=8, ha="center", weight="bold")
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.legend(fontsize=6, loc="upper right", bbox_to_anchor=(1.0, -0.08), ncol=3)
    ax.set_title(cell, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": None})   # no timestamp: deterministic bytes
    plt.close(fig)


def _ps(x):
    return f"{x * 1e3:.1f}"


def _record(cell):
    st = stick.parse(cell_dir(cell) / f"{cell}.stick")
    rec = getattr(st, "record", None)
    if not rec:
        return "None yet (the stick file carries no loop record).\n"
    figs = [f for f in (f"{cell}_energy_vs_freq.png", f"{cell}_vdd_vs_freq.png")
            if (ROOT / "reports" / "figures" / f).exists()]
    return ("Written by the sizing loop (`python -m mcs.sweep`) into the stick file:\n\n| key | value |\n|---|---|\n"
            + "".join(f"| {k} | {v} |\n" for k, v in sorted(rec.items()))
            + (f"\nThe loop's sweep ([sizing report](../../reports/sizing_{cell}.md)): worst-case energy per "
               "cycle and the optimum supply against clock frequency.\n\n" if figs else "")
            + "".join(f"![{f}](../../reports/figures/{f})\n" for f in figs))


def bench_energy(netlist, cell, ports, ties, work):
    """Energy per cycle and CLK->Q of the mcs.simulate 10-bit bench at tt, 1 GHz."""
    r = simulate.run_sequence(netlist, cell, ports, TT, simulate.SEQ10, ENERGY_PERIOD, work, ties=ties)
    return r


def post_layout(cell):
    """Sign-off results (build/<cell>/verify.json, `python -m mcs.verify`): a Markdown section."""
    path = ROOT / "build" / cell / "verify.json"
    if not path.exists():
        return "\n## Sign-off\n\nNot signed off yet (no build/<cell>/verify.json).\n"
    v = json.loads(path.read_text())
    s = [f"\n## Sign-off (`python -m mcs.verify {cell}`)\n\nDRC {v['drc']['count']}, abutment-array DRC "
         f"{v['drc_array']['count']}, LVS {'match' if v['lvs']['match'] else 'MISMATCH'}; overall "
         f"{'PASS' if v['pass'] else 'FAIL'}.\n"]
    if v.get("sim"):
        s.append(f"\nExtracted netlist on the sign-off bench ({spec.SIGNOFF['load_ff']:g} fF, clock and data edges "
                 f"{spec.SIGNOFF['slew_20_80_ps']:g} ps 20-80 %; the data at every phase of the clock, a flop also "
                 "as a divide-by-2, docs/bench.md): a run passes only if every placement does; delays from the "
                 "clock (or input) edge where the data sit farthest from the capturing edges, energy per cycle of "
                 "the worst placement incl. a CMOS clock and input driver.\n\n"
                 "| period | condition | pass | rise ps | fall ps | energy fJ |\n|---|---|---|---|---|---|\n")
        for r in v["sim"]:
            f = lambda x: "" if x is None else f"{x:.1f}"
            s.append(f"| {r['period'] * 1e9:g} ns | {r['condition']} | {'yes' if r['pass'] else 'NO'} | "
                     f"{f(r.get('t_rise_ps'))} | {f(r.get('t_fall_ps'))} | {f(r.get('e_total_fj'))} |\n")
    return "".join(s)


def low_clock_section(fmin):
    """The lowest working clock at 125 C (mcs.holdtime, lib/char/<cell>_fmin.json): a Markdown section."""
    if not fmin:
        return ""
    s = ["\n## Lowest working clock at 125 C (not checked by STA)\n\nDynamic nodes must be refreshed: below "
         f"this clock the sign-off bench fails on the extracted netlist ({fmin['method']}; `python -m mcs.holdtime`, "
         "reports/low_clock.md). The Liberty files carry both figures as the cell attributes "
         + ", ".join(f"`{liberty.lowest_clock_attr(c)}`" for c in fmin["mhz"]) + ".\n\n"
         "| condition | lowest clock | passes at period | fails at period | failing there |\n|---|---|---|---|---|\n"]
    for c, mhz in fmin["mhz"].items():
        lo, hi = fmin["bracket"][c]
        if mhz is None:
            s.append(f"| {c} | none found: holds at a {lo:g} s period (the longest tried) | {lo:g} s | - | - |\n")
        else:
            s.append(f"| {c} | {mhz:g} MHz | {lo:.3g} s | {hi:.3g} s | {', '.join(fmin['fails'][c])} |\n")
    return "".join(s)


def logic_sheet(cell, info, area, img):
    """Head of a bench-measured cell's sheet: function, layout, views, pins, record, sign-off."""
    net = load(cell)
    s = [f"# {cell}\n\n{info['function'][0].upper() + info['function'][1:]}.\n\n![layout]({img.name})\n\n",
         f"Area {area:.3f} um2 ({area / ROW_H:.2f} um wide).  Views: LEF, CDL, Verilog; "
         "Liberty (three corners, measured by `python -m mcs.arcs` on the cell's own 10-bit bench)."
         "\n\n## Pins\n\n| pin | direction |\n|---|---|\n"]
    s += [f"| {p} | {net.port_dirs[p]} |\n" for p in net.ports]
    s += ["\n## Loop record\n", _record(cell), post_layout(cell)]
    return "".join(s)


def flop_sheet(cell, info, chars, fmin, kit, area, kit_area, img):
    net = load(cell)
    rst = chars["typ"].get("reset")
    func = ("| RESET_B | CLK | D | Q next |\n|---|---|---|---|\n| 0 | x | x | 0 |\n| 1 | rising | 0 | 0 |\n"
            "| 1 | rising | 1 | 1 |\n| 1 | 0, 1, falling | x | Q |\n") if rst else \
        "| CLK | D | Q next |\n|---|---|---|\n| rising | 0 | 0 |\n| rising | 1 | 1 |\n| 0, 1, falling | x | Q |\n"
    s = [f"# {cell}\n", f"{info['function']}.\n", f"![layout]({img.name})\n",
         f"Area {area:.3f} um2 ({area / ROW_H:.2f} um wide, {ROW_H:g} um CoreSite rows).\n",
         "## Function\n", func,
         f"\nCLK slew limit: {chars['typ']['slews'][-1]:g} ns (20-80 %), the Liberty max_transition of CLK at every "
         "corner. A slower clock ramp leaves both TSPC stages conducting at once; at mos_ff 1.32 V -40 C CLK->Q "
         "turns negative (Q moves before CLK reaches 50 %) above about 1.6 ns "
         "([reports/clock_slew_limit.md](../../reports/clock_slew_limit.md)).\n",
         "## Pins\n", "| pin | direction | capacitance (typ) pF |\n|---|---|---|\n"]
    for p in net.ports:
        cap = chars["typ"]["cap"].get(p)
        s.append(f"| {p} | {net.port_dirs[p]} | {'' if cap is None else f'{cap:.5g}'} |\n")
    s += ["\n## Loop record\n", _record(cell)]
    s.append("\n## Timing and energy (extracted netlist, `python -m mcs.views`)\n")
    s.append("CLK->Q at CLK slew 0.0186 ns, ps (rise / fall):\n\n| corner | " +
             " | ".join(f"{c * 1e3:g} fF" for c in LOADS) + " |\n|---|" + "---|" * len(LOADS) + "\n")
    for k, d in chars.items():
        r, f = table(d, "cell_rise"), table(d, "cell_fall")
        s.append(f"| {k} | " + " | ".join(f"{_ps(a)} / {_ps(b)}" for a, b in zip(r[0], f[0])) + " |\n")
    s.append("\nConstraints at D and CLK slew 0.0186 ns, ps; energy per CLK->Q event at 1 fF, fJ; leakage mean, pW:\n\n"
             "| corner | setup r/f | hold r/f | min pulse high/low | E rise/fall | leakage |\n|---|---|---|---|---|---|\n")
    for k, d in chars.items():
        t = lambda key: table(d, key)
        s.append(f"| {k} | {_ps(t('setup_rise')[0][0])} / {_ps(t('setup_fall')[0][0])} | "
                 f"{_ps(t('hold_rise')[0][0])} / {_ps(t('hold_fall')[0][0])} | "
                 f"{_ps(t('mpw_high')[0])} / {_ps(t('mpw_low')[0])} | "
                 f"{t('rise_power')[0][0] * 1e3:.2f} / {t('fall_power')[0][0] * 1e3:.2f} | "
                 f"{sum(d['leakage'].values()) / len(d['leakage']):.1f} |\n")
    if rst:
        s.append(f"\n{rst} arcs at {rst} and CLK slew 0.0186 ns, ps: clear ({rst} falling -> Q falling, 1 fF), "
                 "recovery and removal (release against the rising CLK), minimum low pulse:\n\n"
                 "| corner | clear | recovery | removal | min low pulse |\n|---|---|---|---|---|\n")
        for k, d in chars.items():
            t = lambda key: table(d, key)
            s.append(f"| {k} | {_ps(t('clear_fall')[0][0])} | {_ps(t('recovery_rise')[0][0])} | "
                     f"{_ps(t('removal_rise')[0][0])} | {_ps(t('mpw_reset_low')[0])} |\n")
    s.append(post_layout(cell))
    s.append(low_clock_section(fmin))
    if kit:
        d, kd = chars["typ"], kit["char"]
        row = lambda name, a, b, unit: f"| {name} | {a} | {b} | {unit} |\n"
        s.append(f"\n## Side by side with {KIT} (typ, same characteriser and bench)\n\n"
                 f"| quantity | {cell} | {KIT} | unit |\n|---|---|---|---|\n")
        s.append(row("area", f"{area:.3f}", f"{kit_area:.3f}", "um2"))
        for key, name in (("cell_rise", "CLK->Q rise (0.0186 ns, 1 fF)"), ("cell_fall", "CLK->Q fall (0.0186 ns, 1 fF)")):
            s.append(row(name, _ps(table(d, key)[0][0]), _ps(table(kd, key)[0][0]), "ps"))
        for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
            s.append(row(key.replace("_", " ") + " (0.0186 ns)", _ps(table(d, key)[0][0]), _ps(table(kd, key)[0][0]), "ps"))
        s.append(row("energy per cycle (SEQ10 bench, 1 GHz, 5 fF)", f"{kit['ours_e'] * 1e15:.2f}",
                     f"{kit['kit_e'] * 1e15:.2f}", "fJ"))
        s.append(row("leakage (mean over states)", f"{sum(d['leakage'].values()) / len(d['leakage']):.1f}",
                     f"{sum(kd['leakage'].values()) / len(kd['leakage']):.1f}", "pW"))
    else:
        s.append(f"\n## Side by side with {KIT}\n\nNot shown: lib/char/{KIT}_typ.json is missing or was made by "
                 "another characteriser version (`python -m mcs.views --kit-report` renews it).\n")
    return "".join(s)


def bench_sheet(cell, info, chars, fmin, area, img):
    """A cell measured on its sequence bench (mcs.arcs): the logic sheet and its Liberty numbers."""
    text = logic_sheet(cell, info, area, img)
    d = chars["typ"]
    mid_s, mid_l = 1, 1     # table point shown: the second slew and load
    s = [f"\n## Liberty numbers at slew {d['slews'][mid_s]:g} ns, load {d['loads'][mid_l] * 1e3:g} fF\n\n"
         "Delays are the slowest transition of each kind in the 10-bit sequence, from the "
         f"{'rising clock edge' if d['clock'] else 'input change'}.\n\n"
         "| corner | arc | delay ps | transition ps |\n|---|---|---|---|\n"]
    for corner, dc in chars.items():
        for out in dc["outputs"]:
            for e in ("rise", "fall"):
                s.append(f"| {corner} | {dc['clock'] or dc['inputs'][0]} -> {out} {e} | "
                         f"{_ps(dc['tables'][f'{out}:cell_{e}'][mid_s][mid_l])} | "
                         f"{_ps(dc['tables'][f'{out}:{e}_transition'][mid_s][mid_l])} |\n")
    if d["clock"]:
        s.append("\nCLK slew limit (20-80 %, the Liberty max_transition of CLK): " +
                 ", ".join(f"{c} {dc['slews'][-1]:g} ns" for c, dc in chars.items()) +
                 "; the tables stop there (a slower clock ramp fails the sequence or lies beyond the library's clock index).\n")
    if d["constraints"]:
        s.append("\nSetup and hold: the smallest separation from the rising clock edge, and minimum clock pulse width (mpw): the narrowest pulse, at which the "
                 f"sequence still passes (clock slew {d['clk_cslews'][0]:g} ns).\n\n| corner | check | ps |\n|---|---|---|\n")
        for corner, dc in chars.items():
            s += [f"| {corner} | {k.replace(':', ' ')} | {_ps(v[0])} |\n" for k, v in dc["constraints"].items()]
    s.append("\n| corner | pin caps fF | leakage pW: mean (least, most) over held states | internal energy fJ/cycle |\n"
             "|---|---|---|---|\n")
    for corner, dc in chars.items():
        caps = ", ".join(f"{p} {c * 1e3:.2f}" for p, c in sorted(dc["cap"].items()))
        lk = dc["leakage"].values()
        s.append(f"| {corner} | {caps} | {sum(lk) / len(lk):.1f} ({min(lk):.1f}, {max(lk):.1f}) | "
                 f"{dc['internal_energy'][mid_s][mid_l] * 1e3:.2f} |\n")
    s.append(low_clock_section(fmin))
    return text + "".join(s)


def physical_sheet(cell, info, area, img):
    return (f"# {cell}\n\n{info['function'].capitalize()}: no logic, pins VDD and VSS (Metal1 rails).\n\n"
            f"![layout]({img.name})\n\nArea {area:.3f} um2.\n\n## Loop record\n{_record(cell)}")


def kit_area():
    """Area of the kit flop from the kit's typ Liberty."""
    import re
    lib = simulate.pdk_paths()["kit"] / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    text = lib.read_text()
    return float(re.search(r"area : ([\d.]+)", text[text.index(f"cell ({KIT})"):]).group(1))


def write_all(cells, chars, fmins, out):
    from .views import LIB, area, build_file
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    kit = None
    kit_path = LIB / "char" / f"{KIT}_typ.json"
    fresh = kit_path.exists() and json.loads(kit_path.read_text())["fingerprint"] == \
        characterise.fingerprint(characterise.kit_flop(KIT))   # stale data is not shown
    if fresh:
        netlist, ports, ties = simulate.kit_flop(KIT)
        kit = {"char": json.loads(kit_path.read_text()),
               "kit_e": bench_energy(netlist, KIT, ports, ties, ROOT / "build" / "datasheet" / KIT).e_total}
    for cell, info in cells.items():
        img = out / f"{cell}.png"
        layout_png(cell, build_file(cell, "gds"), img)
        if info["kind"] == "dff":
            k = None
            if kit:
                f = characterise.our_flop(cell)
                ours = bench_energy(f.netlist, cell, None, {f.reset: 1} if f.reset else None,
                                    ROOT / "build" / "datasheet" / cell).e_total
                k = dict(kit, ours_e=ours)
            text = flop_sheet(cell, info, chars[cell], fmins[cell], k, area(cell), kit_area(), img)
        elif info["kind"] == "bench":
            text = bench_sheet(cell, info, chars[cell], fmins.get(cell), area(cell), img)
        else:
            text = physical_sheet(cell, info, area(cell), img)
        md = out / f"{cell}.md"
        md.write_text(text)
        paths += [md, img]
    return paths
