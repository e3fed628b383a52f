"""Cross-check of npn_array's hand figures against signoff's report."""
import copy
import hashlib
import json
import os
import shutil
import pathlib
import subprocess

import pytest

from sg13pa import design
from sg13pa.hand import crosscheck
from sg13pa.hand import npn_array as hand
from sg13pa.netlist import benches, testcells
from sg13pa.prims import npn_array as na

CASES = pathlib.Path(__file__).parent / "cases" / "crosscheck_npn_array"
PLACEHOLDER = "placeholder: the test writes the current design's sha256"
INC, NET, DECK = "build/bench/npn_array.inc", "build/netlist/t_npn_array.spice", "benches/prims/npn_array.sp"


def _ok(results):
    return all(ok for ok, _ in results)


def _failed(results):
    return [line for ok, line in results if not ok]


def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _current_hashes():
    """What `make` writes from design/pa_output.toml, hashed here apart from the module under test."""
    dsn = design.load("pa_output")
    p = na.from_design(dsn)
    return {INC: _sha(benches.npn_array_bench(dsn, p).encode("utf-8")),
            NET: _sha(testcells.npn_array_cell(p, "t_npn_array", block="pa_output").encode("utf-8")),
            DECK: _sha((design.ROOT / DECK).read_bytes())}


def _case(tmp_path, name, edit=None, values=None):
    """A tmp copy of a case, its placeholder inputs replaced by the current design's sha256 (the
    committed cases cannot hold them: they change with every design edit); then edit(report dict)
    and values(values.csv text) -> text."""
    shutil.copytree(CASES / name, tmp_path / name)
    rep = tmp_path / name / "report.json"
    doc = json.loads(rep.read_text())
    now = _current_hashes()
    doc["inputs"] = {k: now[k] if v == PLACEHOLDER else v for k, v in doc["inputs"].items()}
    if edit:
        edit(doc)
    rep.write_text(json.dumps(doc))
    if values:
        table = rep.parent / "spec" / "values.csv"
        table.write_text(values(table.read_text()))
    return rep


def _set_item(doc, name, status):
    item, = (i for i in doc["checks"]["spec"]["items"] if i["name"] == name)
    item["status"] = status


# ---- cases that pass

def test_layout_pass_reads_the_extracted_figures(tmp_path):
    results = crosscheck.check(_case(tmp_path, "layout_pass"))
    assert _ok(results), _failed(results)
    assert len(results) == 7
    assert "npn_array_ratio_error:" in results[0][1] and "npn_array_ratio_mismatch:" in results[1][1]
    assert all("layout" in line for _, line in results[-2:])
    assert "+3.111 %" in results[-1][1]


def test_schematic_open_reads_the_schematic_items(tmp_path):
    # the plain items fail (no layout yet): only the /schematic items belong to the figures read
    results = crosscheck.check(_case(tmp_path, "schematic_open"))
    assert _ok(results), _failed(results)
    assert "npn_array_ratio_error/schematic" in results[0][1]
    assert "npn_array_ratio_mismatch/schematic" in results[1][1]
    assert all("schematic" in line for _, line in results[-2:])


# ---- spec items

def test_items_failed_fails_though_the_figures_agree(tmp_path):
    results = crosscheck.check(_case(tmp_path, "items_failed"))
    assert not _ok(results)
    assert len(_failed(results)) == 2
    assert all(line.startswith("FAIL spec item") for line in _failed(results))
    assert _ok(results[-2:])        # the 30 % comparisons alone would pass


@pytest.mark.parametrize("case,suffix", [("layout_pass", ""), ("schematic_open", "/schematic")])
@pytest.mark.parametrize("failing,passing", [(crosscheck.ROW_ERROR, crosscheck.ROW_MISMATCH),
                                             (crosscheck.ROW_MISMATCH, crosscheck.ROW_ERROR)])
@pytest.mark.parametrize("status", ["fail", "error"])
def test_one_compared_item_not_passing_fails(tmp_path, case, suffix, failing, passing, status):
    results = crosscheck.check(_case(tmp_path, case, edit=lambda d: _set_item(d, failing + suffix, status)))
    bad = _failed(results)
    assert len(bad) == 1 and f"spec item {failing}{suffix}:" in bad[0] and repr(status) in bad[0]
    assert any(ok and f"spec item {passing}{suffix}:" in line for ok, line in results)


@pytest.mark.parametrize("case,name", [("layout_pass", crosscheck.ROW_MISMATCH),
                                       ("schematic_open", crosscheck.ROW_ERROR + "/schematic")])
