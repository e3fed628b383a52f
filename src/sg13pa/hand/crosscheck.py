# -----------------------------------------------------------------------------
# crosscheck.py  npn_array's cross-check and the shared report helpers
# -----------------------------------------------------------------------------
"""npn_array: hand figures against signoff's run (architecture section 12), within 30 % each.

Reads build/signoff/prims/report.json and the per-point table spec/values.csv beside it:
- ratio error at typ, 27 degC, 2.0 V against the hand base-current term. Signoff's Magic
  extraction gives npn wiring no resistance, so the simulated figure, schematic or extracted,
  holds only that term: the hand emitter-drop term is left out of this comparison.
- the 30-sample sigma of the ratio against 10 % x sqrt(1/K_ref + 1/K_out).
A compared figure counts only if its spec item in checks.spec (ROW, or ROW/schematic for the
schematic figure) has status "pass", and only if the report's inputs (path -> sha256) hold, for the
bench include, the test cell netlist and the bench deck, what the current design builds now.
A missing or garbled file, or a figure, item or input entry that is not there, is a failed check.
Usage: python -m sg13pa.hand.crosscheck build/signoff/prims/report.json

The report helpers below serve the rppd, cmim_array and wilson_bias cross-checks too. Those accept
a compared item that did not pass when signoff wrote it as pending and signoff/pending still holds
its row, and print a PENDING line for it. npn_array's cross-check accepts no such item.
"""
from __future__ import annotations

import csv
import hashlib
import json
import math
import pathlib
import re
import sys
import tomllib

from .. import design as design_mod
from ..netlist import benches, testcells
from ..prims import npn_array as na
from ..prims.params import ParamError
from ..tech.kit import KitError
from . import npn_array as hand

TOL = 0.30                                  # architecture section 12: hand against simulation
ROW_ERROR = "npn_array_ratio_error"
ROW_MISMATCH = "npn_array_ratio_mismatch"
TYP_WHERE = "typ temp=27 vdd=2.0"           # the typ corner at its own vdd and temperature
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("layout", "schematic")          # values.csv netlist column of a cell's spec rows
INCLUDE = "build/bench/npn_array.inc"       # the report's input paths, relative to the project root
NETLIST = f"build/netlist/{hand.CELL}.spice"
DECK = "benches/prims/npn_array.sp"
SHA256 = re.compile(r"[0-9a-f]{64}")
CONFIG = "prims"                            # the report's configuration, NAME in signoff/pending keys
PENDING = "signoff/pending"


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
    odd = sorted({r["netlist"] for r in hits} - set(NETLISTS))
    if odd:
        raise ReportError(f"{ROW_ERROR} at '{TYP_WHERE}': netlist {odd[0]!r}, expected one of {list(NETLISTS)}")
    hit = next((r for r in hits if r["netlist"] == "layout"), hits[0])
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


def item_name(row: str, netlist: str) -> str:
    """Signoff's spec item for a row's figure: ROW after extraction, ROW/schematic before a layout exists."""
    return f"{row}/schematic" if netlist == "schematic" else row


def item_status(report: dict, row: str, netlist: str,
                pending: pathlib.Path | None = None) -> tuple[bool, str]:
    """Whether checks.spec.items holds the compared figure's item once, with status "pass". Given a
    pending list, an item that did not pass is accepted when signoff wrote it as pending and the
    list still holds its row (pending_status)."""
    name = item_name(row, netlist)
    spec = report["checks"].get("spec")
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        return False, f"FAIL spec item {name}: the report has no checks.spec items"
    found = [i for i in items if isinstance(i, dict) and i.get("name") == name]
    if len(found) != 1:
        return False, f"FAIL spec item {name}: {len(found)} entries in checks.spec items, expected 1"
    status = found[0].get("status")
    ok = status == "pass"
    if not ok and pending is not None:
        return pending_status(found[0], name, pending)
    return ok, (f"{'PASS' if ok else 'FAIL'} spec item {name}: status {status!r}"
                f" ({netlist} figure compared{'' if ok else '; a figure signoff did not pass is not cross-checked'})")


