# -----------------------------------------------------------------------------
# test_study_wilson_avalanche.py  the array_gb log reader and its agreement limit
# -----------------------------------------------------------------------------
import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "wilson_avalanche" / "hbt_bcs_points.txt"
_spec = importlib.util.spec_from_file_location("wilson_avalanche_table", ROOT / "studies" / "wilson_avalanche" / "table.py")
tb = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = tb
_spec.loader.exec_module(tb)


def line(vcco=2.0, temp=27, g_deriv=-0.79, g_cdiff=-0.79, vb="0.8228"):
    return (f"point vcco_v = {vcco:g} temp_c = {temp:g} vb_v = {vb} ic_ma = 10.0167 ib_ua = -39.6 "
            f"g_deriv_ms = {g_deriv} g_cdiff_ms = {g_cdiff}")


def grid(**changed):
    """Every grid point; the one at 2.0 V, 27 degC with the given fields."""
    out = []
    for v in tb.VCCO_V:
        for t in tb.TEMPS_C:
            out.append(line(v, t, **changed) if (v, t) == (2.0, 27.0) else line(v, t))
    return "\n".join(out) + "\n"


def run_main(tmp_path, text, corner="hbt_bcs"):
    p = tmp_path / "array_gb.log"
    p.write_text(text)
    return tb.main([f"{corner}={p}"])


def test_committed_log_reads():
    points = tb.read_log("hbt_bcs", CASE.read_text())
    assert len(points) == 9
    p = points[4]
    assert (p.vcco_v, p.temp_c) == (2.0, 27.0) and p.g_cdiff_ms == pytest.approx(-0.791964)
    assert all(q.agrees() for q in points)


def test_whole_grid_passes(tmp_path):
    assert run_main(tmp_path, grid()) == 0


# ---- the agreement limit, each side ------------------------------------------

@pytest.mark.parametrize("factor", [0.99, -0.99])
def test_inside_agreement_passes(tmp_path, factor):
    g = -1.0
    d = g + factor * (tb.AGREE_REL * abs(g) + tb.AGREE_ABS_MS)
    assert run_main(tmp_path, grid(g_deriv=d, g_cdiff=g)) == 0


@pytest.mark.parametrize("factor", [1.01, -1.01])
def test_just_past_agreement_fails(tmp_path, factor):
    g = -1.0
    d = g + factor * (tb.AGREE_REL * abs(g) + tb.AGREE_ABS_MS)
    assert run_main(tmp_path, grid(g_deriv=d, g_cdiff=g)) == 1


# ---- missing or garbled input ------------------------------------------------

def test_missing_log_fails(tmp_path):
    assert tb.main([f"hbt_bcs={tmp_path / 'absent.log'}"]) == 1


def test_unknown_corner_fails(tmp_path):
    assert run_main(tmp_path, grid(), corner="nokit") == 1


@pytest.mark.parametrize("text", [
    "",
    "\n".join(grid().splitlines()[:-1]),
    grid() + line(2.0, 27) + "\n",
    grid() + line(2.4, 27) + "\n",
    grid(vb=""),
    grid(vb="nan"),
    grid().replace("g_cdiff_ms", "g_cdiff", 1),
])
def test_garbled_log_fails(text):
    with pytest.raises(tb.TableError):
        tb.read_log("hbt_bcs", text)
