# -----------------------------------------------------------------------------
# test_guard_ring_check.py  guard-ring layout check on small GDS cases
# -----------------------------------------------------------------------------
"""The guard-ring layout check on small GDS cases (tests/cases/guard_ring/make_cases.py writes
them and their schematics into a scratch folder): one line per device, a verdict, and the exit code."""
import importlib.util
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "guard_ring" / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("guard_ring_cases")
    make_cases.write_all(out)
    return out


def run(path, *args):
    r = subprocess.run([sys.executable, "-m", "sg13pa.checks.guard_ring", str(path), *args],
                       capture_output=True, text=True, cwd=ROOT)
    return r.returncode, r.stdout.splitlines()


def run_case(cases, case, *args):
    """The case with its schematic, where it has one."""
    spice = cases / f"{case}.spice"
    return run(cases / f"{case}.gds", *(["--netlist", str(spice)] if spice.is_file() else []), *args)


@pytest.mark.parametrize("case, code, device_lines, says", [
    ("ring_present", 0, ["ok    npn13G2"], "PASS, 1 devices"),
    ("ring_removed", 1, ["FAIL  npn13G2"], "outside a guard ring: no p-tap ring around it"),
    ("npn_moved_out", 1, ["FAIL  npn13G2"], "npn13G2 at (30.00, 0.00) um: outside a guard ring: no p-tap ring around it"),
    ("one_gap", 1, ["FAIL  npn13G2"], "does not close (a gap)"),
    ("no_contacts", 1, ["FAIL  npn13G2"], "has no contacts under Metal1"),
    ("wrong_net", 1, ["FAIL  npn13G2"], "is on VCC, not on GND"),
    ("ring_net_shorted", 1, ["FAIL  npn13G2"], "joins the labelled nets GND, VCC (a short), and VCC is not GND"),
    ("npn_in_n_ring", 1, ["FAIL  npn13G2"], "needs a p-tap ring"),
    ("good_in_bad", 0, ["ok    npn13G2"], "in p-tap ring 9.70 x 10.11 um on GND"),
    ("bad_in_good", 0, ["ok    npn13G2"], "in p-tap ring 15.70 x 16.11 um on GND"),
    ("pmos_in_n_ring", 0, ["ok    pmos"], "on S, matched to the schematic's pmos bulk S"),
    ("pmos_separate_well", 1, ["FAIL  pmos"], "n-tap ring 4.43 x 4.62 um is not in the pmos's NWell"),
    ("pmos_well_apart", 1, ["FAIL  pmos"], "is not in the pmos's NWell"),
    ("pmos_well_touching", 0, ["ok    pmos"], "PASS, 1 devices"),
    ("pmos_ring_on_drain", 1, ["FAIL  pmos"], "is on D, not on the schematic's pmos bulk S"),
    ("pmos_ring_on_drain_short", 1, ["FAIL  pmos"],
     "joins the labelled nets D, S (a short), and D is not the schematic's pmos bulk S"),
    ("pmos_diode_on_source", 0, ["ok    pmos"], "on an unlabelled net, matched to the schematic's pmos bulk S"),
    ("pmos_diode_on_drain", 1, ["FAIL  pmos"],
     "is on an unlabelled net, which matches no pmos bulk net of the schematic by its MOS connections"),
    ("pmos_two_rings", 0, ["ok    pmos", "ok    pmos"], "PASS, 2 devices"),
    ("pmos_two_rings_swapped", 1, ["FAIL  pmos", "FAIL  pmos"], "is on R, which matches no pmos bulk net"),
    ("nmos_in_p_ring", 0, ["ok    nmos"], "PASS, 1 devices"),
    ("reach_inside", 0, ["ok    nmos"], "PASS, 1 devices"),
    ("reach_past", 1, ["FAIL  nmos"], "parts over 10 um from a contact"),
])
def test_case(cases, case, code, device_lines, says):
    rc, lines = run_case(cases, case)
    assert rc == code, lines
    assert [ln[:len(d)] for ln, d in zip(lines, device_lines)] == device_lines
    assert len(lines) == len(device_lines) + 1          # one line per device, then the verdict
    assert says in "\n".join(lines)


def test_own_pcell_ring_is_no_candidate(cases):
    """The npn13G2 PCell's own 6.30 x 6.71 um diffusion ring is not taken for a guard ring."""
    for case in ("ring_removed", "npn_moved_out"):
        rc, lines = run_case(cases, case)
        assert rc == 1 and "6.30 x 6.71" not in "\n".join(lines), lines


@pytest.mark.xfail(strict=True, reason="a device cell's own Activ is left out by cell; an npn13G2 whose PCell "
                                       "shapes are copied into the top cell keeps its own diffusion ring as a "
                                       "candidate, so the line names that ring and not a missing one")
def test_flat_npn_without_ring(cases):
    rc, lines = run_case(cases, "npn_flat_no_ring")
    assert rc == 1 and "no p-tap ring around it" in lines[0], lines


@pytest.mark.xfail(strict=True, reason="a lone pmos whose source and drain reach nothing else is the same graph "
                                       "with either one on its ring; with no label to tell them apart, its "
                                       "unlabelled ring on the drain matches the schematic's bulk S")
def test_unlabelled_ring_on_lone_drain(cases):
    rc, lines = run_case(cases, "pmos_plain_on_drain")
    assert rc == 1, lines


@pytest.mark.parametrize("case, first, second", [("two_ringed_first", "ok", "FAIL"),
                                                 ("two_ringed_second", "FAIL", "ok")])
