# -----------------------------------------------------------------------------
# test_study_wilson_attempts.py  the attempts summary: reading, worst points, agreement
# -----------------------------------------------------------------------------
import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("wilson_attempts_summary", ROOT / "studies" / "wilson_attempts" / "summary.py")
sm = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = sm
_spec.loader.exec_module(sm)

ZBIAS = {n: 1.0 for n in sm.ZBIAS}
LOOP = {"t_dc": 1000.0, "ugf_mhz": 500.0, "pm_deg": 50.0}


def write(folder: pathlib.Path, figures: dict | None, err: str = "") -> None:
    folder.mkdir(parents=True, exist_ok=True)
    text = "" if figures is None else "".join(f"{k} = {v}\n" for k, v in figures.items())
    (folder / "figures.txt").write_text(text)
    if err:
        (folder / "runner.err").write_text(err)


def tree(tmp_path, changed=None):
    """A run folder of every attempt, bench and point; changed maps (attempt, bench, point) to figures."""
    changed = changed or {}
    for a in [*sm.ATTEMPTS, "signoff"]:
        for b, base in (("zbias", ZBIAS), ("loop", LOOP)):
            for p in sm.POINTS:
                key = (a, b, p)
                write(tmp_path / a / b / p, changed.get(key, base), "error: " + sm.NO_OP if key in changed and changed[key] is None else "")
    return tmp_path


def test_whole_tree_passes(tmp_path, capsys):
    assert sm.main([str(tree(tmp_path))]) == 0
    assert "equal in every figure" in capsys.readouterr().out


# ---- worst points, both orders ------------------------------------------------

def point(name, pm=None, z=1.0, rez=1.0, t_dc=1000.0):
    loop = {"t_dc": t_dc} | ({"ugf_mhz": 500.0, "pm_deg": pm} if pm is not None else {})
    return sm.Point(name, ZBIAS | {"z_max_ohm": z, "re_z_min_ohm": rez}, loop)


def test_least_margin_either_order():
    low, high = point("tt_27_1.8", pm=40.0), point("ss_125_1.8", pm=55.0)
    assert sm.least_margin([low, high]) is low
    assert sm.least_margin([high, low]) is low


def test_least_margin_skips_points_without_one():
    negative = point("ff_-40_2.2", t_dc=-2000.0)
    measured = point("tt_27_1.8", pm=60.0)
    assert sm.least_margin([negative, measured]) is measured
    assert sm.least_margin([negative]) is None


def test_worst_impedance_either_order():
    low, high = point("tt_27_1.8", z=0.9), point("sf_125_1.8", z=1.8)
    assert sm.worst_impedance([low, high]) is high
    assert sm.worst_impedance([high, low]) is high


def test_least_real_part_either_order():
    low, high = point("fs_-40_2.2", rez=0.05), point("ff_125_1.8", rez=1.4)
    assert sm.least_real_part([low, high]) is low
    assert sm.least_real_part([high, low]) is low


# ---- attempt 3 against signoff -----------------------------------------------

@pytest.mark.parametrize("factor, code", [(0.99, 0), (1.01, 1)])
def test_signoff_agreement_limit(tmp_path, factor, code):
    z = ZBIAS | {"z_max_ohm": 1.0 + factor * sm.SAME_REL}
    assert sm.main([str(tree(tmp_path, {("signoff", "zbias", "tt_27_1.8"): z}))]) == code


def test_signoff_with_other_figures_fails(tmp_path):
    loop = {"t_dc": -10.0}
    assert sm.main([str(tree(tmp_path, {("signoff", "loop", "ff_-40_2.2"): loop}))]) == 1


# ---- no operating point -------------------------------------------------------

def test_no_operating_point_of_an_early_attempt_is_a_finding(tmp_path, capsys):
    assert sm.main([str(tree(tmp_path, {("a1", "loop", "ss_-40_1.8"): None}))]) == 0
    assert "no operating point" in capsys.readouterr().out


def test_no_operating_point_of_the_design_fails(tmp_path):
    assert sm.main([str(tree(tmp_path, {("a3", "loop", "ss_-40_1.8"): None}))]) == 1


def test_empty_figures_with_another_error_fail(tmp_path):
    run = tree(tmp_path)
    write(run / "a1" / "zbias" / "tt_27_1.8", None, "error: missing include")
    assert sm.main([str(run)]) == 1


# ---- missing or garbled input ------------------------------------------------

def test_missing_file_fails(tmp_path):
    run = tree(tmp_path)
    (run / "a2_cd49" / "zbias" / "tt_27_1.8" / "figures.txt").unlink()
    assert sm.main([str(run)]) == 1


@pytest.mark.parametrize("bench, figures", [
    ("loop", {"ugf_mhz": 500.0, "pm_deg": 50.0}),
    ("loop", {"t_dc": 1000.0, "pm_deg": 50.0}),
    ("loop", {"t_dc": -5.0, "ugf_mhz": 500.0, "pm_deg": 50.0}),
    ("loop", {"t_dc": "nan"}),
    ("loop", {"t_dc": "abc"}),
    ("zbias", {k: v for k, v in ZBIAS.items() if k != "re_z_min_ohm"}),
])
def test_garbled_figures_fail(tmp_path, bench, figures):
    assert sm.main([str(tree(tmp_path, {("a1", bench, "tt_27_1.8"): figures}))]) == 1


def test_doubled_figure_fails(tmp_path):
    run = tree(tmp_path)
    path = run / "a1" / "loop" / "tt_27_1.8" / "figures.txt"
    path.write_text(path.read_text() + "t_dc = 1000.0\n")
    assert sm.main([str(run)]) == 1
