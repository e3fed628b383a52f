# -----------------------------------------------------------------------------
# crosscheck_rppd.py  hand R of C_b's damping resistor against signoff
# -----------------------------------------------------------------------------
"""Cross-check after signoff: the hand R of C_b's damping resistor against t_rppd's simulated R.

python -m sg13pa.hand.crosscheck_rppd build/signoff/prims/report.json

At the typ corner, 27 degC, the extracted netlist's rppd_resistance value in spec/values.csv must
lie within 10 % of sg13pa.hand.rppd.resistance_ohm for the drawn units of design/pa_output.toml
[cb.damp]. The value counts only if the report's spec item rppd_resistance is there once with
status "pass", and only if the report's inputs (path -> sha256) hold what the current design
builds: build/bench/rppd.inc and build/netlist/t_rppd.spice as sg13pa.build writes them, and the
bench deck benches/prims/rppd.sp under the project root. An item that did not pass is accepted
only when signoff wrote it as pending and signoff/pending still holds prims:spec:rppd_resistance,
and a PENDING line says so. A missing or garbled report, a missing input entry or file, or not
exactly one compared value fails.
"""
from __future__ import annotations

import pathlib
import sys

from ..netlist import benches, testcells
from ..prims import rppd as rp
from . import rppd as hand
from .crosscheck import ReportError, file_sha256, held_check, layout_value, run_cli, text_sha256

ROW = "rppd_resistance"
TOL = 0.10
CORNER, TEMP = "typ", "27"
UNIT = "ohm"
INCLUDE = "build/bench/rppd.inc"            # the report's input paths, relative to the project root
NETLIST = "build/netlist/t_rppd.spice"
DECK = "benches/prims/rppd.sp"


def _at_typ(where: str) -> bool:
    """'typ temp=27' (with or without the corner's own vdd): the compared point."""
    words = where.split()
    return bool(words) and words[0] == CORNER and f"temp={TEMP}" in words[1:]


def simulated_ohm(rows: list[dict]) -> float:
    return layout_value(rows, ROW, _at_typ, f"{CORNER}, {TEMP} degC", UNIT)


def hand_ohm(dsn: dict) -> float:
    p = rp.from_design(dsn)
    return hand.resistance_ohm(p.w_um, p.l_um, p.units, p.connection, temp_c=float(TEMP))


def current_inputs(dsn: dict, root: pathlib.Path) -> dict[str, str | ReportError]:
    """sha256 of the include and t_rppd's netlist as sg13pa.build writes them, and of the deck under root."""
    return {
        INCLUDE: text_sha256(benches.rppd_bench(dsn)),
        NETLIST: text_sha256(testcells.rppd_cell(rp.from_design(dsn))),
        DECK: file_sha256(root, DECK),
    }


def compare(sim: float, hand_value: float) -> tuple[bool, str]:
    """Within TOL of the hand figure; a non-positive hand figure is a failed comparison."""
    if not hand_value > 0:
        return False, f"FAIL hand R {hand_value!r} ohm is not positive"
    err = sim / hand_value - 1.0
    ok = abs(err) <= TOL
    return ok, (f"{'PASS' if ok else 'FAIL'} R of t_rppd at {CORNER} {TEMP} degC: simulated {sim:.4f} ohm, "
                f"hand {hand_value:.4f} ohm, {100 * err:+.1f} % (within {100 * TOL:g} %)")


def check(report_path: pathlib.Path, dsn: dict | None = None, root: pathlib.Path | None = None,
          pending: pathlib.Path | None = None) -> list[tuple[bool, str]]:
    """(passed, line) for the spec item, each input and the comparison (crosscheck.held_check)."""
    def built(dsn, root, sim):
        return current_inputs(dsn, root), [compare(sim, hand_ohm(dsn))]
    return held_check("rppd", report_path, [ROW], simulated_ohm, built, dsn, root, pending)


def main(argv: list[str] | None = None) -> int:
    return run_cli("sg13pa.hand.crosscheck_rppd", "rppd", check, argv)


if __name__ == "__main__":
    sys.exit(main())
