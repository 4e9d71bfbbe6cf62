"""DRC through the kit's KLayout deck (main plus maximal rules, no density)."""
import os
import shutil
import signal
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.rdb as rdb

from . import slots
from .errors import HANG_S, HangError, ToolError


def kit_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def kit_env() -> dict:
    # The kit's scripts and .spiceinit resolve $PDK_ROOT/$PDK; the shell default is sky130A.
    return {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit_root().parent)}


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise ToolError("PYTHON_EXE is not set: the kit's run_drc.py/run_lvs.py need its klayout module")
    return exe


def fresh_dir(path) -> Path:
    """Empty run dir, so that no report of an earlier run is ever read."""
    path = Path(path).resolve()
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


@dataclass
class DrcResult:
    count: int
    by_rule: dict
    report_path: Path

    @property
    def clean(self):
        return self.count == 0


# KLayout 0.30.8 in the deck's multi-threaded deep mode (threads = all
# cores) was seen to segfault freeing its layout after the deck had finished,
# and once to spin for over 10 minutes on the maximal deck of a 39 kB cell
# array that takes 20 s: the deck runs single-threaded (--density_thr sets
# the thread count of every deck; as fast here for cells and arrays, 20 s
# either way).  A run that crashes gives no verdict, so it is run once more
# from scratch; a second crash is an error.  A run past the hang guard
# fails the command (HangError).
CRASH = "Crash log written to"


def run_drc(gds, topcell, run_dir) -> DrcResult:
    for attempt in range(2):
        run_dir = fresh_dir(run_dir)
        deck = kit_root() / "libs.tech/klayout/tech/drc/run_drc.py"
        cmd = [kit_python(), str(deck), f"--path={Path(gds).resolve()}", f"--topcell={topcell}",
               f"--run_dir={run_dir}", "--no_density", "--density_thr=1"]
        log = run_dir / "run_drc.out"
        with open(log, "w") as f, slots.slot():
            proc = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, env=kit_env(),
                                    start_new_session=True)
            try:
                rc = proc.wait(timeout=HANG_S["klayout"])
            except subprocess.TimeoutExpired:     # the deck's klayout is a child: stop the whole group
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
                raise HangError(f"DRC of {gds} ({topcell}): still running after the {HANG_S['klayout']} s "
                                f"hang guard; see {log}") from None
        if CRASH not in log.read_text(errors="replace"):
            break
    else:
        raise ToolError(f"DRC of {gds} ({topcell}): KLayout crashed twice; see {log}")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise ToolError(f"DRC of {gds} ({topcell}) produced no .lyrdb in {run_dir}; see {log}")
    by_rule = Counter()
    for path in reports:
        db = rdb.ReportDatabase("")
        db.load(str(path))
        for item in db.each_item():
            by_rule[db.category_by_id(item.category_id()).name()] += 1
    count = sum(by_rule.values())
    # run_drc.py exits 1 on violations and also when a deck crashes: the two must agree.
    if rc not in (0, 1) or (rc == 1) != (count > 0):
        raise ToolError(f"DRC of {gds} ({topcell}): exit code {rc} with {count} violations; see {log}")
    return DrcResult(count, dict(by_rule), reports[0] if len(reports) == 1 else run_dir)
