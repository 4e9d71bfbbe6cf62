"""Extraction gives one netlist text per layout: Magic's own order of the
coupling capacitors, and the orientation of each one's nodes, changed with the
folder it ran in (a clean clone on CI once simulated a different matrix and
failed where this checkout passed)."""
import random
import re

from mcs import build, extract

CELL = "mcs_div45_1"


def test_extraction_text_does_not_depend_on_the_folder(tmp_path):
    build.build(CELL, out=tmp_path / "gds")
    gds = tmp_path / "gds" / f"{CELL}.gds"
    # the order flipped with the length of the folder's path (near 80 characters here)
    texts = {extract.extract(gds, CELL, tmp_path / ("p" * n)).read_text() for n in (1, 20, 40, 80, 160)}
    assert len(texts) == 1


def test_a_shuffled_and_flipped_netlist_comes_back_to_the_same_text(tmp_path):
    build.build(CELL, out=tmp_path / "gds")
    pex = extract.extract(tmp_path / "gds" / f"{CELL}.gds", CELL, tmp_path / "pex")
    lines = pex.read_text().splitlines()
    caps = [i for i, ln in enumerate(lines) if re.match(r"C\d+ ", ln)]
    assert len(caps) > 50
    scrambled = [lines[i] for i in caps]
    random.Random(1).shuffle(scrambled)
    for k, ln in enumerate(scrambled):          # swap each capacitor's nodes, renumber
        _, a, b, tail = ln.split(" ", 3)
        scrambled[k] = f"C{k} {b} {a} {tail}"
    for i, ln in zip(caps, scrambled):
        lines[i] = ln
    copy = tmp_path / "copy.spice"
    copy.write_text("\n".join(lines) + "\n")
    assert copy.read_text() != pex.read_text()
    extract._canonical(copy)
    assert copy.read_text() == pex.read_text()
