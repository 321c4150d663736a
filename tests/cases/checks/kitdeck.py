# ============================================================================
# kitdeck.py    runs one table of the kit's KLayout DRC on a case
# ============================================================================
import os
import pathlib
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

DRC_DIR = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc")
TIMEOUT = 60                     # s, per deck run


class DeckError(Exception):
    """The deck did not run or left no report."""


def python():
    # The project venv holds klayout as well, so it stands in for PYTHON_EXE.
    return os.environ.get("PYTHON_EXE") or sys.executable


def run(gds, table, run_dir):
    """Run one rule table on gds and return the rule names and their counts.

    Every rule of the table appears in the answer, with 0 when it found nothing."""
    script = DRC_DIR / "run_drc.py"
    if not script.is_file():
        raise DeckError(f"no kit deck at {script}")
    if shutil.which("klayout") is None:
        raise DeckError("no klayout on PATH, which run_drc.py calls")
    run_dir = pathlib.Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # The deck exits 1 on violations and on errors alike, so the report decides.
    command = [python(), str(script), f"--path={gds}", f"--run_dir={run_dir}",
               f"--table={table}", "--no_density", "--mp=1", "--density_thr=1"]
    with open(run_dir / "deck.out", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT,
                       cwd=run_dir, check=False)

    gds = pathlib.Path(gds)
    reports = list(run_dir.glob(f"{gds.stem}_*_{table}.lyrdb"))
    if len(reports) != 1:
        raise DeckError(f"no {table} report in {run_dir}, see deck.out")
    return counts(reports[0])


def counts(report):
    root = ElementTree.parse(report).getroot()
    found = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name:
            found.setdefault(name.strip("'"), 0)
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in found:
            raise DeckError(f"item of unknown category '{name}' in {report}")
        found[name] += 1
    return found
