"""Cross-check of npn_array's hand figures against signoff's report."""
import json
import shutil
import pathlib

import pytest

from sg13pa import design
from sg13pa.hand import crosscheck
from sg13pa.hand import npn_array as hand

CASES = pathlib.Path(__file__).parent / "cases" / "crosscheck_npn_array"


def _ok(results):
    return all(ok for ok, _ in results)


def _report_with(tmp_path, ratio_pct, sigma_pct):
    shutil.copytree(CASES / "pass", tmp_path / "r")
    rep = tmp_path / "r" / "report.json"
    doc = json.loads(rep.read_text())
    doc["figures"]["spec.npn_array_ratio_mismatch.schematic"] = sigma_pct
    rep.write_text(json.dumps(doc))
    values = tmp_path / "r" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(
        "typ temp=27 vdd=2.0,-0.400066", f"typ temp=27 vdd=2.0,{ratio_pct!r}"))
    return rep


def test_pass_case():
    results = crosscheck.check(CASES / "pass" / "report.json")
    assert _ok(results) and len(results) == 2


def test_layout_case_reads_the_extracted_figures():
    results = crosscheck.check(CASES / "layout" / "report.json")
    assert _ok(results)
    assert all("layout" in line for _, line in results)
    assert "+3.111 %" in results[1][1]


def test_just_past_and_short_of_30_percent(tmp_path):
    b = hand.bench(design.load("pa_output"))
    h_err = hand.base_current_error(b).pct
    h_sig = hand.mismatch_sigma_pct(b.k_ref, b.k_out)
    # hand / sim - 1 = +-0.31 fails, +-0.29 passes (relative to the simulated figure)
    for f, ok in ((1.31, False), (1.29, True), (0.69, False), (0.71, True)):
        res = crosscheck.check(_report_with(tmp_path / f"e{f}", h_err / f, 3.26))
        assert res[0][0] is ok, res[0][1]
        res = crosscheck.check(_report_with(tmp_path / f"s{f}", -0.4, h_sig / f))
        assert res[1][0] is ok, res[1][1]


def test_missing_report_fails(tmp_path):
    res = crosscheck.check(tmp_path / "report.json")
    assert not _ok(res) and "no report" in res[0][1]


def test_garbled_report_fails():
    res = crosscheck.check(CASES / "garbled" / "report.json")
    assert not _ok(res) and "not JSON" in res[0][1]


def test_missing_figure_fails():
    res = crosscheck.check(CASES / "no_figure" / "report.json")
    assert not _ok(res) and "npn_array_ratio_mismatch" in res[0][1]


def test_missing_typ_point_fails(tmp_path):
    shutil.copytree(CASES / "pass", tmp_path / "r")
    values = tmp_path / "r" / "spec" / "values.csv"
    values.write_text("".join(l for l in values.read_text().splitlines(True) if "temp=27" not in l))
    res = crosscheck.check(tmp_path / "r" / "report.json")
    assert not _ok(res) and "typ temp=27 vdd=2.0" in res[0][1]


def test_missing_or_garbled_values_fail(tmp_path):
    shutil.copytree(CASES / "pass", tmp_path / "r")
    values = tmp_path / "r" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("-0.400066", "n/a"))
    assert not _ok(crosscheck.check(tmp_path / "r" / "report.json"))
    values.unlink()
    res = crosscheck.check(tmp_path / "r" / "report.json")
    assert not _ok(res) and "values.csv" in res[0][1]


def test_command_exit_codes(capsys):
    assert crosscheck.main([str(CASES / "pass" / "report.json")]) == 0
    assert crosscheck.main([str(CASES / "garbled" / "report.json")]) == 1
    assert crosscheck.main([]) == 2


@pytest.mark.after_signoff
def test_signoff_report():
    results = crosscheck.check(design.BUILD_DIR / "signoff" / "prims" / "report.json")
    assert _ok(results), "\n".join(line for _, line in results)
