# -----------------------------------------------------------------------------
# test_tm_stub_sweep.py  read-back of the stub LVS studies
# -----------------------------------------------------------------------------
"""The LVS sweep's read-back (studies/tm_stub_lvs/sweep.py): one inductor's w, s, d and the match
verdict; a missing log or database, a garbled database or no inductor fails."""
import importlib.util
import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("tm_stub_sweep", ROOT / "studies" / "tm_stub_lvs" / "sweep.py")
sweep = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sweep)

EMPTY = f"#%lvsdb-klayout\nJ(\n W({sweep.CELL})\n U(0.001)\n X({sweep.CELL})\n)\n"


def lvs_dir(tmp_path, inductors=(), log=sweep.MATCH):
    """A run folder with a log and a database holding the given (w, s, d) inductors."""
    (tmp_path / f"{sweep.CELL}.log").write_text(f"... {log}\n")
    path = tmp_path / f"{sweep.CELL}.lvsdb"
    path.write_text(EMPTY)
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    cls = db.DeviceClassInductor()
    cls.name = "inductor"
    for n in ("w", "s", "d", "nr_r"):
        cls.add_parameter(db.DeviceParameterDefinition(n, "", 0.0))
    lvs.netlist().add(cls)
    c = lvs.netlist().circuit_by_name(sweep.CELL)
    for k, (w, s, d) in enumerate(inductors):
        dv = c.create_device(cls, str(k))
        for n, v in (("w", w), ("s", s), ("d", d), ("nr_r", 1.0)):
            dv.set_parameter(n, v)
    lvs.write(str(path))
    return tmp_path


def test_reads_one_inductor(tmp_path):
    ext, matched = sweep.read_back(lvs_dir(tmp_path, [(6.0, 4.0, 25.0)]), "x")
    assert ext == {"w": 6.0, "s": 4.0, "d": 25.0, "nr_r": 1.0} and matched


def test_no_match_line_is_no_match(tmp_path):
    _, matched = sweep.read_back(lvs_dir(tmp_path, [(6.0, 4.0, 25.0)], log="ERROR : Netlists don't match"), "x")
    assert not matched


@pytest.mark.parametrize("inductors", [[], [(6.0, 4.0, 25.0), (6.0, 4.0, 25.0)]])
def test_other_than_one_inductor_fails(tmp_path, inductors):
    with pytest.raises(RuntimeError, match="inductor devices"):
        sweep.read_back(lvs_dir(tmp_path, inductors), "x")


@pytest.mark.parametrize("missing", ["log", "lvsdb"])
def test_missing_file_fails(tmp_path, missing):
    (lvs_dir(tmp_path, [(6.0, 4.0, 25.0)]) / f"{sweep.CELL}.{missing}").unlink()
    with pytest.raises(RuntimeError, match="left no"):
        sweep.read_back(tmp_path, "x")


def test_garbled_database_fails(tmp_path):
    lvs_dir(tmp_path, [(6.0, 4.0, 25.0)])
    (tmp_path / f"{sweep.CELL}.lvsdb").write_text("#%lvsdb-klayout\nJ(\n W(t\n")
    with pytest.raises(RuntimeError):
        sweep.read_back(tmp_path, "x")


def load_tolerance(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "studies" / "tm_stub_lvs"))
    spec = importlib.util.spec_from_file_location("tm_stub_tolerance", ROOT / "studies" / "tm_stub_lvs" / "tolerance.py")
    mod = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, "tm_stub_tolerance", mod)           # dataclasses look their module up
    spec.loader.exec_module(mod)
    return mod


def test_tolerance_cases_move_one_size_each(monkeypatch):
    tol = load_tolerance(monkeypatch)
    cases = tol.cases()
    assert cases[0].drawn == (6.0, 4.0, 27.0) and cases[0].schematic == (6.0, 4.0, 26.0)
    assert len(cases) == 1 + 3 * len(tol.STEPS_PCT)
    for c in cases[1:]:
        moved = [k for k in range(3) if c.schematic[k] != c.drawn[k]]
        assert len(moved) == 1
        k = moved[0]
        pct = float(c.tag.split()[1])
        assert c.tag[0] == "wsd"[k] and c.schematic[k] == pytest.approx(c.drawn[k] * (1 + pct / 100), rel=1e-6)
    assert {float(c.tag.split()[1]) for c in cases[1:]} == set(tol.STEPS_PCT)
    assert min(tol.STEPS_PCT) < 0 < max(tol.STEPS_PCT)
