# -----------------------------------------------------------------------------
# test_study_rppd_unit.py  the rppd_unit study's log reader and limit
# -----------------------------------------------------------------------------
import importlib.util
import pathlib
import sys

import pytest

from sg13pa.hand import rppd as hand

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rppd_unit"
_spec = importlib.util.spec_from_file_location("rppd_unit_compare", ROOT / "studies" / "rppd_unit" / "compare.py")
cmp = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = cmp
_spec.loader.exec_module(cmp)

W_UM, L_UM = 20.0, 0.5


def log_text(corner="typ", rel=0.0, unit=(W_UM, L_UM), temps=cmp.TEMPS_C, extra=""):
    """A log as the deck prints it, every R the hand figure times (1 + rel)."""
    card = hand.read_card(corner)
    lines = [f"unit w_um = {unit[0]:g} l_um = {unit[1]:g}"]
    for t in temps:
        r = hand.resistance_ohm(W_UM, L_UM, 1, "series", t, card) * (1 + rel)
        lines += [f"temp_c = {t:g}", f"r_low = {r:.12e}", f"r_bench = {r:.12e}"]
    return "\n".join(lines) + "\n" + extra


def run_main(tmp_path, texts):
    args = []
    for corner, text in texts.items():
        p = tmp_path / f"{corner}.log"
        p.write_text(text)
        args.append(f"{corner}={p}")
    return cmp.main(args)


# ---- the committed run --------------------------------------------------------

def test_committed_log_agrees():
    points = cmp.compare({"typ": (CASES / "typ_ngspice.txt").read_text()}, W_UM, L_UM)
    assert len(points) == 6
    assert abs(cmp.worst(points).rel) < 1e-6


# ---- the limit ---------------------------------------------------------------

@pytest.mark.parametrize("rel", [0.99 * cmp.LIMIT_REL, -0.99 * cmp.LIMIT_REL])
def test_inside_limit_passes(tmp_path, rel):
    assert run_main(tmp_path, {"typ": log_text(rel=rel)}) == 0


@pytest.mark.parametrize("rel", [1.01 * cmp.LIMIT_REL, -1.01 * cmp.LIMIT_REL])
def test_just_past_limit_fails(tmp_path, rel):
    assert run_main(tmp_path, {"typ": log_text(rel=rel)}) == 1


def test_one_corner_past_limit_fails(tmp_path):
    assert run_main(tmp_path, {"typ": log_text(), "wcs": log_text("wcs", rel=2 * cmp.LIMIT_REL)}) == 1


# ---- the worst point, both orders --------------------------------------------

def test_worst_either_order():
    small = cmp.Point("typ", 27.0, "r_low", 10.0 * (1 + 1e-7), 10.0)
    large = cmp.Point("wcs", 125.0, "r_bench", 10.0 * (1 - 3e-6), 10.0)
    assert cmp.worst([small, large]) is large
    assert cmp.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(cmp.CompareError):
        cmp.worst([])


# ---- missing or garbled input ------------------------------------------------

def test_missing_log_fails(tmp_path):
    assert cmp.main([f"typ={tmp_path / 'absent.log'}"]) == 1


def test_unknown_corner_fails(tmp_path):
    assert run_main(tmp_path, {"nokit": log_text()}) == 1


@pytest.mark.parametrize("text", [
    "",
    log_text(temps=(-40.0, 27.0)),
    log_text().replace("unit w_um", "unit_w_um"),
    log_text().replace("r_low = ", "r_low = abc", 1),
    log_text().replace("r_bench = ", "r_bench = -", 1),
    log_text(extra="temp_c = 27\nr_low = 1.0e+01\n"),
    log_text(extra="unit w_um = 20 l_um = 0.5\n"),
    "r_low = 1.0e+01\n" + log_text(),
])
def test_garbled_log_fails(text):
    with pytest.raises(cmp.CompareError):
        cmp.read_log(text)


def test_other_unit_than_design_fails(tmp_path):
    assert run_main(tmp_path, {"typ": log_text(unit=(2.0, 3.1))}) == 1