def pending_rows(path: pathlib.Path) -> dict[str, str]:
    """key -> reason of each row of a pending list (signoff/pending); comments and blank lines skipped."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise ReportError(f"no readable pending list {path} ({err})") from None
    rows = {}
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, *reason = line.split(None, 1)
            rows[key] = reason[0].strip() if reason else ""
    return rows


def pending_status(item: dict, name: str, pending: pathlib.Path) -> tuple[bool, str]:
    """A spec item that did not pass: accepted only when it carries signoff's pending text and the
    pending list holds the row CONFIG:spec:NAME exactly (a row with * is not read as covering it)."""
    status, key = item.get("status"), f"{CONFIG}:spec:{name}"
    text = item.get("pending")
    if not isinstance(text, str) or not text.strip():
        return False, (f"FAIL spec item {name}: status {status!r}, and signoff did not write it as pending"
                       f" (no row {key} when it ran)")
    try:
        rows = pending_rows(pending)
    except ReportError as err:
        return False, f"FAIL spec item {name}: status {status!r}, written as pending, but {err}"
    if not rows.get(key):
        return False, (f"FAIL spec item {name}: status {status!r}, written as pending, but {pending} has no"
                       f" row {key} with a reason now")
    return True, f"PENDING spec item {name}: status {status!r}, on signoff/pending ({rows[key]})"


def _sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def text_sha256(text: str) -> str:
    """sha256 of a generated text as build.py writes it (UTF-8)."""
    return _sha256(text.encode("utf-8"))


def file_sha256(root: pathlib.Path, path: str) -> str | ReportError:
    """sha256 of a file under root, or the error that input_status prints for a missing one."""
    file = pathlib.Path(root) / path
    if not file.is_file():
        return ReportError(f"no file {file}")
    return _sha256(file.read_bytes())


def current_inputs(design: dict, root: pathlib.Path) -> dict[str, str]:
    """sha256 of what the current design builds: include and netlist texts as build.py writes them,
    and the bench deck as a file under root. Raises ReportError if the deck is missing."""
    p = na.from_design(design)
    deck = root / DECK
    if not deck.is_file():
        raise ReportError(f"no bench deck {deck}")
    return {
        INCLUDE: _sha256(benches.npn_array_bench(design, p).encode("utf-8")),
        NETLIST: _sha256(testcells.npn_array_cell(p, hand.CELL, block=hand.BLOCK).encode("utf-8")),
        DECK: _sha256(deck.read_bytes()),
    }


def input_status(report: dict, current: dict[str, str | ReportError], record: str = "the report",
                 reader: str = "signoff") -> list[tuple[bool, str]]:
    """One line per input: the sha256 that `reader` recorded in `record` (report["inputs"]) against
    the current design's build (an error in place of a current sha256 fails that input)."""
    recorded = report.get("inputs")
    if not isinstance(recorded, dict):
        return [(False, f"FAIL inputs: {record} has no 'inputs' object, so the build {reader} read is unknown")]
    lines = []
    for path, now in current.items():
        was = recorded.get(path)
        if was is None:
            lines.append((False, f"FAIL input {path}: no entry in {record}'s inputs"))
        elif isinstance(now, ReportError):
            lines.append((False, f"FAIL input {path}: {now}, nothing to hold {record}'s entry to"))
        elif not isinstance(was, str) or not SHA256.fullmatch(was):
            lines.append((False, f"FAIL input {path}: entry {was!r} of {record} is not a sha256 hex digest"))
        elif was != now:
            lines.append((False, f"FAIL input {path}: stale, {reader} read sha256 {was[:12]}, the current build is"
                                 f" {now[:12]}: run make and signoff again"))
        else:
            lines.append((True, f"PASS input {path}: sha256 {now[:12]}, as {reader} read it"))
    return lines


def layout_value(rows: list[dict], row: str, at, where: str, unit: str) -> float:
    """The one value of `row` for the extracted layout at the point that at(where column) picks."""
    hits = [r for r in rows if r["row"] == row and r["netlist"] == "layout" and at(r["where"])]
    if len(hits) != 1:
        raise ReportError(f"{len(hits)} {row} values of the extracted layout at {where}, expected 1")
    if hits[0]["unit"] != unit:
        raise ReportError(f"{row} in {hits[0]['unit']!r}, expected {unit!r}")
    return _number(hits[0]["value"], f"{row} at {where}")