def test_missing_or_doubled_item_fails(tmp_path, case, name):
    def drop(d):
        d["checks"]["spec"]["items"] = [i for i in d["checks"]["spec"]["items"] if i["name"] != name]
    bad = _failed(crosscheck.check(_case(tmp_path / "drop", case, edit=drop)))
    assert len(bad) == 1 and name in bad[0] and "0 entries" in bad[0]

    def double(d):
        d["checks"]["spec"]["items"] += [i for i in d["checks"]["spec"]["items"] if i["name"] == name]
    bad = _failed(crosscheck.check(_case(tmp_path / "double", case, edit=double)))
    assert len(bad) == 1 and name in bad[0] and "2 entries" in bad[0]


def test_missing_spec_section_fails(tmp_path):
    results = crosscheck.check(_case(tmp_path, "layout_pass", edit=lambda d: d["checks"].pop("spec")))
    assert len(_failed(results)) == 2 and "no checks.spec items" in _failed(results)[0]


def _both_netlists(layout_first: bool, failing_item: str):
    """layout_pass with schematic figures 1.5x the extracted ones beside them, in either order,
    and one item set to fail."""
    def edit(d):
        schem = {"spec.npn_array_ratio_error.schematic": -1.8, "spec.npn_array_ratio_mismatch.schematic": 4.67}
        d["figures"] = {**d["figures"], **schem} if layout_first else {**schem, **d["figures"]}
        items = [{"name": f"{r}/schematic", "status": "pass", "text": ""} for r in (crosscheck.ROW_ERROR, crosscheck.ROW_MISMATCH)]
        d["checks"]["spec"]["items"] = d["checks"]["spec"]["items"] + items if layout_first else items + d["checks"]["spec"]["items"]
        _set_item(d, failing_item, "fail")

    def values(text):
        head, *rows = text.splitlines(True)
        schem = [r.replace(",layout", ",schematic").replace("-0.400066", "-0.600099") for r in rows]
        return head + "".join(rows + schem if layout_first else schem + rows)
    return edit, values


@pytest.mark.parametrize("layout_first", [True, False])
def test_both_netlists_compare_the_extracted_figure_and_its_item(tmp_path, layout_first):
    # schematic figures 1.5x off would fail the 30 %; a failing /schematic item is not the compared one
    edit, values = _both_netlists(layout_first, crosscheck.ROW_ERROR + "/schematic")
    results = crosscheck.check(_case(tmp_path / "s", "layout_pass", edit=edit, values=values))
    assert _ok(results), _failed(results)
    assert "-0.4001 %" in results[-2][1] and "+3.111 %" in results[-1][1]
    edit, values = _both_netlists(layout_first, crosscheck.ROW_ERROR)
    bad = _failed(crosscheck.check(_case(tmp_path / "l", "layout_pass", edit=edit, values=values)))
    assert len(bad) == 1 and f"spec item {crosscheck.ROW_ERROR}:" in bad[0]


# ---- recorded inputs against the current design

def _design(section, key, value):
    dsn = copy.deepcopy(design.load("pa_output"))
    dsn[section][key] = value
    return dsn


def _stale_only(results, path):
    bad = _failed(results)
    assert len(bad) == 1 and f"input {path}: stale" in bad[0], bad


def test_stale_include_fails(tmp_path):
    # bench at 9 mA / 2 against a report made at 10 mA: the ratio barely moves, the hash does
    results = crosscheck.check(_case(tmp_path, "layout_pass"), design=_design("bias", "iq_ma", 9.0))
    _stale_only(results, INC)


def test_stale_netlist_fails(tmp_path):
    # rows 2 and 3 swapped: same emitters and centroid, so the include is unchanged
    pattern = ["xABBBBAx", "xBBAABBx", "xBABBABx", "xBABBABx", "xBBAABBx", "xABBBBAx"]
    results = crosscheck.check(_case(tmp_path, "layout_pass"), design=_design("mirror", "pattern", pattern))
    _stale_only(results, NET)


def test_stale_bench_deck_fails(tmp_path):
    deck = tmp_path / "root" / DECK
    deck.parent.mkdir(parents=True)
    deck.write_text((design.ROOT / DECK).read_text() + "* one more comment line\n")
    _stale_only(crosscheck.check(_case(tmp_path, "layout_pass"), root=tmp_path / "root"), DECK)


@pytest.mark.parametrize("path", [INC, NET, DECK])
def test_input_one_digit_off_fails(tmp_path, path):
    def flip(d):
        d["inputs"][path] = d["inputs"][path][:-1] + ("0" if d["inputs"][path][-1] != "0" else "1")
    _stale_only(crosscheck.check(_case(tmp_path, "layout_pass", edit=flip)), path)


def test_missing_bench_deck_fails(tmp_path):
    results = crosscheck.check(_case(tmp_path, "layout_pass"), root=tmp_path / "empty")
    assert not _ok(results) and "no bench deck" in results[-1][1]


def test_design_that_does_not_build_fails(tmp_path):
    results = crosscheck.check(_case(tmp_path, "layout_pass"), design=_design("bias", "iq_ma", 0.0))
    assert not _ok(results) and "does not build" in results[-1][1] and "bias.iq_ma" in results[-1][1]


