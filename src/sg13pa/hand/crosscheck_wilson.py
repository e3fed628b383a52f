# -----------------------------------------------------------------------------
# crosscheck_wilson.py  hand IQ of the bias core against signoff
# -----------------------------------------------------------------------------
"""Cross-check after signoff: the hand IQ of the bias core against t_wilson_bias's simulated IQ.

python -m sg13pa.hand.crosscheck_wilson build/signoff/prims/report.json

At the typ corner, 27 degC, 2.0 V, the extracted netlist's wilson_bias_iq value in
spec/values.csv must lie within 10 % of sg13pa.hand.wilson_bias.iq_ma (architecture section 12).
The value counts only if the report's spec item wilson_bias_iq is there once with status "pass",
or did not pass but was written as pending by signoff and still has its row
prims:spec:wilson_bias_iq in signoff/pending, which prints a PENDING line and still compares.
The report's inputs (path -> sha256) must hold what the current design builds:
build/bench/wilson_bias.inc and build/netlist/t_wilson_bias.spice as sg13pa.build writes them,
and the own extracted netlist build/extract/t_wilson_bias.spice as it is on disk.

The figure comes from the command bench wilson_dc (sg13pa.measure.two_pass on
benches/prims/wilson_dc.sp, which also reads build/bench/wilson_lv.inc). Signoff records no file
of a command bench in the report's inputs, so the runner writes its own record, inputs.sha256 in
the compared point's run folder (spec/wilson_dc/typ_temp_27_vdd_2.0 beside the report), and the
deck, wilson_lv.inc and the runner are held to that. A missing or garbled report or record, a
missing input entry or file, or not exactly one compared value fails.
"""
from __future__ import annotations

import pathlib
import re
import sys

from ..netlist import benches
from ..netlist import wilson_bias as wilson_netlist
from ..prims import npn_array as na
from ..prims import wilson_bias as wb
from . import wilson_bias as hw
from .crosscheck import (TYP_WHERE, ReportError, file_sha256, held_check, input_status, layout_value, run_cli,
                         text_sha256)

ROW_IQ = "wilson_bias_iq"
TOL_IQ = 0.10
TYP_VCC_V, TYP_TEMP_C = 2.0, 27.0
CELL = "t_wilson_bias"
INCLUDE = "build/bench/wilson_bias.inc"     # the report's input paths, relative to the project root
NETLIST = f"build/netlist/{CELL}.spice"
EXTRACTED = f"build/extract/{CELL}.spice"
DECK = "benches/prims/wilson_dc.sp"
LV_INCLUDE = "build/bench/wilson_lv.inc"
RUNNER = "src/sg13pa/measure/two_pass.py"
RUN_RECORD = "spec/wilson_dc/typ_temp_27_vdd_2.0/inputs.sha256"     # beside report.json
RECORD_LINE = re.compile(r"^([0-9a-f]{64})  (\S+)$")


def simulated_iq(rows: list[dict]) -> float:
    return layout_value(rows, ROW_IQ, TYP_WHERE.__eq__, f"'{TYP_WHERE}'", "mA")


def hand_iq(dsn: dict) -> float:
    p, arr = wb.from_design(dsn), na.from_design(dsn, split_emitters=True)
    i_ref = na.design_i_ref_ma(dsn)
    return hw.iq_ma(i_ref, na.unit_count(arr, "ref"), na.unit_count(arr, "out"), TYP_VCC_V, p.drop_v, TYP_TEMP_C)[0]


def current_inputs(dsn: dict, root: pathlib.Path) -> tuple[dict[str, str | ReportError], dict[str, str | ReportError]]:
    """sha256 of what the report records (the include and the test cell's netlist as sg13pa.build
    writes them, the extracted netlist under root), and of what the run record holds (the wilson_dc
    deck and the runner under root, wilson_lv.inc as sg13pa.build writes it)."""
    p, arr, cb = wb.from_design(dsn), na.from_design(dsn, split_emitters=True), wb.cb_from_design(dsn)
    _, sink_ma = hw.sink_need_ma(na.unit_count(arr, "out"))
    include, lv = benches.wilson_bench(dsn, sink_ma)
    report = {
        INCLUDE: text_sha256(include),
        NETLIST: text_sha256(wilson_netlist.testcell(p, arr, cb, CELL, "pa_output")),
        # The own extraction (`make extract`, KLayout) cannot be rerun here, so the report is held
        # to the file on disk: that catches a report older than the extraction, not an extraction
        # older than the design.
        EXTRACTED: file_sha256(root, EXTRACTED),
    }
    command = {DECK: file_sha256(root, DECK), LV_INCLUDE: text_sha256(lv), RUNNER: file_sha256(root, RUNNER)}
    return report, command


def run_record(report_path: pathlib.Path) -> dict[str, str]:
    """path -> sha256 of the files the wilson_dc run at the compared point read (sg13pa.measure.two_pass)."""
    path = pathlib.Path(report_path).parent / RUN_RECORD
    if not path.is_file():
        raise ReportError(f"no run record {path}: the wilson_dc run at {TYP_WHERE} did not write one")
    record = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        m = RECORD_LINE.match(line)
        if not m:
            raise ReportError(f"{path} line {n}: {line!r} is not '<sha256>  <path>'")
        record[m.group(2)] = m.group(1)
    return record


def compare(sim: float, hand: float) -> tuple[bool, str]:
    """Within TOL_IQ of the hand figure; a non-positive hand figure is a failed comparison."""
    if not hand > 0:
        return False, f"FAIL hand IQ {hand!r} mA is not positive"
    err = sim / hand - 1.0
    ok = abs(err) <= TOL_IQ
    return ok, (f"{'PASS' if ok else 'FAIL'} IQ at {TYP_WHERE}: simulated {sim:.3f} mA, hand {hand:.3f} mA, "
                f"{100 * err:+.1f} % (within {100 * TOL_IQ:g} %)")


def check(report_path: pathlib.Path, dsn: dict | None = None, root: pathlib.Path | None = None,
          pending: pathlib.Path | None = None) -> list[tuple[bool, str]]:
    """(passed, line) for the spec item, each input of the report and of the run record, and the
    comparison (crosscheck.held_check)."""
    def built(dsn, root, sim):
        current, command = current_inputs(dsn, root)
        try:
            record = input_status({"inputs": run_record(report_path)}, command, "the run record", "the run")
        except (OSError, UnicodeDecodeError, ReportError) as err:
            record = [(False, f"FAIL wilson_bias cross-check: {err}")]
        return current, record + [compare(sim, hand_iq(dsn))]
    return held_check("wilson_bias", report_path, [ROW_IQ], simulated_iq, built, dsn, root, pending)


def main(argv: list[str] | None = None) -> int:
    return run_cli("sg13pa.hand.crosscheck_wilson", "wilson_bias", check, argv)


if __name__ == "__main__":
    sys.exit(main())
