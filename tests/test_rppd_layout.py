"""rppd layouts: ports pinned once on metal, units plus two dummies drawn, and a series row's
joints sharing their strap levels."""
import klayout.db as db
import pytest

from sg13pa import design
from sg13pa.prims import rppd as rp
from sg13pa.prims import rppd_row_layout as rl
from sg13pa.tech import export


def _drawn(dsn):
    ly, top = export.to_layout(dsn)
    labels = export.labels(ly, top)
    rppd = sum(1 for inst in top.each_inst() if inst.cell.name.startswith("rppd"))
    return labels, rppd


@pytest.fixture(scope="module")
def cells():
    d = design.load("pa_output")
    damp = rp.from_design(d)
    r_s, r_r = rp.ratio_from_design(d)
    return {"t_rppd": (rp.rppd(damp, "t_rppd"), damp.units),
            "t_rppd_ratio": (rl.draw(rp.row("t_rppd_ratio", [r_s, r_r], r_s.a)), r_s.units + r_r.units)}


@pytest.mark.parametrize("cell,ports", [("t_rppd", ["A", "B", "GND"]), ("t_rppd_ratio", ["VCC", "RS", "RR", "GND"])])
def test_ports_and_units(cells, cell, ports):
    (dsn, pins, sizes), units = cells[cell]
    labels, drawn = _drawn(dsn)
    assert sorted(labels) == sorted(ports) and all(len(v) == 1 for v in labels.values())
    assert all("Metal" in v[0][0] for v in labels.values())
    assert drawn == units + 2                      # a shorted dummy at each end
    assert sorted(pins) == sorted(ports) and sizes["ring"]["net"] == "GND"


def _series(units):
    p = rp.params("ser", 1.0, units, "series", "A", "B", 0.5)
    return rl.draw(rp.row("ser", [p], "A"))[2]


def test_series_joints_share_levels():
    # the joints of a chain lie apart along the row: one level above and one below, whatever
    # the length (each joint on its own level would add two levels per two units)
    assert _series(7)["height_um"] == pytest.approx(_series(3)["height_um"])
    assert _series(7)["width_um"] > _series(3)["width_um"]


def test_stack_straps_short():
    # the stack's straps are as long as a unit's head, and fed through 5 metals in parallel
    _, _, sizes = rp.rppd(rp.from_design(design.load("pa_output")), "t")
    assert sizes["arrangement"] == "stack" and sizes["units"] == 10
    assert sizes["strap_h_um"] == pytest.approx(3.0) and sizes["strap_cuts_min"] >= 10
