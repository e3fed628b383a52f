# rppd_unit: one kit rppd unit against the hand formula

One rppd unit of C_b's damping resistor (design [cb.damp], w 20 um, l 0.5 um) is simulated
through the kit's own model library (cornerRES.lib and resistors_mod.lib under
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models, the r3_cmc OSDI model) at the three resistor
corners the rppd bench is run at (res_typ, res_wcs, res_bcs) and at -40, 27 and 125 degC. The
deck drives the unit with 10 uA, the low bias of the hand formula, and with 2 mA, one unit's share
of t_rppd's 20 mA bench current. `compare.py` divides each figure by
`sg13pa.hand.rppd.resistance_ohm` for the same unit and fails on a relative difference over
1e-5, or on a log that is missing, garbled or for another unit than the design's.

## 1. Running it

    make                          # at the project root first (the .venv)
    make -C studies/rppd_unit     # three ngspice runs in build/study_rppd_unit, then compare.py

The table goes to `compare.out` (a generated file, committed with its generator). The run takes
under a second on one core. The log reader and the limit are tested in
tests/test_study_rppd_unit.py (a case just past the limit each way, the worst point in both
orders, missing and garbled logs, another unit than the design's).

## 2. Figures

From `make -C studies/rppd_unit` on commit 5fc2247, 2026-12-21, ngspice-45.

The worst relative difference at each corner is given below, over the three temperatures.

| corner | 10 uA | 2 mA | R at 27 degC, ohm |
|---|---|---|---|
| res_typ | 1.2e-10 | 6.2e-7 (125 degC) | 9.99610 |
| res_wcs | 1.6e-10 | 7.6e-7 (125 degC) | 10.64571 |
| res_bcs | 1.1e-10 | 4.8e-7 (125 degC) | 9.34649 |

At low bias the formula and the model agree within 1.6e-10, the resolution of the printed
figures. At 2 mA the model reads up to 7.6e-7 higher, a bias dependence that the low-bias formula
leaves out. The rppd datasheet's earlier figure, "within 3e-5", came from a scratch deck that was
not kept; this run replaces it.
