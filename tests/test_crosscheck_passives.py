# -----------------------------------------------------------------------------
# test_crosscheck_passives.py  rppd, cmim_array and bias-core cross-checks against signoff
# -----------------------------------------------------------------------------
import copy
import hashlib
import json
import pathlib
import shutil

import pytest

from sg13pa import build, design
from sg13pa.hand import crosscheck, crosscheck_cmim, crosscheck_rppd, crosscheck_wilson
from sg13pa.netlist import benches

CASES = pathlib.Path(__file__).parent / "cases"
PLACEHOLDER = "placeholder: the test writes the current design's sha256"
EXTRACTED = "build/extract/t_wilson_bias.spice"
EXTRACTED_STAND_IN = "* t_wilson_bias: a stand-in for the own extracted netlist\n"
PENDING_REASON = "10.92 mA at fast 125 degC 2.2 V (limit 9.4 to 10.6 mA)"

# module, compared rows, cases folder, decks under the root, the comparison's sense
CHECKS = {
    "rppd": (crosscheck_rppd, ["rppd_resistance"], "crosscheck_rppd", ["benches/prims/rppd.sp"], "sim/hand"),
    "cmim": (crosscheck_cmim, ["cmim_array_capacitance", "cmim_array_capacitance_cin", "cmim_array_capacitance_cout",
                               "cmim_array_capacitance_c2f"], "crosscheck_cmim", ["benches/prims/cmim_array.sp"], "hand/sim"),
    "wilson": (crosscheck_wilson, ["wilson_bias_iq"], "crosscheck_wilson", [], "sim/hand"),
}
INPUTS = {
    "rppd": ["build/bench/rppd.inc", "build/netlist/t_rppd.spice", "benches/prims/rppd.sp"],
    "cmim": ["build/netlist/t_cmim_array.spice", "build/netlist/t_cmim_array_cin.spice",
             "build/netlist/t_cmim_array_cout.spice", "build/netlist/t_cmim_array_c2f.spice", "benches/prims/cmim_array.sp"],
    "wilson": ["build/bench/wilson_bias.inc", "build/netlist/t_wilson_bias.spice", EXTRACTED],
}
COMMAND_FILES = ["benches/prims/wilson_dc.sp", "src/sg13pa/measure/two_pass.py"]    # under the root
RECORD = pathlib.Path("spec/wilson_dc/typ_temp_27_vdd_2.0/inputs.sha256")
RECORDED = ["benches/prims/wilson_dc.sp", "build/bench/wilson_lv.inc", "src/sg13pa/measure/two_pass.py"]
NAME_ROWS = [(name, row) for name, (_, rows, *_) in CHECKS.items() for row in rows]
NAME_INPUTS = [(name, path) for name, paths in INPUTS.items() for path in paths]


def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _ok(results):
    return all(ok for ok, _ in results)


def _failed(results):
    return [line for ok, line in results if not ok]


def _input_lines(results):
    return [(ok, line) for ok, line in results if line.split()[:2] in (["PASS", "input"], ["FAIL", "input"])]


# ---- what `make` writes, built here apart from the modules under test

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """sha256 of each input as sg13pa.build writes it from design/pa_output.toml into a tmp build/."""
    out = tmp_path_factory.mktemp("build")
    (out / "gds").mkdir()
    dsn = design.load("pa_output")
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(design, "BUILD_DIR", out)
        build.write_wilson_bench_includes(dsn)
        benches.write_rppd_bench(dsn)
    build.write_rppd_cells(dsn, build=out)
    build.write_wilson_cell(dsn, build=out)
    for cell, (table, _, _) in build.CMIM_ARRAY_CELLS.items():
        build.write_cmim_array_cell(build.cmim_array_params(dsn, cell), cell, table, build=out)
    hashes = {f"build/{p.relative_to(out)}": _sha(p.read_bytes())
              for p in list((out / "bench").iterdir()) + list((out / "netlist").iterdir())}
    for _, _, _, decks, _ in CHECKS.values():
        hashes.update({deck: _sha((design.ROOT / deck).read_bytes()) for deck in decks})
    hashes[EXTRACTED] = _sha(EXTRACTED_STAND_IN.encode())
    hashes.update({path: _sha((design.ROOT / path).read_bytes()) for path in COMMAND_FILES})
    return hashes


