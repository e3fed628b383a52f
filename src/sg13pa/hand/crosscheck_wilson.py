"""Cross-check after signoff: the hand IQ of the bias core against t_wilson_bias's simulated IQ.

python -m sg13pa.hand.crosscheck_wilson build/signoff/prims/report.json

At the typ corner, 27 degC, 2.0 V, the extracted netlist's wilson_bias_iq figure must lie within
10 % of sg13pa.hand.wilson_bias.iq_ma (architecture section 12). A missing or garbled report, or
no such figure, fails.
"""
from __future__ import annotations

import pathlib
import sys

from .. import design
from . import wilson_bias as hw
from .crosscheck import TYP_WHERE, ReportError, _number, load, run_cli

ROW_IQ = "wilson_bias_iq"
TOL_IQ = 0.10
TYP_VCC_V, TYP_TEMP_C = 2.0, 27.0


def simulated_iq(rows: list[dict]) -> float:
    hits = [r for r in rows if r["row"] == ROW_IQ and r["where"] == TYP_WHERE and r["netlist"] == "layout"]
    if len(hits) != 1:
        raise ReportError(f"{len(hits)} {ROW_IQ} values of the extracted layout at '{TYP_WHERE}', expected 1")
    if hits[0]["unit"] != "mA":
        raise ReportError(f"{ROW_IQ} in {hits[0]['unit']!r}, expected 'mA'")
    return _number(hits[0]["value"], f"{ROW_IQ} at {TYP_WHERE}")


def hand_iq(dsn: dict) -> float:
    from ..prims import npn_array as na
    from ..prims import wilson_bias as wb
    p, arr = wb.from_design(dsn), na.from_design(dsn, split_emitters=True)
    n_ref = sum(1 for u in na.units(arr) if u.group and u.group.name == "ref")
    n_out = sum(1 for u in na.units(arr) if u.group and u.group.name == "out")
    i_ref = na.design_i_ref_ma(dsn)
    return hw.iq_ma(i_ref, n_ref, n_out, TYP_VCC_V, p.drop_v, TYP_TEMP_C)[0]


def check(report_path: pathlib.Path, dsn: dict | None = None) -> tuple[bool, list[str]]:
    _, rows = load(report_path)
    sim = simulated_iq(rows)
    hand = hand_iq(dsn or design.load("pa_output"))
    err = sim / hand - 1.0
    ok = abs(err) <= TOL_IQ
    return ok, [f"{'PASS' if ok else 'FAIL'} IQ at {TYP_WHERE}: simulated {sim:.3f} mA, hand {hand:.3f} mA, "
                f"{100 * err:+.1f} % (within {100 * TOL_IQ:g} %)"]


def main(argv: list[str] | None = None) -> int:
    return run_cli("sg13pa.hand.crosscheck_wilson", check, argv)


if __name__ == "__main__":
    sys.exit(main())
