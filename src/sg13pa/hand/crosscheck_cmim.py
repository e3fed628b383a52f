"""Cross-check after signoff: the hand C of the cmim_array test cells against their simulated C.

python -m sg13pa.hand.crosscheck_cmim build/signoff/prims/report.json

At the typ corner, 27 degC (spec/values.csv names the point "typ temp=27"), the extracted netlist's cmim_array_capacitance (t_cmim_array, C_b)
and cmim_array_capacitance_cin (t_cmim_array_cin, C_in) must each lie within 10 % of
sg13pa.hand.cmim (the model's area and perimeter coefficients, design/pa_output.toml [cb], [cin]).
A missing or garbled report, or a figure that is not there once, fails.
"""
from __future__ import annotations

import pathlib
import sys

from .. import build, design
from ..prims import cmim_array as ca
from ..tech.kit import KitError
from .cmim import agrees
from .crosscheck import ReportError, _number, load, run_cli

TOL = 0.10
ROWS = {"cmim_array_capacitance": "t_cmim_array", "cmim_array_capacitance_cin": "t_cmim_array_cin"}
UNIT = "pF"
TYP_WHERE = "typ temp=27"   # the rows run at -40, 27 and 125 degC (`at`), with no supply


def simulated_c(rows: list[dict], row: str) -> float:
    hits = [r for r in rows if r["row"] == row and r["where"] == TYP_WHERE and r["netlist"] == "layout"]
    if len(hits) != 1:
        raise ReportError(f"{len(hits)} {row} values of the extracted layout at '{TYP_WHERE}', expected 1")
    if hits[0]["unit"] != UNIT:
        raise ReportError(f"{row} in {hits[0]['unit']!r}, expected {UNIT!r}")
    return _number(hits[0]["value"], f"{row} at {TYP_WHERE}")


def hand_c(dsn: dict, cell: str) -> float:
    return ca.c_hand_pf(build.cmim_array_params(dsn, cell), "typ", 27.0)


def compare(row: str, hand: float, sim: float) -> tuple[bool, str]:
    ok = agrees(hand, sim, TOL)
    err = f"{100 * (hand / sim - 1):+.1f} %" if sim else "no ratio"
    return ok, (f"{'PASS' if ok else 'FAIL'} {row} at {TYP_WHERE}: hand {hand:.4f} pF, simulated {sim:.4f} pF,"
                f" {err} (within {100 * TOL:g} %)")


def check(report_path: pathlib.Path, dsn: dict | None = None) -> tuple[bool, list[str]]:
    _, rows = load(report_path)
    dsn = dsn or design.load("pa_output")
    results = [compare(row, hand_c(dsn, cell), simulated_c(rows, row)) for row, cell in ROWS.items()]
    return all(ok for ok, _ in results), [line for _, line in results]


def main(argv: list[str] | None = None) -> int:
    return run_cli("sg13pa.hand.crosscheck_cmim", check, argv, errors=(KitError,))


if __name__ == "__main__":
    sys.exit(main())
