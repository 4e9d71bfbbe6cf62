"""Benchmarks (reported, never asserted): wall time of one cell's sign-off
and of the whole test suite on this machine, added as rows to the table of
reports/benchmarks.md (the rows already there are kept).

    python -m mcs.bench        (make bench)
"""
import os
import subprocess
import sys
import time

from .build import write_atomic
from .netlist import ROOT

CELL = "mcs_dfftspc_1"
PATH = ROOT / "reports" / "benchmarks.md"


def timed(cmd):
    t0 = time.time()
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return time.time() - t0, r.returncode, (r.stdout + r.stderr).strip().splitlines()[-1:]


def add_rows(text, rows):
    """`text` with `rows` inserted after the last row of its first table."""
    lines = text.splitlines(keepends=True)
    first = next(i for i, ln in enumerate(lines) if ln.startswith("|"))
    end = next((i for i in range(first, len(lines)) if not lines[i].startswith("|")), len(lines))
    return "".join(lines[:end] + [r + "\n" for r in rows] + lines[end:])


def main():
    jobs = len(os.sched_getaffinity(0))
    runs = [("sign-off of one cell", f"{sys.executable} -m mcs.verify {CELL} --jobs {jobs}"),
            ("whole test suite", f"{sys.executable} -m pytest -q -n {jobs} tests")]
    rows = []
    for what, cmd in runs:
        start = time.strftime("%Y-%m-%d %H:%M")
        t, rc, last = timed(cmd.split())
        rows.append(f"| {what} ({jobs} cores, `make bench`) | `{cmd.replace(sys.executable, 'python')}` | "
                    f"{t:.0f} s, {'ok' if rc == 0 else f'exit {rc}'}: {' '.join(last)} | {start} |")
        print(rows[-1], flush=True)
    write_atomic(PATH, add_rows(PATH.read_text(), rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
