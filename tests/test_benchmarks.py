"""`make bench` adds its rows to reports/benchmarks.md; it never drops the
rows already there or the prose around the table."""
from mcs import bench


def test_rows_are_added_after_the_last_row_of_the_table():
    text = bench.PATH.read_text()
    rows = ["| a | `b` | 1 s | now |", "| c | `d` | 2 s | now |"]
    new = bench.add_rows(text, rows)
    old_lines, new_lines = text.splitlines(), new.splitlines()
    assert len(new_lines) == len(old_lines) + 2
    last = max(i for i, ln in enumerate(old_lines) if ln.startswith("|") and
               all(l.startswith("|") for l in old_lines[next(j for j, x in enumerate(old_lines) if x.startswith("|")):i]))
    assert new_lines[:last + 1] == old_lines[:last + 1]
    assert new_lines[last + 1:last + 3] == rows
    assert new_lines[last + 3:] == old_lines[last + 1:]
