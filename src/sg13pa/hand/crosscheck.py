"""npn_array: hand figures against signoff's run (architecture section 12), within 30 % each.

Reads build/signoff/prims/report.json and the per-point table spec/values.csv beside it:
- ratio error at typ, 27 degC, 2.0 V against the hand base-current term. Signoff's Magic
  extraction gives npn wiring no resistance, so the simulated figure, schematic or extracted,
  holds only that term: the hand emitter-drop term is left out of this comparison.
- the 30-sample sigma of the ratio against 10 % x sqrt(1/K_ref + 1/K_out).
A missing or garbled file, or a figure that is not there, is a failed check.
Usage: python -m sg13pa.hand.crosscheck build/signoff/prims/report.json
"""
from __future__ import annotations

import csv
import json
import math
import pathlib
import sys

from .. import design as design_mod
from . import npn_array as hand

TOL = 0.30                                  # architecture section 12: hand against simulation
ROW_ERROR = "npn_array_ratio_error"
ROW_MISMATCH = "npn_array_ratio_mismatch"
TYP_WHERE = "typ temp=27 vdd=2.0"           # the typ corner at its own vdd and temperature
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")


class ReportError(ValueError):
    """The signoff report is missing, garbled, or lacks a figure the cross-check needs."""


def _number(v, what: str) -> float:
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise ReportError(f"{what} = {v!r} is not a number") from None
    if not math.isfinite(x):
        raise ReportError(f"{what} = {v!r} is not finite")
    return x


def load(report_path: pathlib.Path) -> tuple[dict, list[dict]]:
    """report.json and the rows of spec/values.csv beside it."""
    report_path = pathlib.Path(report_path)
    if not report_path.is_file():
        raise ReportError(f"no report {report_path}: run signoff first")
    try:
        report = json.loads(report_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise ReportError(f"{report_path}: not JSON ({err})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{report_path}: no 'figures' and 'checks' objects: not a signoff report")
    values_path = report_path.parent / "spec" / "values.csv"
    if not values_path.is_file():
        raise ReportError(f"no per-point table {values_path}")
    with open(values_path, newline="") as f:
        reader = csv.DictReader(f)
        if tuple(reader.fieldnames or ()) != VALUES_COLUMNS:
            raise ReportError(f"{values_path}: columns {reader.fieldnames}, expected {list(VALUES_COLUMNS)}")
        rows = list(reader)
    if any(None in r.values() or None in r for r in rows):
        raise ReportError(f"{values_path}: a row with missing or extra fields")
    return report, rows


def simulated_ratio_error(rows: list[dict]) -> tuple[float, str]:
    """The typ point of npn_array_ratio_error, the extracted netlist's if there is one."""
    hits = [r for r in rows if r["row"] == ROW_ERROR and r["where"] == TYP_WHERE]
    if not hits:
        raise ReportError(f"no {ROW_ERROR} value at '{TYP_WHERE}' in spec/values.csv")
    hit = next((r for r in hits if r["netlist"] != "schematic"), hits[0])
    if hit["unit"] != "%":
        raise ReportError(f"{ROW_ERROR} in {hit['unit']!r}, expected '%'")
    return _number(hit["value"], f"{ROW_ERROR} at {TYP_WHERE}"), hit["netlist"]


def simulated_sigma(report: dict) -> tuple[float, str]:
    """The 30-sample sigma figure, the extracted layout's if there is one."""
    figs = report["figures"]
    for key, netlist in ((f"spec.{ROW_MISMATCH}", "layout"), (f"spec.{ROW_MISMATCH}.schematic", "schematic")):
        if key in figs:
            return _number(figs[key], key), netlist
    raise ReportError(f"report has no figure spec.{ROW_MISMATCH} (nor .schematic)")


def compare(name: str, hand_value: float, sim_value: float, how: str) -> tuple[bool, str]:
    if sim_value == 0.0:
        return False, f"FAIL {name}: simulated value is 0, no relative comparison ({how})"
    rel = abs(hand_value / sim_value - 1.0)
    ok = rel <= TOL
    return ok, (f"{'PASS' if ok else 'FAIL'} {name}: hand {hand_value:+.4g} %, simulated {sim_value:+.4g} %"
                f" ({how}), {100 * rel:.1f} % apart (limit {100 * TOL:.0f} %)")


def check(report_path: pathlib.Path, design: dict | None = None) -> list[tuple[bool, str]]:
    """(passed, line) per comparison; a report that cannot be read is one failed line."""
    try:
        report, rows = load(report_path)
        sim_err, err_net = simulated_ratio_error(rows)
        sim_sigma, sigma_net = simulated_sigma(report)
    except ReportError as err:
        return [(False, f"FAIL npn_array cross-check: {err}")]
    design = design or design_mod.load(hand.BLOCK)
    b = hand.bench(design)
    base = hand.base_current_error(b, hand.TYP_TEMP_C)
    sigma = hand.mismatch_sigma_pct(b.k_ref, b.k_out)
    return [
        compare("npn_array ratio error, typ 27 degC 2.0 V", base.pct, sim_err,
                f"{err_net}; base-current term only, as signoff's extraction gives npn wiring no resistance;"
                f" beta {base.beta:.0f}"),
        compare(f"npn_array ratio sigma, {hand.SAMPLES} samples", sigma, sim_sigma,
                f"{sigma_net}; hand 10 % x sqrt(1/{b.k_ref} + 1/{b.k_out})"),
    ]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m sg13pa.hand.crosscheck build/signoff/prims/report.json", file=sys.stderr)
        return 2
    results = check(pathlib.Path(argv[0]))
    for _, line in results:
        print(line)
    return 0 if all(ok for ok, _ in results) else 1


if __name__ == "__main__":
    raise SystemExit(main())
