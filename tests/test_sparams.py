# -----------------------------------------------------------------------------
# test_sparams.py  G_P, K and mu from S-parameters
# -----------------------------------------------------------------------------
import numpy as np
import pytest
import skrf

from sg13pa.measure import sparams as sp


def write(path, f, s11, s21, s12, s22):
    rows = []
    for i, fi in enumerate(f):
        row = []
        for s in (s11, s21, s12, s22):
            v = complex(np.broadcast_to(s, f.shape)[i])
            row += [fi, v.real, v.imag]
        rows.append(" ".join(f"{x:.12e}" for x in row))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_matched_attenuator_by_hand():
    a = 2 ** -0.5                       # 3 dB pad: K = (1 + a^4) / (2 a^2) = 1.25, mu = 1 / a^2 = 2
    assert sp.rollett_k(0, a, a, 0) == pytest.approx(1.25)
    assert sp.mu(0, a, a, 0) == pytest.approx(2.0)
    assert sp.gp_db(0, a) == pytest.approx(-3.0103, abs=1e-4)
    assert sp.gp_db(0.5, 2.0) == pytest.approx(10 * np.log10(4 / 0.75))


def test_k_against_scikit_rf():
    rng = np.random.default_rng(7)
    s = 0.9 * (rng.random((20, 2, 2)) * np.exp(2j * np.pi * rng.random((20, 2, 2))))
    s[:, 1, 0] *= 3.0                   # gain, so some points are unstable
    ntw = skrf.Network(frequency=skrf.Frequency(1, 20, 20, "GHz"), s=s)
    k = sp.rollett_k(s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])
    assert np.allclose(k, ntw.stability, rtol=1e-9)


def test_mu_agrees_with_k_and_delta():
    rng = np.random.default_rng(11)
    s = 0.95 * (rng.random((400, 2, 2)) * np.exp(2j * np.pi * rng.random((400, 2, 2))))
    s[:, 1, 0] *= 2.5
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    k, m = sp.rollett_k(s11, s21, s12, s22), sp.mu(s11, s21, s12, s22)
    delta = abs(s11 * s22 - s12 * s21)
    both = (k > 1) & (delta < 1)
    assert both.any() and (~both).any()
    assert np.array_equal(m > 1, both)


@pytest.mark.parametrize("where", [0, -1])
def test_least_k_and_mu_found_at_either_end(tmp_path, where):
    f = np.linspace(1e9, 200e9, 5)
    a = np.full(5, 2 ** -0.5, dtype=complex)
    s21 = a.copy()
    s21[where] = 1.2                    # one point with gain: K and mu least there
    sw = sp.read_wrdata(write(tmp_path / "s.txt", f, np.zeros(5), s21, a, np.zeros(5)))
    fig = sp.figures(sw, 60e9)
    assert fig.k_min_ghz == pytest.approx(f[where] / 1e9)
    assert fig.mu_min_ghz == pytest.approx(f[where] / 1e9)
    assert fig.k_min == pytest.approx((1 + (1.2 * a[0]) ** 2) / (2 * 1.2 * abs(a[0])))


def test_k_just_under_one_and_just_over():
    a = 2 ** -0.5
    # S11 = S22 = 0: K = (1 + x^2) / (2 x) with x = |S12 S21|, 1 only at x = 1
    assert sp.rollett_k(0, 1.02, 1.0, 0) > 1
    assert sp.rollett_k(0.2, 1.0, 0.99, 0.2) < 1 < sp.rollett_k(0.2, 0.5, a, 0.2)


def test_gp_interpolated_at_f0(tmp_path):
    f = np.array([50e9, 70e9])
    s21 = np.array([1.0, 2.0], dtype=complex)
    sw = sp.read_wrdata(write(tmp_path / "s.txt", f, np.zeros(2), s21, np.full(2, 0.1), np.zeros(2)))
    assert sp.figures(sw, 60e9).gp_db == pytest.approx(0.5 * (0 + 20 * np.log10(2)))
    with pytest.raises(sp.SparError, match="outside"):
        sp.figures(sw, 80e9)


def test_garbled_short_and_ragged_files_fail(tmp_path):
    f = np.array([1e9, 2e9])
    good = write(tmp_path / "g.txt", f, np.zeros(2), np.ones(2), np.ones(2) * 0.1, np.zeros(2))
    lines = good.read_text().splitlines()
    (tmp_path / "a.txt").write_text(lines[0] + "\n" + lines[1].replace("e", "x", 1) + "\n")
    (tmp_path / "b.txt").write_text(lines[0] + "\n")
    (tmp_path / "c.txt").write_text(lines[0] + "\n" + " ".join(lines[1].split()[:-1]) + "\n")
    for name in ("a.txt", "b.txt", "c.txt"):
        with pytest.raises(sp.SparError):
            sp.read_wrdata(tmp_path / name)
    assert sp.main([str(tmp_path / "missing.txt")]) == 1
    assert sp.main([str(tmp_path / "a.txt")]) == 1
    assert sp.main([str(good), "1.5e9"]) == 0


def test_unit_grid_mismatch_fails(tmp_path):
    f = np.array([1e9, 2e9])
    p = write(tmp_path / "g.txt", f, np.zeros(2), np.ones(2), np.ones(2) * 0.1, np.zeros(2))
    rows = [r.split() for r in p.read_text().splitlines()]
    rows[1][3] = "3e9"
    p.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(sp.SparError, match="grid"):
        sp.read_wrdata(p)