@pytest.fixture
def root(tmp_path):
    """A project root holding the bench decks, the extracted stand-in and a pending list with the
    bias core's IQ row."""
    top = tmp_path / "root"
    for _, _, _, decks, _ in CHECKS.values():
        for deck in decks:
            (top / deck).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(design.ROOT / deck, top / deck)
    for path in COMMAND_FILES:
        (top / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(design.ROOT / path, top / path)
    (top / EXTRACTED).parent.mkdir(parents=True)
    (top / EXTRACTED).write_text(EXTRACTED_STAND_IN)
    (top / "signoff").mkdir()
    _pending(top, {"prims:spec:wilson_bias_iq": PENDING_REASON, "prims:spec:mirror_cc_ratio_error": "-11.5 %"})
    return top


def _pending(top, rows: dict):
    lines = ["# open items"] + [f"{key:<48} {reason}" for key, reason in rows.items()]
    (top / "signoff" / "pending").write_text("\n".join(lines) + "\n")


@pytest.fixture
def case(tmp_path, built):
    """case(name, folder, edit, values) -> report.json: a tmp copy of a committed case, its placeholder
    inputs replaced by the built sha256, then edit(report dict) and values(values.csv text) -> text."""
    made = []

    def make(name, folder, edit=None, values=None):
        made.append(folder)
        dest = tmp_path / "cases" / str(len(made)) / folder
        shutil.copytree(CASES / CHECKS[name][2] / folder, dest)
        rep = dest / "report.json"
        doc = json.loads(rep.read_text())
        doc["inputs"] = {k: built[k] if v == PLACEHOLDER else v for k, v in doc["inputs"].items()}
        if edit:
            edit(doc)
        rep.write_text(json.dumps(doc))
        record = dest / RECORD
        if record.is_file():
            record.write_text("".join(f"{built[path] if sha == 'placeholder' else sha}  {path}\n" for sha, path in
                                      (line.split() for line in record.read_text().splitlines())))
        if values:
            table = dest / "spec" / "values.csv"
            table.write_text(values(table.read_text()))
        return rep
    return make


def _check(name, rep, root, **kw):
    return CHECKS[name][0].check(rep, root=root, **kw)


def _item(doc, row):
    item, = (i for i in doc["checks"]["spec"]["items"] if i["name"] == row)
    return item


def _set_status(row, status, pending=None):
    def edit(doc):
        _item(doc, row)["status"] = status
        if pending:
            _item(doc, row)["pending"] = pending
    return edit


# ---- cases that pass

@pytest.mark.parametrize("name", CHECKS)
def test_pass_case_passes(name, case, root):
    results = _check(name, case(name, "pass"), root)
    assert _ok(results), _failed(results)
    rows = CHECKS[name][1]
    assert [line.split(":")[0] for _, line in results[:len(rows)]] == [f"PASS spec item {r}" for r in rows]
    expected = INPUTS[name] + (RECORDED if name == "wilson" else [])
    assert [line.split()[2] for _, line in _input_lines(results)] == [p + ":" for p in expected]
    assert all(line.startswith("PASS") and "within 10 %" in line for _, line in results[-len(rows):])


def test_wilson_holds_the_command_bench_to_its_run_record(case, root):
    lines = [line for ok, line in _check("wilson", case("wilson", "pass"), root) if "as the run read it" in line]
    assert [line.split()[2] for line in lines] == [p + ":" for p in RECORDED]


# ---- spec items

@pytest.mark.parametrize("name", CHECKS)
def test_items_failed_fails_though_the_values_agree(name, case, root):
    results = _check(name, case(name, "items_failed"), root)
    rows = CHECKS[name][1]
    assert _failed(results) == [line for _, line in results[:len(rows)]]
    assert all("status 'fail'" in line for line in _failed(results))
    assert _ok(results[-len(rows):])


@pytest.mark.parametrize("name,row", NAME_ROWS)
@pytest.mark.parametrize("status", ["fail", "error"])
def test_one_item_not_passing_fails(name, row, status, case, root):
    bad = _failed(_check(name, case(name, "pass", edit=_set_status(row, status)), root))
    assert len(bad) == 1 and f"FAIL spec item {row}: status {status!r}" in bad[0]


@pytest.mark.parametrize("name,row", NAME_ROWS)
def test_missing_or_doubled_item_fails(name, row, case, root):
    def drop(doc):
        doc["checks"]["spec"]["items"] = [i for i in doc["checks"]["spec"]["items"] if i["name"] != row]

    def double(doc):
        doc["checks"]["spec"]["items"].append(dict(_item(doc, row)))
    bad = _failed(_check(name, case(name, "pass", edit=drop), root))
    assert len(bad) == 1 and f"{row}: 0 entries" in bad[0]
    bad = _failed(_check(name, case(name, "pass", edit=double), root))
    assert len(bad) == 1 and f"{row}: 2 entries" in bad[0]


@pytest.mark.parametrize("name", CHECKS)
def test_no_spec_section_fails(name, case, root):
    bad = _failed(_check(name, case(name, "pass", edit=lambda d: d["checks"].pop("spec")), root))
    assert len(bad) == len(CHECKS[name][1]) and all("no checks.spec items" in line for line in bad)


# ---- pending rows

def test_pending_item_is_accepted_with_its_line(case, root):
    results = _check("wilson", case("wilson", "pending"), root)
    assert _ok(results), _failed(results)
    assert results[0][1] == f"PENDING spec item wilson_bias_iq: status 'fail', on signoff/pending ({PENDING_REASON})"
    assert results[-1][1].startswith("PASS IQ")


def test_pending_item_is_still_compared(case, root):
    bad = _failed(_check("wilson", case("wilson", "pending", values=lambda t: t.replace("10.41", "12.0")), root))
    assert len(bad) == 1 and bad[0].startswith("FAIL IQ")


@pytest.mark.parametrize("name,row", NAME_ROWS)
def test_pending_text_without_the_row_fails(name, row, case, root):
    # signoff wrote a pending text, but the row is no longer on the list
    _pending(root, {"prims:spec:mirror_cc_ratio_error": "-11.5 %"})
    rep = case(name, "pass", edit=_set_status(row, "fail", pending="on the list when signoff ran"))
    bad = _failed(_check(name, rep, root))
    assert len(bad) == 1 and f"no row prims:spec:{row}" in bad[0]


@pytest.mark.parametrize("name,row", NAME_ROWS)
def test_listed_row_without_pending_text_fails(name, row, case, root):
    _pending(root, {f"prims:spec:{row}": "a reason"})
    bad = _failed(_check(name, case(name, "pass", edit=_set_status(row, "fail")), root))
    assert len(bad) == 1 and f"{row}: status 'fail', and signoff did not write it as pending" in bad[0]


@pytest.mark.parametrize("name,row", NAME_ROWS)
def test_listed_pending_row_is_accepted(name, row, case, root):
    _pending(root, {f"prims:spec:{row}": "a reason"})
    results = _check(name, case(name, "pass", edit=_set_status(row, "fail", pending="a reason")), root)
    assert _ok(results), _failed(results)
    assert f"PENDING spec item {row}: status 'fail', on signoff/pending (a reason)" in [line for _, line in results]


@pytest.mark.parametrize("rows", [{"prims:spec:wilson_*": PENDING_REASON}, {"prims:spec": PENDING_REASON},
                                  {"prims:spec:wilson_bias_iq": ""}, {"prims:spec:wilson_bias_iq_mismatch": "x"}],
                         ids=["glob", "check", "no_reason", "other_row"])
def test_pending_row_read_exactly(rows, case, root):
    # a glob row covers the item in signoff, but the cross-check reads only the exact row
    _pending(root, rows)
    bad = _failed(_check("wilson", case("wilson", "pending"), root))
    assert len(bad) == 1 and "no row prims:spec:wilson_bias_iq with a reason" in bad[0]


def test_missing_pending_list_fails(case, root):
    (root / "signoff" / "pending").unlink()
    bad = _failed(_check("wilson", case("wilson", "pending"), root))
    assert len(bad) == 1 and "no readable pending list" in bad[0]


def test_pending_list_given_apart_from_the_root(case, root, tmp_path):
    other = tmp_path / "other"
    (other / "signoff").mkdir(parents=True)
    _pending(other, {"prims:spec:wilson_bias_iq": "elsewhere"})
    (root / "signoff" / "pending").unlink()
    results = _check("wilson", case("wilson", "pending"), root, pending=other / "signoff" / "pending")
    assert _ok(results) and results[0][1].endswith("(elsewhere)")


# ---- recorded inputs against the current design

def _design(path, value):
    dsn = copy.deepcopy(design.load("pa_output"))
    table = dsn
    for key in path[:-1]:
        table = table[key]
    table[path[-1]] = value
    return dsn


def _stale_only(results, path):
    bad = [line for ok, line in _input_lines(results) if not ok]
    assert len(bad) == 1 and f"input {path}: stale" in bad[0], bad


@pytest.mark.parametrize("name,path", NAME_INPUTS)
def test_input_one_digit_off_fails(name, path, case, root):
    def flip(doc):
        doc["inputs"][path] = doc["inputs"][path][:-1] + ("0" if doc["inputs"][path][-1] != "0" else "1")
    results = _check(name, case(name, "pass", edit=flip), root)
    assert len(_failed(results)) == 1
    _stale_only(results, path)


@pytest.mark.parametrize("name,edit,value,path", [
    ("rppd", ("cb", "damp", "i_rms_ma"), 19.0, "build/bench/rppd.inc"),
    ("rppd", ("cb", "damp", "arrangement"), "row", "build/netlist/t_rppd.spice"),
    ("cmim", ("cb", "units"), 5, "build/netlist/t_cmim_array.spice"),
    ("cmim", ("cin", "c_pf"), 0.75, "build/netlist/t_cmim_array_cin.spice"),
    ("cmim", ("c2f", "units"), 2, "build/netlist/t_cmim_array_c2f.spice"),
    ("wilson", ("bias", "iq_ma"), 9.0, "build/bench/wilson_bias.inc"),
    ("wilson", ("wilson", "sink", "w_um"), 6.0, "build/netlist/t_wilson_bias.spice"),
])
def test_design_edit_stales_its_input(name, edit, value, path, case, root):
    _stale_only(_check(name, case(name, "pass"), root, dsn=_design(edit, value)), path)


@pytest.mark.parametrize("name,path", [("rppd", "benches/prims/rppd.sp"), ("cmim", "benches/prims/cmim_array.sp"),
                                       ("wilson", EXTRACTED)])
def test_file_edit_stales_it(name, path, case, root):
    with open(root / path, "a") as f:
        f.write("* one more comment line\n")
    results = _check(name, case(name, "pass"), root)
    assert len(_failed(results)) == 1
    _stale_only(results, path)


@pytest.mark.parametrize("name,path", [("rppd", "benches/prims/rppd.sp"), ("cmim", "benches/prims/cmim_array.sp"),
                                       ("wilson", EXTRACTED)])
def test_missing_file_fails(name, path, case, root):
    (root / path).unlink()
    bad = _failed(_check(name, case(name, "pass"), root))
    assert len(bad) == 1 and f"input {path}: no file" in bad[0]


@pytest.mark.parametrize("name", CHECKS)
def test_missing_inputs_object_fails(name, case, root):
    bad = _failed(_check(name, case(name, "pass", edit=lambda d: d.pop("inputs")), root))
    assert len(bad) == 1 and "no 'inputs' object" in bad[0]


@pytest.mark.parametrize("name,path", NAME_INPUTS)
def test_missing_input_entry_fails(name, path, case, root):
    bad = _failed(_check(name, case(name, "pass", edit=lambda d: d["inputs"].pop(path)), root))
    assert len(bad) == 1 and f"input {path}: no entry" in bad[0]


@pytest.mark.parametrize("name,edit,value", [("rppd", ("cb", "damp", "units"), 11), ("cmim", ("cb", "units"), 0),
                                             ("wilson", ("wilson", "i_ref_over_iref"), 10)])
def test_design_that_does_not_build_fails(name, edit, value, case, root):
    results = _check(name, case(name, "pass"), root, dsn=_design(edit, value))
    assert not results[-1][0] and "does not build" in results[-1][1] and edit[-1] in results[-1][1]


@pytest.mark.parametrize("name,folder", [(name, p.name) for name, (_, _, cases, _, _) in CHECKS.items()
                                         for p in sorted((CASES / cases).iterdir()) if p.is_dir()])
def test_committed_cases_fail_as_committed(name, folder, root):
    results = _check(name, CASES / CHECKS[name][2] / folder / "report.json", root)
    assert not _ok(results)
    if folder == "pass":
        bad = _failed(results)
        if name == "wilson":          # the run record's placeholders are no record lines at all
            assert "is not '<sha256>  <path>'" in bad.pop(), bad
        assert bad == [line for _, line in _input_lines(results)]
        assert all("not a sha256 hex digest" in line for line in bad)


# ---- the 10 % comparisons

@pytest.mark.parametrize("name,row", NAME_ROWS)
@pytest.mark.parametrize("error,ok", [(0.101, False), (0.099, True), (-0.101, False), (-0.099, True)])
def test_just_past_and_short_of_10_percent(name, row, error, ok, case, root):
    module, rows, _, _, sense = CHECKS[name]
    dsn = design.load("pa_output")
    hand = {"rppd": lambda: module.hand_ohm(dsn), "wilson": lambda: module.hand_iq(dsn),
            "cmim": lambda: module.hand_c(dsn, module.ROWS[row])}[name]()
    sim = hand * (1 + error) if sense == "sim/hand" else hand / (1 + error)

    def values(text):
        head, *lines = text.splitlines(True)
        typ = ("typ temp=27 vdd=2.0", "typ temp=27")
        out = [f"{row},{where},{sim!r},{unit},layout\n" if (r == row and where in typ and net.strip() == "layout") else line
               for line in lines for r, where, _, unit, net in [line.split(",")]]
        return head + "".join(out)
    results = _check(name, case(name, "pass", values=values), root)
    compared = [(good, line) for good, line in results[-len(rows):] if f"{row} at" in line or name != "cmim"]
    assert len(compared) == 1 and compared[0][0] is ok, compared
    assert len(_failed(results)) == (0 if ok else 1)


# ---- missing or garbled report

@pytest.mark.parametrize("name", CHECKS)
def test_missing_report_fails(name, tmp_path, root):
    results = _check(name, tmp_path / "report.json", root)
    assert len(results) == 1 and not results[0][0] and "no report" in results[0][1]


@pytest.mark.parametrize("name,folder", [("rppd", "not_json"), ("cmim", "notjson"), ("wilson", "not_json")])
def test_report_not_json_fails(name, folder, root):
    results = _check(name, CASES / CHECKS[name][2] / folder / "report.json", root)
    assert len(results) == 1 and not results[0][0] and "not JSON" in results[0][1]


@pytest.mark.parametrize("name", CHECKS)
def test_json_without_checks_fails(name, case, root):
    results = _check(name, case(name, "pass", edit=lambda d: d.pop("checks")), root)
    assert len(results) == 1 and not results[0][0] and "not a signoff report" in results[0][1]


@pytest.mark.parametrize("name,folder", [(name, folder) for name in CHECKS for folder in ("missing", "garbled")])
def test_missing_or_garbled_value_fails(name, folder, case, root):
    results = _check(name, case(name, folder), root)
    assert len(results) == 1 and not results[0][0]
    assert ("not a number" if folder == "garbled" else "values of the extracted layout") in results[0][1]


@pytest.mark.parametrize("name", CHECKS)
def test_value_in_another_unit_fails(name, case, root):
    rep = case(name, "pass", values=lambda t: t.replace(",ohm,", ",mohm,").replace(",pF,", ",fF,").replace(",mA,", ",uA,"))
    results = _check(name, rep, root)
    assert len(results) == 1 and "expected" in results[0][1]


@pytest.mark.parametrize("name", CHECKS)
def test_missing_values_table_fails(name, case, root):
    rep = case(name, "pass")
    (rep.parent / "spec" / "values.csv").unlink()
    results = _check(name, rep, root)
    assert len(results) == 1 and "values.csv" in results[0][1]


# ---- the command

@pytest.mark.parametrize("name", CHECKS)
def test_command_exit_codes(name, case, root, capsys):
    # the root is the tmp one through run_cli; main itself reads the project root
    module = CHECKS[name][0]
    assert crosscheck.run_cli(module.__name__, name, lambda path: module.check(path, root=root),
                              [str(case(name, "pass"))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"{name} cross-check: PASS"
    assert module.main([str(CASES / CHECKS[name][2] / "pass" / "report.json")]) == 1
    assert "cross-check: FAIL" in capsys.readouterr().out.splitlines()[-1]
    assert module.main([]) == 2


# ---- the command bench's own record

def test_stale_wilson_dc_deck_fails(case, root):
    # signoff records no file of a command bench: the runner's own record holds the deck
    deck = root / "benches" / "prims" / "wilson_dc.sp"
    deck.write_text((design.ROOT / "benches" / "prims" / "wilson_dc.sp").read_text() + "* one more comment line\n")
    bad = _failed(_check("wilson", case("wilson", "pass"), root))
    assert len(bad) == 1 and "input benches/prims/wilson_dc.sp: stale" in bad[0] and "the run read" in bad[0], bad


def test_stale_runner_fails(case, root):
    runner = root / "src" / "sg13pa" / "measure" / "two_pass.py"
    runner.write_text(runner.read_text() + "# one more comment line\n")
    bad = _failed(_check("wilson", case("wilson", "pass"), root))
    assert len(bad) == 1 and "input src/sg13pa/measure/two_pass.py: stale" in bad[0], bad


def test_stale_lv_include_fails(case, root):
    # one lv device's pair limit changed: the include differs, the bias include and netlist do not
    dsn = copy.deepcopy(design.load("pa_output"))
    results = _check("wilson", case("wilson", "pass"), root, dsn=dsn)
    assert _ok(results), _failed(results)
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(crosscheck_wilson.benches, "wilson_bench",
                   lambda d, s, _real=crosscheck_wilson.benches.wilson_bench: (_real(d, s)[0], _real(d, s)[1] + "* edit\n"))
        bad = _failed(_check("wilson", case("wilson", "pass"), root, dsn=dsn))
    assert len(bad) == 1 and "input build/bench/wilson_lv.inc: stale" in bad[0], bad


@pytest.mark.parametrize("path", RECORDED)
def test_run_record_one_digit_off_fails(case, root, path):
    rep = case("wilson", "pass")
    record = rep.parent / RECORD
    lines = []
    for line in record.read_text().splitlines():
        sha, name = line.split()
        lines.append(f"{sha[:-1] + ('0' if sha[-1] != '0' else '1') if name == path else sha}  {name}")
    record.write_text("\n".join(lines) + "\n")
    bad = _failed(_check("wilson", rep, root))
    assert len(bad) == 1 and f"input {path}: stale" in bad[0], bad


@pytest.mark.parametrize("path", RECORDED)
def test_run_record_without_an_entry_fails(case, root, path):
    rep = case("wilson", "pass")
    record = rep.parent / RECORD
    record.write_text("".join(line + "\n" for line in record.read_text().splitlines() if not line.endswith(path)))
    bad = _failed(_check("wilson", rep, root))
    assert len(bad) == 1 and f"input {path}: no entry in the run record" in bad[0], bad


def test_missing_or_garbled_run_record_fails(case, root):
    rep = case("wilson", "pass")
    record = rep.parent / RECORD
    record.write_text(record.read_text().replace("  build/bench/wilson_lv.inc", " build/bench/wilson_lv.inc"))
    bad = _failed(_check("wilson", rep, root))
    assert len(bad) == 1 and "is not '<sha256>  <path>'" in bad[0], bad
    record.unlink()
    bad = _failed(_check("wilson", rep, root))
    assert len(bad) == 1 and "no run record" in bad[0], bad


# ---- the real report

@pytest.mark.after_signoff
@pytest.mark.parametrize("name", CHECKS)
def test_signoff_report(name):
    results = CHECKS[name][0].check(design.BUILD_DIR / "signoff" / "prims" / "report.json")
    assert _ok(results), "\n".join(line for _, line in results)
