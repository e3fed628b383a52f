# -----------------------------------------------------------------------------
# crosscheck_cmim.py  hand C of the cmim_array test cells against signoff
# -----------------------------------------------------------------------------
"""Cross-check after signoff: the hand C of the cmim_array test cells against their simulated C.

python -m sg13pa.hand.crosscheck_cmim build/signoff/prims/report.json

At the typ corner, 27 degC (spec/values.csv names the point "typ temp=27"), the extracted
netlist's cmim_array_capacitance (t_cmim_array, C_b), cmim_array_capacitance_cin
(t_cmim_array_cin, C_in), cmim_array_capacitance_cout (t_cmim_array_cout, C_s) and
cmim_array_capacitance_c2f (t_cmim_array_c2f, the 2f0 trap's C) must each lie within 10 % of
sg13pa.hand.cmim (the model's area and perimeter coefficients, design/pa_output.toml [cb], [cin],
[cout], [c2f]). Each value counts only if its spec item is in the report once with status "pass",
and only if the report's inputs (path -> sha256) hold what the current design builds: the test
cells' netlists as sg13pa.build writes them, and the bench deck benches/prims/cmim_array.sp under
the project root (the bench reads no include).
An item that did not pass is accepted only when signoff wrote it as pending and signoff/pending
still holds its prims:spec row, and a PENDING line says so. A missing or garbled report, a
missing input entry or file, or a value that is not there once fails.
"""
from __future__ import annotations

import pathlib
import sys

from .. import build
from ..netlist import testcells
from ..prims import cmim_array as ca
from .cmim import agrees
from .crosscheck import ReportError, file_sha256, held_check, layout_value, run_cli, text_sha256

TOL = 0.10
ROWS = {"cmim_array_capacitance": "t_cmim_array", "cmim_array_capacitance_cin": "t_cmim_array_cin",
        "cmim_array_capacitance_cout": "t_cmim_array_cout", "cmim_array_capacitance_c2f": "t_cmim_array_c2f"}
UNIT = "pF"
TYP_WHERE = "typ temp=27"   # the rows run at -40, 27 and 125 degC (`at`), with no supply
DECK = "benches/prims/cmim_array.sp"


def netlist_path(cell: str) -> str:
    return f"build/netlist/{cell}.spice"


def simulated_c(rows: list[dict], row: str) -> float:
    return layout_value(rows, row, TYP_WHERE.__eq__, f"'{TYP_WHERE}'", UNIT)


def hand_c(dsn: dict, cell: str) -> float:
    return ca.c_hand_pf(build.cmim_array_params(dsn, cell), "typ", 27.0)


def current_inputs(dsn: dict, root: pathlib.Path) -> dict[str, str | ReportError]:
    """sha256 of the test cells' netlists as sg13pa.build writes them, and of the deck under root."""
    current = {}
    for cell in ROWS.values():
        table = build.CMIM_ARRAY_CELLS[cell][0]
        text = testcells.cmim_array_cell(build.cmim_array_params(dsn, cell), cell, table, "pa_output")
        current[netlist_path(cell)] = text_sha256(text)
    current[DECK] = file_sha256(root, DECK)
    return current


def compare(row: str, hand: float, sim: float) -> tuple[bool, str]:
    ok = agrees(hand, sim, TOL)
    err = f"{100 * (hand / sim - 1):+.1f} %" if sim else "no ratio"
    return ok, (f"{'PASS' if ok else 'FAIL'} {row} at {TYP_WHERE}: hand {hand:.4f} pF, simulated {sim:.4f} pF,"
                f" {err} (within {100 * TOL:g} %)")


def check(report_path: pathlib.Path, dsn: dict | None = None, root: pathlib.Path | None = None,
          pending: pathlib.Path | None = None) -> list[tuple[bool, str]]:
    """(passed, line) for each spec item, input and comparison (crosscheck.held_check)."""
    def simulated(rows):
        return {row: simulated_c(rows, row) for row in ROWS}

    def built(dsn, root, sims):
        return current_inputs(dsn, root), [compare(row, hand_c(dsn, cell), sims[row]) for row, cell in ROWS.items()]
    return held_check("cmim_array", report_path, list(ROWS), simulated, built, dsn, root, pending)


def main(argv: list[str] | None = None) -> int:
    return run_cli("sg13pa.hand.crosscheck_cmim", "cmim_array", check, argv)


if __name__ == "__main__":
    sys.exit(main())
