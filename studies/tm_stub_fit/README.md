# tm_stub: crowding branch of the model, fitted to the filament solve

The stub model's centre-line formulas (models/tm_stub.lib, Python twin `sg13pa.hand.tm_stub`) read
L about 10 % high and R about 10 % low at 60 GHz against the filament solve
(`sg13pa.hand.tm_stub_check`). At the mitred corners, and toward the opposite side of the loop,
the current crowds to the inner edge, whose path is shorter. The filament solve shows this as a
fall of L between about 1 and 10 GHz, ahead of the skin effect.

The model carries it as a third ladder branch R3 || L3 in series with the two skin branches:

- L3 = L_dc - lloop(d + KAPPA w), the inductance lost when the current's centre line moves in from
  d + w to d + KAPPA w (lloop: the same five-segment formula as L_dc);
- R3 = 2 pi F_CROWD L3, so the branch's corner is F_CROWD. Above it, L3 is gone and R3 is added.

L(0) stays L_dc, and every element is positive for KAPPA < 1 (the guard resistor stops ngspice
otherwise). KAPPA = 0.68 and F_CROWD = 2.5 GHz were fitted to the filament solve (12 x 8 filaments
a side) at the two design sizes only, by least squares of the four relative errors of L and R at
60 GHz. The fit gave 0.6766 and 2.475 GHz at the present sizes and 0.6758 and 2.519 GHz at the
former ones (d 26 and 44 um), and the model holds the rounded values. `make -C studies/tm_stub_fit`
repeats the fit and prints the table below. It exits 1 if a design size is more than 5 % off.

## 1. Model against the filament solve

The table is the output of `make -C studies/tm_stub_fit` at commit e67b5da on 2026-12-21 12:01 UTC
(75 s). The design rows were fitted; every other row is a check at a size that took no part in
the fit.

| size | w / s / d, um | f, GHz | filament L, pH | model L, pH | L dev. | filament R, ohm | model R, ohm | R dev. | filament Q | model Q |
|---|---|---|---|---|---|---|---|---|---|---|
| tl_e | 6 / 4 / 28.2 | DC | 53.73 | 54.91 | +2.2% | 0.2408 | 0.2435 | +1.1% | 0.0 | 0.0 |
| tl_e | 6 / 4 / 28.2 | 30 | 48.93 | 48.86 | -0.2% | 0.6414 | 0.6269 | -2.3% | 14.4 | 14.7 |
| tl_e | 6 / 4 / 28.2 | 60 | 48.04 | 47.84 | -0.4% | 0.8817 | 0.8769 | -0.5% | 20.5 | 20.6 |
| tl_e | 6 / 4 / 28.2 | 120 | 47.41 | 47.18 | -0.5% | 1.2231 | 1.1318 | -7.5% | 29.2 | 31.4 |
| tl_out | 10 / 6 / 46.5 | DC | 94.56 | 96.62 | +2.2% | 0.2393 | 0.2420 | +1.1% | 0.0 | 0.0 |
| tl_out | 10 / 6 / 46.5 | 30 | 86.14 | 86.84 | +0.8% | 0.7532 | 0.7479 | -0.7% | 21.6 | 21.9 |
| tl_out | 10 / 6 / 46.5 | 60 | 85.06 | 85.58 | +0.6% | 1.0431 | 1.0468 | +0.4% | 30.7 | 30.8 |
| tl_out | 10 / 6 / 46.5 | 120 | 84.30 | 84.80 | +0.6% | 1.4698 | 1.3404 | -8.8% | 43.2 | 47.7 |
| old tl_e | 6 / 4 / 26 | 60 | 43.07 | 42.92 | -0.4% | 0.8254 | 0.8178 | -0.9% | 19.7 | 19.8 |
| old tl_out | 10 / 6 / 44 | 60 | 79.11 | 79.63 | +0.7% | 0.9976 | 1.0002 | +0.3% | 29.9 | 30.0 |
| w6 d_min | 6 / 4 / 15.48 | 60 | 21.26 | 21.50 | +1.2% | 0.5545 | 0.5329 | -3.9% | 14.5 | 15.2 |
| w6 d_max | 6 / 4 / 56.5 | 60 | 120.29 | 120.30 | +0.0% | 1.6062 | 1.6300 | +1.5% | 28.2 | 27.8 |
| w10 d_min | 10 / 6 / 15.48 | 60 | 19.56 | 21.04 | +7.6% | 0.4698 | 0.4563 | -2.9% | 15.7 | 17.4 |
| w10 d_max | 10 / 6 / 52.5 | 60 | 99.68 | 100.27 | +0.6% | 1.1523 | 1.1584 | +0.5% | 32.6 | 32.6 |
| w2 d_min | 2 / 2.1 / 15.48 | 60 | 24.89 | 23.74 | -4.6% | 0.8280 | 0.8169 | -1.3% | 11.3 | 11.0 |
| w2 d_max | 2 / 2.1 / 60.5 | 60 | 154.40 | 151.54 | -1.9% | 2.9847 | 3.0835 | +3.3% | 19.5 | 18.5 |
| w30 d_max | 30 / 2.1 / 32.5 | 60 | 48.64 | 54.30 | +11.6% | 0.5483 | 0.6437 | +17.4% | 33.4 | 31.8 |

Largest deviation at the design sizes, 60 GHz: 0.6 %.

## 2. Range of validity

At 60 GHz the model lies within 5 % of the filament solve in L and R at both design widths (6 and
10 um) from d 26 um to the largest legal d, at w 6 um down to the smallest d (15.48 um), and at
w 2 um over the whole range of d. It misses at the corners of the legal range where the trace is
wide against the opening:

- w 10, d 15.48 um (w / (d + w) = 0.39): L 7.6 % high;
- w 30, d 32.5 um (w / (d + w) = 0.48): L 11.6 % and R 17.4 % high.

So the model is fitted for w / (d + w) up to about 0.3, and sizes beyond that need their own
filament solve. Away from 60 GHz the skin branches keep their 60 GHz design: R lies 2 % under the
solve at 30 GHz and 7.5 to 8.8 % under it at 120 GHz at the design sizes. At DC the model's L_dc
(uniform current on the centre line) is 2.2 % above the filament solve, whose mitred corners carry
more current on the inner edge even at DC.

Not included, in the model or the solve: the leads beyond the gap's end faces, the substrate and
its loss, temperature.

## 3. How the form was found

Three forms were tried on scratch copies before this one, against the same filament solves at nine
sizes: a centre line moved in with Wheeler's rule applied to the whole five-segment formula (one
coefficient; within 2.5 % at the design sizes, 6 to 11 % high at w 2 um), the same with the
equivalent radius of a perfectly conducting rectangle in the self terms, and a three-branch ladder
solved for R, its slope and L at 60 GHz. The last had negative branches at w 2 to 3 um and at
w 30 um, which the guard resistor would refuse. The form above keeps the two skin branches as
they were, adds a branch that is positive by construction, and needs two coefficients. None of
the scratch scripts is kept.