def held_check(label: str, report_path: pathlib.Path, rows: list[str], simulated, built,
               design: dict | None = None, root: pathlib.Path | None = None,
               pending: pathlib.Path | None = None) -> list[tuple[bool, str]]:
    """The frame of the rppd, cmim_array and bias-core cross-checks: (passed, line) for each compared
    spec item, each input and what follows. simulated(values rows) -> the simulated figures;
    built(design, root, figures) -> (current inputs, the lines after the inputs). A report that
    cannot be read is one failed line. root defaults to the project root, pending to
    signoff/pending under it."""
    root = design_mod.ROOT if root is None else pathlib.Path(root)
    try:
        report, values = load(report_path)
        sims = simulated(values)
    except ReportError as err:
        return [(False, f"FAIL {label} cross-check: {err}")]
    pending = root / PENDING if pending is None else pending
    lines = [item_status(report, row, "layout", pending) for row in rows]
    try:
        design = design_mod.load("pa_output") if design is None else design
        current, after = built(design, root, sims)
    except (OSError, KeyError, ValueError, KitError) as err:
        return lines + [(False, f"FAIL {label} cross-check: the current design does not build: {err}")]
    return lines + input_status(report, current) + after


def compare(name: str, hand_value: float, sim_value: float, how: str) -> tuple[bool, str]:
    if sim_value == 0.0:
        return False, f"FAIL {name}: simulated value is 0, no relative comparison ({how})"
    rel = abs(hand_value / sim_value - 1.0)
    ok = rel <= TOL
    return ok, (f"{'PASS' if ok else 'FAIL'} {name}: hand {hand_value:+.4g} %, simulated {sim_value:+.4g} %"
                f" ({how}), {100 * rel:.1f} % apart (limit {100 * TOL:.0f} %)")


def check(report_path: pathlib.Path, design: dict | None = None,
          root: pathlib.Path | None = None) -> list[tuple[bool, str]]:
    """(passed, line) per compared item, input and comparison; a report that cannot be read is one
    failed line. Reads the report, spec/values.csv beside it, design/pa_output.toml (unless a design
    is given) and the bench deck under root (the project root unless given)."""
    try:
        report, rows = load(report_path)
        sim_err, err_net = simulated_ratio_error(rows)
        sim_sigma, sigma_net = simulated_sigma(report)
    except ReportError as err:
        return [(False, f"FAIL npn_array cross-check: {err}")]
    lines = [item_status(report, ROW_ERROR, err_net), item_status(report, ROW_MISMATCH, sigma_net)]
    try:
        design = design_mod.load(hand.BLOCK) if design is None else design
        current = current_inputs(design, design_mod.ROOT if root is None else pathlib.Path(root))
        b = hand.bench(design)
    except (OSError, tomllib.TOMLDecodeError, KeyError, ParamError, ReportError) as err:
        # without the current design's build there is nothing to hold the report to
        return lines + [(False, f"FAIL npn_array cross-check: the current design does not build: {err}")]
    lines += input_status(report, current)
    base = hand.base_current_error(b, hand.TYP_TEMP_C)
    sigma = hand.mismatch_sigma_pct(b.k_ref, b.k_out)
    return lines + [
        compare("npn_array ratio error, typ 27 degC 2.0 V", base.pct, sim_err,
                f"{err_net}; base-current term only, as signoff's extraction gives npn wiring no resistance;"
                f" beta {base.beta:.0f}"),
        compare(f"npn_array ratio sigma, {hand.SAMPLES} samples", sigma, sim_sigma,
                f"{sigma_net}; hand 10 % x sqrt(1/{b.k_ref} + 1/{b.k_out})"),
    ]


def run_cli(prog: str, label: str, check, argv: list[str] | None = None) -> int:
    """`python -m PROG REPORT.json`: check(path) -> [(passed, line)], each line printed, then the verdict;
    exit 1 on any failed line, 2 on a wrong call."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print(f"usage: python -m {prog} build/signoff/prims/report.json", file=sys.stderr)
        return 2
    results = check(pathlib.Path(args[0]))
    for _, line in results:
        print(line)
    failed = sum(not ok for ok, _ in results)
    print(f"{label} cross-check: FAIL, {failed} of {len(results)} lines" if failed else f"{label} cross-check: PASS")
    return 1 if failed else 0


def main(argv: list[str] | None = None) -> int:
    return run_cli("sg13pa.hand.crosscheck", "npn_array", check, argv)


if __name__ == "__main__":
    raise SystemExit(main())

