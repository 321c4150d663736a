# ============================================================================
# test_checks.py    own layout checks against cases and the kit deck
# ============================================================================
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from cases.checks import kitdeck, layouts
from rudrect import cells, checks, tech
from rudrect.checks import guard_rings, latchup, wide_metal

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
DECK_JOBS = 3                    # kit deck runs at a time
TOLERANCE = 0.002                # um, on measured figures

CHECKS = [guard_rings, latchup, wide_metal]


@pytest.fixture(scope="session")
def out():
    folder = layouts.OUT / WORKER
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def command(module, *arguments):
    return subprocess.run([sys.executable, "-m", f"rudrect.checks.{module}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# Latch-up, LU.b
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("worst, violated", [(19.9, False), (20.1, True)])
def test_latchup_limit(out, worst, violated):
    result = latchup.check(layouts.nplus_at(out, worst, f"lu_{worst}"))
    assert result.worst == pytest.approx(worst, abs=TOLERANCE)
    assert result.count == int(violated)
    if violated:
        assert result.violations[0].rule == "LU.b"
        assert result.boxes[0].right == pytest.approx(layouts.TIE[2] + worst, abs=1e-6)


def test_latchup_distance_is_euclidean(out):
    sketch = layouts.Sketch("lu_diagonal")
    layouts.substrate_tie(sketch, *layouts.TIE)
    sketch.box("Activ", 15.0, 12.0, 15.5, 12.5)
    result = latchup.check(sketch.write(out))
    assert result.worst == pytest.approx(math.hypot(15.5 - 1.0, 12.5 - 2.0), abs=TOLERANCE)
    assert result.count == 0


@pytest.mark.parametrize("worsts", [(21.0, 23.0), (23.0, 21.0)])
@pytest.mark.parametrize("builder", [layouts.nplus_two, layouts.nplus_two_reversed])
def test_latchup_worst_of_two(out, worsts, builder):
    name = f"lu_two_{builder.__name__}_{worsts[0]:g}_{worsts[1]:g}"
    result = latchup.check(builder(out, worsts, name))
    assert result.worst == pytest.approx(23.0, abs=TOLERANCE)
    assert result.count == 2
    assert sorted(round(violation.value, 2) for violation in result.violations) == [21.0, 23.0]


def test_latchup_tie_needs_cont(out):
    result = latchup.check(layouts.tie_without_cont(out))
    assert result.fields["ties"] == 0
    assert result.worst == math.inf
    assert result.count == 1


def test_latchup_ignores_nplus_in_nwell(out):
    result = latchup.check(layouts.nplus_in_nwell(out))
    assert result.fields["nplus"] == 0
    assert result.worst is None
    assert result.count == 0


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------
ONE_UNIT = tech.DBU


@pytest.mark.parametrize("builder", [layouts.nmos_in_ring, layouts.pmos_in_ring])
def test_closed_ring_passes(out, builder):
    result = guard_rings.check(builder(out))
    assert result.fields["devices"] == 1
    assert result.worst == 0
    assert result.count == 0


@pytest.mark.parametrize("builder, rule", [(layouts.nmos_in_ring, "nmos_ring"),
                                           (layouts.pmos_in_ring, "pmos_well_ring")])
def test_ring_with_one_unit_gap_fails(out, builder, rule):
    result = guard_rings.check(builder(out, gap=ONE_UNIT, name=f"{builder.__name__}_gap"))
    assert result.worst == pytest.approx(ONE_UNIT, abs=1e-9)
    assert result.count == 1
    assert result.violations[0].rule == rule


# An N+ ring outside NWell is no tie, so it is reported as well.
@pytest.mark.parametrize("builder, stray", [(layouts.nmos_without_ring, 0),
                                            (layouts.nmos_in_well_ring, 1),
                                            (layouts.pmos_without_ring, 0),
                                            (layouts.pmos_ring_outside_well, 1)])
def test_device_without_its_ring_fails(out, builder, stray):
    result = guard_rings.check(builder(out))
    assert result.fields["devices"] == 1
    assert result.count == 1 + stray
    assert result.worst == math.inf
    rules = sorted(violation.rule for violation in result.violations)
    assert rules.count("unrecognised") == stray


@pytest.mark.parametrize("gaps", [(0.01, 0.2), (0.2, 0.01)])
def test_guard_ring_worst_of_two(out, gaps):
    result = guard_rings.check(layouts.two_ring_gaps(out, gaps, f"rings_{gaps[0]:g}_{gaps[1]:g}"))
    assert result.fields["devices"] == 2
    assert result.worst == pytest.approx(0.2, abs=1e-9)
    assert result.count == 2


# ----------------------------------------------------------------------------
# Front ends that are not recognised
# ----------------------------------------------------------------------------
GUARD_STRAY = {
    "nmos_gatpoly_unknown": ["N+ Activ outside NWell with no gate"],
    "pmos_gatpoly_unknown": ["P+ Activ inside NWell with no gate"],
    "pmos_nwell_unknown":   ["N+ Activ outside NWell with no gate",
                             "P+ Activ under GatPoly outside NWell"],
    "pmos_without_psd":     ["N+ Activ under GatPoly inside NWell"],
    "nmos_in_nwell":        ["N+ Activ under GatPoly inside NWell",
                             "P+ Activ inside NWell with no gate"],
    "gatpoly_only":         ["GatPoly but no Activ in the cell"],
}

# An N+ island without a gate is the subject of LU.b, and Activ in NWell is
# outside it, so latch-up passes two of the cases on their own figures.
LATCHUP_STRAY = {
    "nmos_gatpoly_unknown": [],
    "pmos_gatpoly_unknown": [],
    "pmos_nwell_unknown":   ["P+ Activ under GatPoly outside NWell"],
    "pmos_without_psd":     ["N+ Activ under GatPoly inside NWell"],
    "nmos_in_nwell":        ["N+ Activ under GatPoly inside NWell"],
    "gatpoly_only":         ["GatPoly but no Activ in the cell"],
}


def notes(result):
    return sorted(violation.note for violation in result.violations
                  if violation.rule == "unrecognised")


@pytest.mark.parametrize("name", GUARD_STRAY)
def test_guard_rings_fail_on_front_end_not_recognised(out, name):
    result = guard_rings.check(getattr(layouts, name)(out / "stray"))
    assert result.fields["devices"] == 0
    assert notes(result) == sorted(GUARD_STRAY[name])
    assert not result.passed
    text = "\n".join(result.details())
    for note in GUARD_STRAY[name]:
        assert f"unrecognised {note} at (" in text


@pytest.mark.parametrize("name", LATCHUP_STRAY)
def test_latchup_fails_on_front_end_not_recognised(out, name):
    result = latchup.check(getattr(layouts, name)(out / "stray"))
    assert notes(result) == sorted(LATCHUP_STRAY[name])
    if LATCHUP_STRAY[name]:
        assert not result.passed


def test_latchup_counts_nplus_when_gatpoly_is_unknown(out):
    result = latchup.check(layouts.nmos_gatpoly_unknown(out / "stray"))
    assert (result.fields["nplus"], result.fields["ties"]) == (1, 1)
    assert result.passed


def test_pmos_without_nwell_has_no_substrate_tie(out):
    # The PMOS source and drain are no substrate tie, so the ring has none.
    result = latchup.check(layouts.pmos_nwell_unknown(out / "stray"))
    assert result.fields["ties"] == 0
    assert result.worst == math.inf


@pytest.mark.parametrize("module", CHECKS, ids=lambda module: module.NAME)
def test_stray_command_exit_status(out, module):
    path = layouts.gatpoly_only(out / "stray_cli")
    finished = command(module.NAME, path)
    if module is wide_metal:
        assert finished.returncode == checks.PASS, finished.stdout
        assert "shapes=0" in finished.stdout
    else:
        assert finished.returncode == checks.VIOLATION, finished.stdout
        assert "unrecognised GatPoly but no Activ in the cell at (" in finished.stdout


# ----------------------------------------------------------------------------
# Wide metal
# ----------------------------------------------------------------------------
# rule, layer, required space, then (width, run, space, violated) per case
E_CASES = [(0.31, 1.1, 0.21, True), (0.31, 1.1, 0.23, False),
           (0.30, 1.1, 0.21, False), (0.31, 1.0, 0.21, False)]
EN_CASES = [(0.40, 1.1, 0.23, True), (0.40, 1.1, 0.25, False),
            (0.39, 1.1, 0.23, False), (0.40, 1.0, 0.23, False)]
F_CASES = [(10.1, 10.1, 0.59, True), (10.1, 10.1, 0.61, False),
           (10.0, 10.1, 0.59, False), (10.1, 10.0, 0.59, False)]
TM2_CASES = [(5.1, 50.1, 4.9, True), (5.1, 50.1, 5.1, False),
             (5.0, 50.1, 4.9, False), (5.1, 50.0, 4.9, False)]

METAL_CASES = [("M1.e", "Metal1", 0.22, case) for case in E_CASES]
for level in range(2, 6):
    METAL_CASES += [(f"M{level}.e", f"Metal{level}", 0.24, case) for case in EN_CASES]
for level in range(1, 6):
    METAL_CASES += [(f"M{level}.f", f"Metal{level}", 0.60, case) for case in F_CASES]
METAL_CASES += [("TM2.bR", "TopMetal2", 5.0, case) for case in TM2_CASES]


def metal_id(case):
    rule, _, _, (width, run, space, violated) = case
    return f"{rule}-w{width:g}-run{run:g}-s{space:g}"


@pytest.mark.parametrize("case", METAL_CASES, ids=metal_id)
def test_wide_metal_limits(out, case):
    rule, layer, required, (width, run, space, violated) = case
    path = layouts.line_pair(out, layer, width, run, space, metal_id(case).replace(".", "_"))
    result = wide_metal.check(path)
    if violated:
        assert {violation.rule for violation in result.violations} == {rule}
        assert result.count == 1
        assert result.violations[0].value == pytest.approx(space, abs=1e-6)
        assert result.worst == pytest.approx(space - required, abs=1e-6)
        assert result.fields["rule"] == rule
    else:
        assert result.count == 0, [violation.rule for violation in result.violations]
        assert result.worst is None or result.worst >= 0


def test_wide_metal_just_inside_reports_margin(out):
    result = wide_metal.check(layouts.line_pair(out, "Metal1", 0.31, 1.1, 0.23, "m1e_margin"))
    assert result.worst == pytest.approx(0.01, abs=1e-6)
    assert result.fields["rule"] == "M1.e"


def test_topmetal2_rule_skipped_within_ind(out):
    result = wide_metal.check(layouts.line_pair_in_ind(out, 5.1, 50.1, 4.9, "tm2_in_ind"))
    assert result.count == 0


@pytest.mark.parametrize("spaces", [(0.19, 0.21), (0.21, 0.19)])
@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_wide_metal_worst_of_two(out, spaces, reverse):
    name = f"m1e_two_{spaces[0]:g}_{spaces[1]:g}_{reverse}"
    result = wide_metal.check(layouts.two_neighbours(out, "Metal1", 0.31, 1.1, spaces, name,
                                                     reverse=reverse))
    assert result.count == 2
    assert result.worst == pytest.approx(0.19 - 0.22, abs=1e-6)
    assert sorted(round(violation.value, 3) for violation in result.violations) == [0.19, 0.21]


# A jog of 5 nm splits the side of the wide line into two edges of 1.0 um.
# Equal widths draw the same run without the jog.
@pytest.mark.parametrize("widths", [(0.31, 0.305), (0.305, 0.31), (0.31, 0.31)])
def test_wide_metal_run_across_a_jog(out, widths):
    name = f"m1e_jog_{widths[0]:g}_{widths[1]:g}"
    result = wide_metal.check(layouts.jogged_pair(out, widths, (1.0, 1.0), 0.21, name))
    assert result.count == 1
    assert result.violations[0].rule == "M1.e"
    assert result.violations[0].value == pytest.approx(0.21, abs=1e-6)
    assert result.boxes[0].height() == pytest.approx(2.0, abs=1e-6)
    assert result.worst == pytest.approx(-0.01, abs=1e-6)


@pytest.mark.parametrize("runs, violated", [((0.5, 0.5), False), ((0.5, 0.501), True),
                                            ((0.501, 0.5), True)])
def test_wide_metal_jogged_run_limit(out, runs, violated):
    name = f"m1e_jog_run_{runs[0]:g}_{runs[1]:g}"
    result = wide_metal.check(layouts.jogged_pair(out, (0.31, 0.305), runs, 0.21, name))
    assert result.count == int(violated)


@pytest.mark.parametrize("widths", [(0.31, 0.305), (0.305, 0.31)])
def test_wide_metal_jogged_margin(out, widths):
    # spaces 0.22 and 0.225: a run longer than 1 um forms only at 0.225
    name = f"m1e_jog_margin_{widths[0]:g}_{widths[1]:g}"
    result = wide_metal.check(layouts.jogged_pair(out, widths, (1.0, 1.0), 0.22, name))
    assert result.count == 0
    assert result.worst == pytest.approx(0.005, abs=1e-6)


@pytest.mark.parametrize("stretch, violated", [(0.5, False), (1.0, False), (1.001, True)])
def test_wide_metal_close_stretch_of_a_long_run(out, stretch, violated):
    name = f"m1e_notch_{stretch:g}"
    result = wide_metal.check(layouts.notched_pair(out, 0.31, 2.0, 0.25, 0.21, stretch, name))
    assert result.count == int(violated)
    if violated:
        assert result.violations[0].value == pytest.approx(0.21, abs=1e-6)
        assert result.worst == pytest.approx(-0.01, abs=1e-6)
    else:
        assert result.worst == pytest.approx(0.03, abs=1e-6)


# ----------------------------------------------------------------------------
# Files that cannot be checked
# ----------------------------------------------------------------------------
def folder_path(folder):
    path = pathlib.Path(folder) / "folder.gds"
    path.mkdir(parents=True, exist_ok=True)
    return path


BAD_FILES = {
    "garbled":        (layouts.garbled, "unreadable"),
    "text":           (layouts.text_file, "not_gds"),
    "empty":          (layouts.empty_file, "empty"),
    "no_cells":       (layouts.no_cells, "no_top_cell"),
    "no_shapes":      (layouts.no_shapes, "no_shapes"),
    "unknown_layers": (layouts.unknown_layers_only, "no_known_layers"),
    "missing":        (lambda folder: pathlib.Path(folder) / "missing.gds", "missing"),
    "folder":         (folder_path, "not_a_file"),
}


@pytest.mark.parametrize("kind", BAD_FILES)
@pytest.mark.parametrize("module", CHECKS, ids=lambda module: module.NAME)
def test_bad_file_fails(out, kind, module):
    builder, reason = BAD_FILES[kind]
    path = builder(out / "bad")
    with pytest.raises(checks.CheckError) as raised:
        module.check(path)
    assert raised.value.reason == reason
    finished = command(module.NAME, path)
    assert finished.returncode == checks.ERROR
    assert finished.stdout.splitlines()[0] == f"{module.NAME} {path} error={reason}"


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
LINE = re.compile(r"^(\w+) (\S+) (\w+)=(-?[\d.]+|none|inf) violations=(\d+)( \w+=\S+)*$")


@pytest.mark.parametrize("module, builder, status", [
    (latchup, lambda out: layouts.nplus_at(out, 19.9, "cli_lu_pass"), checks.PASS),
    (latchup, lambda out: layouts.nplus_at(out, 20.1, "cli_lu_fail"), checks.VIOLATION),
    (guard_rings, lambda out: layouts.nmos_in_ring(out, name="cli_ring_pass"), checks.PASS),
    (guard_rings, layouts.nmos_without_ring, checks.VIOLATION),
    (wide_metal, lambda out: layouts.line_pair(out, "Metal2", 0.4, 1.1, 0.25, "cli_m2_pass"),
     checks.PASS),
    (wide_metal, lambda out: layouts.line_pair(out, "Metal2", 0.4, 1.1, 0.23, "cli_m2_fail"),
     checks.VIOLATION),
], ids=["latchup-pass", "latchup-fail", "guard-pass", "guard-fail", "metal-pass", "metal-fail"])
def test_command_line(out, module, builder, status):
    path = builder(out / "cli")
    finished = command(module.NAME, path)
    assert finished.returncode == status, finished.stdout + finished.stderr
    summary = finished.stdout.splitlines()[0]
    match = LINE.match(summary)
    assert match, summary
    assert match.group(1) == module.NAME
    assert int(match.group(5)) == (status == checks.VIOLATION)


def test_crash_in_a_check_is_an_error(capsys):
    def crash(path):
        raise RuntimeError("inner failure")

    assert checks.run_one("crash", crash, "any.gds") == checks.ERROR
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["crash any.gds error=crash", "  RuntimeError: inner failure"]


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def summary(finished):
    return finished.stdout.splitlines()[-1]


def test_run_fails_on_folder_without_gds(out):
    folder = out / "no_gds"
    folder.mkdir()
    finished = command("run", folder)
    assert finished.returncode == checks.ERROR
    assert finished.stdout.splitlines()[0] == f"checks {folder} error=no_gds"


def test_run_fails_on_missing_folder(out):
    folder = out / "no_such_folder"
    finished = command("run", folder)
    assert finished.returncode == checks.ERROR
    assert finished.stdout.splitlines()[0] == f"checks {folder} error=missing"


def test_run_fails_on_a_file_for_a_folder(out):
    path = layouts.nplus_at(out / "run_file", 19.9, "lu_inside")
    finished = command("run", path)
    assert finished.returncode == checks.ERROR
    assert finished.stdout.splitlines() == [f"checks {path} error=not_a_folder",
                                            f"  {path} is a file, give the folder that holds it"]


def test_run_fails_on_one_violation(real_cells, out):
    folder = out / "one_violation"
    shutil.copytree(real_cells, folder)
    layouts.nplus_at(folder, 20.1, "lu_past")
    finished = command("run", folder)
    assert finished.returncode == checks.VIOLATION
    assert summary(finished) == (f"checks {folder} files={len(cells.CELLS) + 1} "
                                 f"failed=1 errors=0")


@pytest.mark.parametrize("kind", ["garbled", "unknown_layers"])
def test_run_fails_on_one_unreadable_file(real_cells, out, kind):
    folder = out / f"one_{kind}"
    shutil.copytree(real_cells, folder)
    BAD_FILES[kind][0](folder)
    finished = command("run", folder)
    assert finished.returncode == checks.ERROR
    assert summary(finished) == (f"checks {folder} files={len(cells.CELLS) + 1} "
                                 f"failed=0 errors=1")


# garbled.gds is checked after a_lu_past.gds and before z_lu_past.gds
@pytest.mark.parametrize("violating", ["a_lu_past", "z_lu_past"])
def test_run_error_outranks_violation(out, violating):
    folder = out / f"error_and_{violating}"
    layouts.nplus_at(folder, 20.1, violating)
    layouts.garbled(folder)
    finished = command("run", folder)
    assert finished.returncode == checks.ERROR
    assert summary(finished) == f"checks {folder} files=2 failed=1 errors=1"


# ----------------------------------------------------------------------------
# Real cells
# ----------------------------------------------------------------------------
@pytest.fixture(scope="session")
def real_cells(out):
    folder = out / "cells"
    folder.mkdir()
    for name in cells.CELLS:
        cells.write_gds(name, folder / f"{name}.gds")
    return folder


# What each check recognises in each cell
RECOGNISED = {
    # cell          guard_rings         latchup
    #               devices ties rings  nplus ties well
    "cap_array":   ((0, 0, 0),          (0, 0, 0)),
    "guard_sub":   ((0, 1, 1),          (0, 1, 0)),
    "guard_well":  ((0, 1, 1),          (0, 0, 1)),
    "inverter":    ((2, 2, 2),          (1, 1, 2)),
    "pair_p":      ((1, 1, 1),          (0, 0, 2)),
    "res_rhigh":   ((0, 1, 1),          (0, 1, 0)),
    "res_rppd":    ((0, 1, 1),          (0, 1, 0)),
    "switch_n":    ((1, 1, 1),          (1, 1, 0)),
    "switch_p":    ((1, 1, 1),          (0, 0, 2)),
}
FIELDS = {guard_rings: ("devices", "ties", "rings"), latchup: ("nplus", "ties", "well")}


def test_every_cell_has_its_recognised_counts():
    assert sorted(RECOGNISED) == cells.CELLS


@pytest.mark.parametrize("name", cells.CELLS)
@pytest.mark.parametrize("module", CHECKS, ids=lambda module: module.NAME)
def test_real_cell_passes(real_cells, module, name):
    result = module.check(real_cells / f"{name}.gds")
    print(result.line())
    assert result.passed, "\n".join(result.details())
    if module is wide_metal:
        assert result.fields["shapes"] > 0
    else:
        found = tuple(result.fields[field] for field in FIELDS[module])
        assert found == RECOGNISED[name][CHECKS.index(module)]


LAYER_LOST = [("switch_n", "GatPoly"), ("switch_n", "pSD"),
              ("switch_p", "GatPoly"), ("switch_p", "pSD"), ("switch_p", "NWell"),
              ("inverter", "GatPoly"), ("inverter", "pSD"), ("inverter", "NWell"),
              ("pair_p", "GatPoly"), ("pair_p", "pSD"), ("pair_p", "NWell")]


def moved_to_unknown(source, folder, layer):
    """Copy of a cell with one layer moved to the unknown layer."""
    layout = db.Layout()
    layout.read(str(source))
    index = layout.find_layer(*tech.LAYERS[layer])
    assert index is not None, f"{source.name} has no {layer}"
    layout.move_layer(index, layout.layer(*layouts.UNKNOWN))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{source.stem}_{layer}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name, layer", LAYER_LOST,
                         ids=[f"{name}-{layer}" for name, layer in LAYER_LOST])
def test_real_cell_with_a_layer_lost_fails(real_cells, out, name, layer):
    folder = out / "layer_lost" / f"{name}_{layer}"
    path = moved_to_unknown(real_cells / f"{name}.gds", folder, layer)
    result = guard_rings.check(path)
    assert "unrecognised" in {violation.rule for violation in result.violations}, result.line()
    assert command("run", path.parent).returncode == checks.VIOLATION


def test_run_passes_real_cells(real_cells):
    finished = command("run", real_cells)
    assert finished.returncode == checks.PASS, finished.stdout + finished.stderr
    assert summary(finished) == f"checks {real_cells} files={len(cells.CELLS)} failed=0 errors=0"


# ----------------------------------------------------------------------------
# Build command
# ----------------------------------------------------------------------------
def build(folder, *names):
    return subprocess.run([sys.executable, "-m", "rudrect.build", "--out", str(folder), *names],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("names", [["nosuchcell"], ["active_diodes"], ["switch_n", "nosuchcell"]],
                         ids=["nosuchcell", "near_block", "one_known"])
def test_build_refuses_unknown_cell(out, names):
    folder = out / "build_unknown" / "_".join(names)
    finished = build(folder, *names)
    assert finished.returncode != 0
    lines = finished.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("build: no layout generator for "), lines
    assert f"'{names[-1]}'" in lines[0]
    assert not folder.exists()


def test_build_writes_a_known_cell(out):
    folder = out / "build_known"
    finished = build(folder, "switch_n")
    assert finished.returncode == 0, finished.stderr
    assert [path.name for path in folder.iterdir()] == ["switch_n.gds"]


# ----------------------------------------------------------------------------
# Kit deck
# ----------------------------------------------------------------------------
def metal_case(layer, width, run, space):
    return lambda folder, name: layouts.line_pair(folder, layer, width, run, space, name)


# rule: deck table, own check, planted case, clean cases
KIT_CASES = {
    "LU.b": ("latchup", latchup,
             lambda folder, name: layouts.nplus_beyond(folder, 20.1, name),
             [lambda folder, name: layouts.nplus_at(folder, 19.9, name)]),
    "M1.e": ("metal1", wide_metal, metal_case("Metal1", 0.31, 1.1, 0.21),
             [metal_case("Metal1", 0.31, 1.1, 0.23), metal_case("Metal1", 0.30, 1.1, 0.21),
              metal_case("Metal1", 0.31, 1.0, 0.21)]),
    "M3.e": ("metaln", wide_metal, metal_case("Metal3", 0.40, 1.1, 0.23),
             [metal_case("Metal3", 0.40, 1.1, 0.25), metal_case("Metal3", 0.39, 1.1, 0.23),
              metal_case("Metal3", 0.40, 1.0, 0.23)]),
    "M1.f": ("metal1", wide_metal, metal_case("Metal1", 10.1, 10.1, 0.59),
             [metal_case("Metal1", 10.1, 10.1, 0.61), metal_case("Metal1", 10.0, 10.1, 0.59),
              metal_case("Metal1", 10.1, 10.0, 0.59)]),
    "TM2.bR": ("topmetal2", wide_metal, metal_case("TopMetal2", 5.1, 50.1, 4.9),
               [metal_case("TopMetal2", 5.1, 50.1, 5.1), metal_case("TopMetal2", 5.0, 50.1, 4.9),
                metal_case("TopMetal2", 5.1, 50.0, 4.9)]),
}


# Each case runs only the table of its rule, with density off, and a run
# longer than kitdeck.TIMEOUT fails.
def deck_folder(name):
    return ROOT / "build" / "checks" / WORKER / "kitdeck" / name


def run_decks(jobs):
    """Run (gds, table) jobs on the kit deck, DECK_JOBS at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=DECK_JOBS) as pool:
        futures = [pool.submit(kitdeck.run, gds, table, deck_folder(gds.stem))
                   for gds, table in jobs]
        return [future.result() for future in futures]


def own_rules(module, path):
    return {violation.rule for violation in module.check(path).violations}


@pytest.mark.kitdeck
@pytest.mark.parametrize("rule", KIT_CASES)
def test_kit_deck_agrees(out, rule):
    table, module, planted, cleans = KIT_CASES[rule]
    folder = out / "kitdeck"
    stem = rule.replace(".", "_")
    planted_gds = planted(folder, f"{stem}_planted")
    clean_gds = [clean(folder, f"{stem}_clean{index}") for index, clean in enumerate(cleans)]

    reports = run_decks([(gds, table) for gds in [planted_gds, *clean_gds]])

    assert reports[0].get(rule, 0) >= 1, reports[0]
    assert rule in own_rules(module, planted_gds)
    for gds, report in zip(clean_gds, reports[1:]):
        assert rule in report, f"{rule} did not run on {gds.name}"
        assert report[rule] == 0, (gds.name, report)
        assert rule not in own_rules(module, gds), gds.name


def deck_counts(gds, table, rule):
    """Count of rule in the kit deck's report; a rule that did not run is an error."""
    report = run_decks([(gds, table)])[0]
    if rule not in report:
        raise kitdeck.DeckError(f"{rule} did not run on {gds.name}: {report}")
    return report[rule]


# Listed kit-deck misses. Only a failed assertion counts as the expected
# failure, so a deck that does not run, or an own check that no longer
# flags the case, still fails these tests.
#
# The kit's LU.b keeps an N+ polygon when any part of it lies within 20 um
# of a tie (not_interacting with the grown ties), although the rule text says
# "any portion". The own check measures every point, so the two part here.
@pytest.mark.kitdeck
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="measured: kit deck LU.b gives 0 on N+ Activ only partly beyond 20 um")
def test_kit_deck_flags_nplus_partly_beyond(out):
    gds = layouts.nplus_at(out / "kitdeck", 20.1, "LU_b_partly_beyond")
    if "LU.b" not in own_rules(latchup, gds):
        pytest.fail("own latch-up check misses the case")
    assert deck_counts(gds, "latchup", "LU.b") >= 1


# The kit's M1.e applies projection_limits to single edges, and the 5 nm jog
# cuts the 2.0 um side of the wide line into two edges of exactly 1.0 um.
@pytest.mark.kitdeck
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="measured: kit deck M1.e gives 0 on a 2.0 um run at 0.210 to "
                          "0.215 um broken by a 5 nm jog, each edge projecting 1.0 um")
def test_kit_deck_flags_run_across_a_jog(out):
    gds = layouts.jogged_pair(out / "kitdeck", (0.31, 0.305), (1.0, 1.0), 0.21, "M1_e_jog")
    if "M1.e" not in own_rules(wide_metal, gds):
        pytest.fail("own wide metal check misses the case")
    assert deck_counts(gds, "metal1", "M1.e") >= 1