def test_missing_inputs_object_fails(tmp_path):
    results = crosscheck.check(_case(tmp_path, "layout_pass", edit=lambda d: d.pop("inputs")))
    bad = _failed(results)
    assert len(bad) == 1 and "no 'inputs' object" in bad[0]


@pytest.mark.parametrize("path", [INC, NET, DECK])
def test_missing_input_entry_fails(tmp_path, path):
    results = crosscheck.check(_case(tmp_path, "layout_pass", edit=lambda d: d["inputs"].pop(path)))
    bad = _failed(results)
    assert len(bad) == 1 and f"input {path}: no entry" in bad[0]


def test_committed_placeholder_inputs_fail():
    bad = _failed(crosscheck.check(CASES / "layout_pass" / "report.json"))
    assert len(bad) == 3 and all("not a sha256 hex digest" in line for line in bad)


# ---- the 30 % comparisons

def _report_with(tmp_path, ratio_pct, sigma_pct):
    def edit(d):
        d["figures"]["spec.npn_array_ratio_mismatch.schematic"] = sigma_pct
    return _case(tmp_path, "schematic_open", edit=edit, values=lambda t: t.replace(
        "typ temp=27 vdd=2.0,-0.400066", f"typ temp=27 vdd=2.0,{ratio_pct!r}"))


def test_just_past_and_short_of_30_percent(tmp_path):
    b = hand.bench(design.load("pa_output"))
    h_err = hand.base_current_error(b).pct
    h_sig = hand.mismatch_sigma_pct(b.k_ref, b.k_out)
    # hand / sim - 1 = +-0.31 fails, +-0.29 passes (relative to the simulated figure)
    for f, ok in ((1.31, False), (1.29, True), (0.69, False), (0.71, True)):
        res = crosscheck.check(_report_with(tmp_path / f"e{f}", h_err / f, 3.26))
        assert res[-2][0] is ok, res[-2][1]
        res = crosscheck.check(_report_with(tmp_path / f"s{f}", -0.4, h_sig / f))
        assert res[-1][0] is ok, res[-1][1]


# ---- missing or garbled report

def test_missing_report_fails(tmp_path):
    res = crosscheck.check(tmp_path / "report.json")
    assert not _ok(res) and "no report" in res[0][1]


def test_garbled_report_fails():
    res = crosscheck.check(CASES / "garbled" / "report.json")
    assert not _ok(res) and "not JSON" in res[0][1]


def test_missing_figure_fails(tmp_path):
    res = crosscheck.check(_case(tmp_path, "no_figure"))
    assert not _ok(res) and "npn_array_ratio_mismatch" in res[0][1]


def test_missing_typ_point_fails(tmp_path):
    rep = _case(tmp_path, "schematic_open", values=lambda t: "".join(
        line for line in t.splitlines(True) if "temp=27" not in line))
    res = crosscheck.check(rep)
    assert not _ok(res) and "typ temp=27 vdd=2.0" in res[0][1]


def test_unknown_netlist_fails(tmp_path):
    res = crosscheck.check(_case(tmp_path, "layout_pass", values=lambda t: t.replace(",layout", ",extracted")))
    assert not _ok(res) and "'extracted'" in res[0][1]


def test_missing_or_garbled_values_fail(tmp_path):
    rep = _case(tmp_path, "schematic_open", values=lambda t: t.replace("-0.400066", "n/a"))
    assert not _ok(crosscheck.check(rep))
    (rep.parent / "spec" / "values.csv").unlink()
    res = crosscheck.check(rep)
    assert not _ok(res) and "values.csv" in res[0][1]


def test_command_exit_codes(tmp_path, capsys):
    assert crosscheck.main([str(_case(tmp_path, "layout_pass"))]) == 0
    assert crosscheck.main([str(_case(tmp_path, "items_failed"))]) == 1
    assert crosscheck.main([str(CASES / "garbled" / "report.json")]) == 1
    assert crosscheck.main([]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("npn_array cross-check: FAIL")


# ---- make

def test_make_crosscheck_waits_for_signoff():
    # `make -j4 check` once ran crosscheck beside signoff and found no report; -n runs no recipe
    make = shutil.which("make")
    assert make, "make is not on PATH"
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    out = subprocess.run([make, "-n", "-j4", "crosscheck"], cwd=design.ROOT, env=env,
                         capture_output=True, text=True, timeout=60, check=True).stdout.splitlines()
    signoff_at = [i for i, line in enumerate(out) if "signoff run " in line]
    crosscheck_at = [i for i, line in enumerate(out) if "-m after_signoff" in line]
    assert signoff_at and crosscheck_at, out
    assert max(signoff_at) < min(crosscheck_at), out


@pytest.mark.after_signoff
def test_signoff_report():
    results = crosscheck.check(design.BUILD_DIR / "signoff" / "prims" / "report.json")
    assert _ok(results), "\n".join(line for _, line in results)
