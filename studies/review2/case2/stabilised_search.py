"""Case 2a: find a collector shunt R (through a DC block) that makes the bare toy (variant C)
unconditionally stable at L_b = 0, so that the effect of L_b starts from K, mu > 1.
Bounded: a fixed list of R values."""
import numpy as np
import stability as s

for r in (400, 200, 100, 70, 50, 35, 25):
    rows = []
    for lb in (0, 20):
        name = f"search_r{r}_lb{lb}"
        d = s.deck("C", lb, 0, f"{name}.dat").replace(
            "COUT c p2 10p", f"COUT c p2 10p\nCSTAB c cs 10p\nRSTAB cs 0 {r}")
        s.run(f"{name}.sp", d)
        a = np.loadtxt(f"{s.RUN}/{name}.dat")
        sc = [a[:, 1 + 3 * i] + 1j * a[:, 2 + 3 * i] for i in range(4)]
        S = np.stack([np.stack([sc[0], sc[1]], -1), np.stack([sc[2], sc[3]], -1)], -2)
        k, mu = s.k_mu(S)
        rows.append(f"L_b {lb:2d} pH: k_min {k.min():6.3f}, mu_min {mu.min():6.3f}")
    print(f"R_stab = {r:3d} ohm: " + "; ".join(rows))
