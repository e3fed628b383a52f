"""Cross-check after signoff: the hand R of C_b's damping resistor against t_rppd's simulated R.

python -m sg13pa.hand.crosscheck_rppd build/signoff/prims/report.json

At the typ corner, 27 degC, the extracted netlist's rppd_resistance figure must lie within 10 %
of sg13pa.hand.rppd.resistance_ohm for the drawn units of design/pa_output.toml [cb.damp]. A
missing or garbled report, or not exactly one such figure, fails.
"""
from __future__ import annotations

import pathlib
import sys

from .. import design
from . import rppd as hand
from .crosscheck import ReportError, _number, load, run_cli

ROW = "rppd_resistance"
TOL = 0.10
CORNER, TEMP = "typ", "27"
UNIT = "ohm"


def _at_typ(where: str) -> bool:
    """'typ temp=27' (with or without the corner's own vdd): the compared point."""
    words = where.split()
    return bool(words) and words[0] == CORNER and f"temp={TEMP}" in words[1:]


def simulated_ohm(rows: list[dict]) -> float:
    hits = [r for r in rows if r["row"] == ROW and r["netlist"] == "layout" and _at_typ(r["where"])]
    if len(hits) != 1:
        raise ReportError(f"{len(hits)} {ROW} values of the extracted layout at {CORNER}, {TEMP} degC, expected 1")
    if hits[0]["unit"] != UNIT:
        raise ReportError(f"{ROW} in {hits[0]['unit']!r}, expected {UNIT!r}")
    return _number(hits[0]["value"], f"{ROW} at {CORNER} {TEMP} degC")


def hand_ohm(dsn: dict) -> float:
    from ..prims import rppd as rp
    p = rp.from_design(dsn)
    return hand.resistance_ohm(p.w_um, p.l_um, p.units, p.connection, temp_c=float(TEMP))


def compare(sim: float, hand_value: float) -> tuple[bool, str]:
    """Within TOL of the hand figure; a non-positive hand figure is a failed comparison."""
    if not hand_value > 0:
        return False, f"FAIL hand R {hand_value!r} ohm is not positive"
    err = sim / hand_value - 1.0
    ok = abs(err) <= TOL
    return ok, (f"{'PASS' if ok else 'FAIL'} R of t_rppd at {CORNER} {TEMP} degC: simulated {sim:.4f} ohm, "
                f"hand {hand_value:.4f} ohm, {100 * err:+.1f} % (within {100 * TOL:g} %)")


def check(report_path: pathlib.Path, dsn: dict | None = None) -> tuple[bool, list[str]]:
    _, rows = load(report_path)
    ok, line = compare(simulated_ohm(rows), hand_ohm(dsn or design.load("pa_output")))
    return ok, [line]


def main(argv: list[str] | None = None) -> int:
    return run_cli("sg13pa.hand.crosscheck_rppd", check, argv)


if __name__ == "__main__":
    sys.exit(main())
