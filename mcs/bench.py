"""Benchmarks (reported, never asserted): wall time of one cell's sign-off
and of the whole test suite on this machine.  Writes reports/benchmarks.md.

    python -m mcs.bench        (make bench)
"""
import os
import platform
import subprocess
import sys
import time

from .build import write_atomic
from .netlist import ROOT

CELL = "mcs_dfftspc_1"


def timed(cmd):
    t0 = time.time()
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return time.time() - t0, r.returncode, (r.stdout + r.stderr).strip().splitlines()[-1:]


def main():
    jobs = os.cpu_count()
    rows = [("sign-off of one cell", f"{sys.executable} -m mcs.verify {CELL} --jobs {jobs}"),
            ("whole test suite", f"{sys.executable} -m pytest -q -n {jobs} tests")]
    L = ["# Benchmarks", "", "Made by `python -m mcs.bench` (`make bench`) on "
         f"{platform.node()}, {jobs} cores, {time.strftime('%Y-%m-%d')}.", "",
         "| what | command | wall s | result |", "|---|---|---|---|"]
    for what, cmd in rows:
        t, rc, last = timed(cmd.split())
        L.append(f"| {what} | `{cmd.replace(sys.executable, 'python')}` | {t:.0f} | "
                 f"{'ok' if rc == 0 else f'exit {rc}'}: {' '.join(last)} |")
        print(L[-1], flush=True)
    write_atomic(ROOT / "reports" / "benchmarks.md", "\n".join(L) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