def test_two_devices_one_ringed_both_orders(cases, case, first, second):
    rc, lines = run(cases / f"{case}.gds")
    assert rc == 1
    assert lines[0].startswith(first) and "(0.00, 0.00)" in lines[0]
    assert lines[1].startswith(second) and "(20.00, 0.00)" in lines[1]
    assert lines[2].endswith("FAIL, 1 of 2 devices outside a guard ring")


def test_named_ring_net(cases):
    rc, lines = run(cases / "wrong_net.gds", "--p-net", "VCC")
    assert rc == 0 and "on VCC" in lines[0]


def test_pmos_without_schematic_or_n_net_is_no_pass(cases):
    rc, lines = run(cases / "pmos_in_n_ring.gds")
    assert rc == 1, lines
    assert "is on S, and with no schematic netlist and no --n-net its net cannot be judged" in lines[0]


def test_unlabelled_ring_without_schematic_is_no_pass(cases):
    rc, lines = run(cases / "pmos_diode_on_source.gds", "--n-net", "S")
    assert rc == 1 and "on an unlabelled net, and with no schematic netlist its net cannot be judged" in lines[0]


def test_n_net_without_schematic(cases):
    rc, lines = run(cases / "pmos_in_n_ring.gds", "--n-net", "S")
    assert rc == 0 and "on S (--n-net)" in lines[0], lines


def test_n_net_does_not_admit_another_name(cases):
    rc, lines = run_case(cases, "pmos_ring_on_drain_short", "--n-net", "S")
    assert rc == 1 and "and D is not --n-net S or the schematic's pmos bulk S" in lines[0], lines


def test_schematic_without_pmos(cases, tmp_path):
    spice = tmp_path / "nmos_only.spice"
    spice.write_text(make_cases._deck("D G S", "XM1 D G S S sg13_lv_nmos w=1u l=0.13u ng=1"))
    rc, lines = run(cases / "pmos_in_n_ring.gds", "--netlist", str(spice))
    assert rc == 1 and "is on S, not on a pmos bulk net (the schematic has no pmos)" in lines[0], lines


def test_default_schematic_beside_the_gds(cases, tmp_path):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "netlist").mkdir()
    gds = tmp_path / "build" / "gds" / "case.gds"
    shutil.copy(cases / "pmos_ring_on_drain.gds", gds)
    rc, lines = run(gds)
    assert rc == 1 and "cannot be judged" in lines[0], lines
    shutil.copy(cases / "pmos_ring_on_drain.spice", tmp_path / "build" / "netlist" / "case.spice")
    rc, lines = run(gds)
    assert rc == 1 and "is on D, not on the schematic's pmos bulk S" in lines[0], lines


def test_missing_schematic_fails(cases, tmp_path):
    rc, lines = run(cases / "pmos_in_n_ring.gds", "--netlist", str(tmp_path / "absent.spice"))
    assert rc == 2 and "no such netlist file" in lines[0]


def test_garbled_schematic_fails(cases, tmp_path):
    spice = tmp_path / "garbled.spice"
    spice.write_text("* case\n.subckt case D G S\nXM1 D G S S sg13_lv_pmos w=1u\n")
    rc, lines = run(cases / "pmos_in_n_ring.gds", "--netlist", str(spice))
    assert rc == 2 and "schematic netlist:" in lines[0] and "has no .ends" in lines[0], lines


def test_schematic_of_another_cell_fails(cases, tmp_path):
    spice = tmp_path / "other.spice"
    spice.write_text((cases / "pmos_in_n_ring.spice").read_text().replace("case", "other"))
    rc, lines = run(cases / "pmos_in_n_ring.gds", "--netlist", str(spice))
    assert rc == 2 and "no .subckt case" in lines[0], lines


def test_empty_cell_is_no_pass(cases):
    rc, lines = run(cases / "empty.gds")
    assert rc == 1 and lines == ["guard_ring case: FAIL, no npn13G2 or MOS device found; nothing was checked"]


def test_missing_gds_fails(tmp_path):
    rc, lines = run(tmp_path / "absent.gds")
    assert rc == 2 and "no such GDS file" in lines[0]


def test_garbled_gds_fails(cases):
    rc, lines = run(cases / "garbled.gds")
    assert rc == 2 and "not a readable GDS" in lines[0]


def test_unknown_top_cell_fails(cases):
    rc, lines = run(cases / "ring_present.gds", "--top", "nocell")
    assert rc == 2 and "no cell named nocell" in lines[0]


def test_check_reads_the_rings_the_generator_drew(tmp_path):
    """Second calculation: the check's ring sizes and contact counts on t_guard_ring, read from
    the GDS, equal the generator's own (each ring's outer box and contact list)."""
    from sg13pa import design
    from sg13pa.netlist import testcells
    from sg13pa.prims import guard_ring_layout as grl
    from sg13pa.tech import export
    p = grl.from_design(design.load("t_guard_ring"))
    dsn, sizes = grl.draw(p)
    path = export.write_gds(dsn, tmp_path / "t_guard_ring.gds")
    spice = tmp_path / "t_guard_ring.spice"
    spice.write_text(testcells.guard_ring_cell(p))
    rc, lines = run(path, "--netlist", str(spice))
    assert rc == 0, lines
    for ring, kind, dev in (("p_ring", "p", "npn13G2"), ("n_ring", "n", "pmos")):
        x0, y0, x1, y1 = sizes[ring]["outer_um"]
        want = f"in {kind}-tap ring {x1 - x0:.2f} x {y1 - y0:.2f} um"
        hits = [ln for ln in lines if ln.startswith(f"ok    {dev}")]
        assert hits and all(want in ln and f"{sizes[ring]['contacts']} contacts" in ln for ln in hits), lines
