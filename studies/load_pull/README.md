# pa_output: load-pull of the device set at 60 GHz

This study sweeps the load that the output network presents at the collectors of pa_output's
device set at f0 = 60 GHz (series form R + jX) and at 2f0. At each load it runs a drive sweep
of short transients with balanced thermal nodes and reports the figures of the specification's
large-signal rows. The recommended load is R = 20 ohm, X = +10 ohm at f0 with the 2f0 short
(section 6). No load meets every row. The output never flattens by the specification's
definition, so the Psat - P1dB row is unmet at every load that was run.

`make -C studies/load_pull` re-runs everything (not part of CI). `make -C studies/load_pull test`
runs the short tests of the measurements and of the tuner. Run folders go to build/lp.

## 1. Bench

The deck (`lp_point.sp` with `lp_stage.inc`) holds t_wilson_bias's schematic netlist
(build/netlist/t_wilson_bias.spice: the bias core, 12 reference and 24 output npn13G2 units with
Nx = 1, C_b), driven as pa_output drives it. The driver `lp.py` writes the corner, the tuner and
the drive into includes beside it.

| part | value in the deck |
|---|---|
| source | 50 ohm sine at 60 GHz, amplitude from the available power P_av |
| C_in | 2 cap_cmim units, w 12.8 um, l 12.8 um (design [cin]), RFIN to E_OUT |
| TL_E | `inductor2 w=6u s=4u d=28.2u nr_r=1` (design [tl_e], models/tm_stub.lib), E_OUT to GND |
| supplies | VCC and the collector feed both at vdd, ideal |
| IREF | ideal sink, 5 mA / 11 |
| CQ, CS | joined by a 0 V source |
| collectors | net VCCO of the cell, through a 0 V sense source to the tuner node c |

The stub is its L-R model alone, without the 11.2 fF of trace capacitance that the extraction
adds. C_in has no ESL and no wiring is modelled.

## 2. The ideal tuner

Ideal tuners are used in this study only. Three paths leave the collector node (`tuner.py`):

| path | elements | role |
|---|---|---|
| feed | vdd, then 20 ohm parallel to 0.5 nH, then parallel L-C tanks at f0, 2f0 and 3f0 (0.1, 0.05 and 0.03 nH) | a short at DC and low impedance at the envelope's frequencies, open at f0, 2f0 and 3f0 |
| f0 | series L, C and R_b to GND, resonant at f0 apart from the load's reactance (0.5 nH before the reactance) | presents R + jX at f0 |
| 2f0 | series 0.5 nH and C to GND, resonant at 2f0 apart from the chosen reactance | the 2f0 termination; removed for "open" |

R_b and the f0 path's reactance are solved so that the collectors see exactly R + jX at f0 with
the 2f0 path in parallel (for 20 + j10 ohm with the 2f0 short: 0.52784 nH, 14.072 fF,
R_b = 19.288 ohm). Because the feed is open at every harmonic, the fundamental power delivered
at the collectors all reaches R_b. In the runs the two agree within 0.02 dB at the 595 points
whose settle figure (section 3) is under 1 %, and within 0.05 dB at every point.

The tuner presents the following, computed by `tuner.impedance` and checked by an ac run of the
same netlist with 1 A into node c (`lp.py tunercheck`, file `checks.out`, 2026-12-21):

| load | f0 | 2f0 | 3f0 |
|---|---|---|---|
| 20 + j10, 2f0 short (intended 0) | 20.000 + j10.000 | 0.000 | 2.644 + j197.875 |
| 25 + j5, 2f0 open (path removed) | 25.000 + j5.000 | 25.000 + j292.745 | 25.001 + j517.662 |
| 25 + j5, 2f0 -j20 intended | 25.000 + j5.000 | 0.129 - j21.445 | 3.290 + j190.749 |
| 25 + j5, 2f0 +j20 intended | 25.000 + j5.000 | 0.098 + j18.737 | 3.877 + j207.333 |

The 2f0 path is not compensated for the f0 path beside it, which is why a reactive 2f0 lands
1.3 to 1.4 ohm from the intended value. At 3f0 a load with a 2f0 path sees about 200 ohm,
mostly inductive, and with the path removed about R + j520 ohm.

A third reading comes from each transient: V(c) over the current into the tuner at each
harmonic. At f0 it reads the intended value plus 0.18 to 0.53 ohm in X and -0.1 to +0.2 ohm in
R over all 2f0-short points, the detuning of the ideal resonators by the transient's
trapezoidal rule at 64 points per period. At 2f0 it reads -0.2 to 0.8 + j1.4 to j2.6 ohm at
22 dBm and above, where the collectors' 2f0 current is large. Below 22 dBm its real part
scatters from -9 to +7 ohm, which no passive load can be. The extreme values come where V(c) at
2f0 is only 5 to 20 mV, so these figures are the quotient of two small phasors and not the
tuner's impedance.

## 3. Drive sweep, window and thermal balance

Each load takes the available powers -6, -3, 0, 4, 8, 11, 13, 14 to 20 in 1 dB steps, and
22 dBm. While the output has not flattened (section 4), 24 and then 26 dBm are added. Every
point is a transient of 50 periods with a 0.26 ps step limit (64 points per period),
linearized to exactly 64 points per period, on one thread.

The figures are read over the last 16 periods. In the first trial run (20 + j10 ohm, 5 dBm,
thermal nodes started at 0 K) the delivered power settled within 0.1 % of its final value from
period 20 on, so the window begins 14 periods after that. Its two halves of 8 periods give a
settle figure, which reaches 3.0 % at heavily compressed points, where VB still drifts (see
below).

The thermal balance follows the rules of the pa_output design description, section "Thermal
balance in the benches". Every npn13G2 thermal node starts at `.ic`. The first estimate is the
previous point's balanced values, with the quiescent run's for the first point. A point is
balanced when every instance's node, averaged over the window, lies within 0.5 K of
rth x its mean dissipation. The dissipation is the VBIC instance's power `@q.<unit>.qnpn13g2[p]`
and rth is 11.35 kK/W. Otherwise the next run starts at rth x the measured dissipation, with at
most 4 runs per point. A point that does not balance ends its load's sweep. The figures then come
from the points before it, and the cut is recorded (`cut_at_dbm`).

The power reading was checked against the operating point (`lp.py opcheck`, `checks.out`). At
the quiescent point the op's thermal node equals rth x [p] within 0.008 K at all three corners.
The transient's balanced quiescent node lies 0.19 to 0.33 K below the op's, within the 0.5 K
rule, and its collector current is 0.3 to 0.9 % lower.

Over all 695 points, 82 balanced in one run, 495 in two, 67 in three and 51 in four. 38 points
did not balance after four runs, all at 24 or 26 dBm, with up to 1.04 K of imbalance. They cut
those sweeps at 24 dBm (2 loads, fast) or at 26 dBm (36 loads). The worst imbalance of every
accepted point is in `lp_points.csv`.

VB's change over the window (mean of the window's last period minus its first) is recorded per
point. The rule's 0.1 mV is met at 208 of the 657 balanced points: at every point up to 0 dBm
available and at 40 of 41 loads at 4 dBm. It is missed at 26 of 41 loads at 8 dBm and at 33 to
40 of 41 from 11 dBm up. Within 1 dB of the P1dB drive it is 0.01 to 2.9 mV, and at the sweep's
end up to 39 mV. The bias loop has not settled within 50 periods at these drives, and the
figures carry that error.

## 4. Figures

The figures follow the definitions of architecture section 2, from an FFT over the window's
whole periods (`measure.py`).

- P_load is the fundamental power into R_b, and P_in is 1/2 Re(V I*) at RFIN. G_P = P_load / P_in.
- G_P is the large-signal gain at -6 dBm available. It agrees with the -3 dBm point within
  0.022 to 0.057 dB at every load, inside the 0.1 dB rule. It is not the S-parameter row
  power_gain_60ghz, whose load is 50 ohm through the output network.
- P1dB is interpolated linearly in compression between the two points around 1 dB below G_P.
- Psat is the largest fundamental output of the balanced sweep. The output counts as flattened
  only if its last two points lie within 0.1 dB of Psat and the last slope is under 0.05 dB/dB.
  Where it has not flattened, `psat_minus_p1db_db` is a lower bound, and the row counts as
  missed.
- The supply-current ratio is mean I(VCC) + I(VCCO) at P1dB over the quiescent value of the same
  deck with the source at zero, balanced. The quiescent values are 16.42 mA (typ), 15.94 mA
  (slow) and 16.76 mA (fast).
- The per-emitter current is the output group's mean collector current at P1dB over 24.
- Peak VCB is taken over output and reference units. Peak reverse VEB is v(E_OUT) - v(VB). Both
  are taken up to the Psat point, and also up to the P1dB point (`*_p1db_*` columns).
- Tj is the ambient plus the output group's balanced node.

`lp_figures.csv` holds one row per (corner, temperature, vdd, R, X, Z2) with the rows each load
misses. `lp_points.csv` holds every drive point: its runs, imbalance, VB change, settle figure,
the impedances read from the run, and the output group's mean base current. Both files are
generated by `lp.py table`. The plot `load_pull.png` is generated by `plot.py` from
`lp_figures.csv`. It shows, per corner with the 2f0 short, contours over R and X of P1dB, G_P,
the ratio, Psat - P1dB, the per-emitter current and peak VCB, with each row's limit in red.

## 5. What was run

All runs were on 2026-12-21 (UTC), on the machine shared with other engineers' jobs, with at
most 4 ngspice jobs of this study at once. The sweep code of every run is that of commit
d8ef8bd. The typ coarse grid was started at 14:45 from the working tree just before that commit,
whose sweep code was the same. The fast grid and slow at X = 10 ohm ran with the error filter
that commit 851d4bf holds (changed in the working tree at 15:53, before those grids started). It
no longer treats a failed gmin stepping as an error when source stepping then converges. The
netlist came from `make all` at 2d0598a.

| grid (`lp.py grid ...`) | loads | wall time (UTC) |
|---|---|---|
| typ `10,15,20,25,30,40:0,10,20:short` -j 4 | 18 | 14:45 to 15:27 |
| typ `20,25,30:-5,5:short` `25:-10:short` -j 2 | 7 | 15:19 to 15:47 |
| slow `25:0:short` `20,30:-5,5:short` -j 2 | 5 | 15:26 to 15:47 |
| typ `25:5:open,-20,+20` -j 2 | 3 | 15:40 to 15:54 |
| fast `25:5:short` `20,30:0,10:short` -j 2 | 5 | 15:53 to 16:22 |
| slow `20:10:short` -j 1, `25,30:10:short` -j 1 | 3 | 15:53 to 16:11 |

The grids took 97 minutes of wall time in all, against the 90 planned. The fast corner's runs
were the slower ones. Three trial loads with an earlier drive list (14:32 to 14:41) are not in
the tables. Neither is a first fast start that the old error filter stopped (15:47 to 15:53), nor
a first slow start at X = 10 ohm that was stopped after a minute to stay within four jobs.

The time per transient run and per load is listed below. These figures sum the runs'
wall-clock times from `lp.py`.

| corner | loads | one run: min / median / max | one load: min / median / max |
|---|---|---|---|
| typ | 28 | 7.2 / 11.8 / 21.7 s | 383 / 431 / 491 s |
| slow | 8 | 6.7 / 10.4 / 19.9 s | 361 / 402 / 430 s |
| fast | 5 | 10.4 / 15.7 / 52.9 s | 513 / 566 / 665 s |

In all, the loads' 1477 transient runs took 18 107 s. At fast, the last run of three of the
five loads (and the quiescent run) found its operating point only by source stepping, after gmin
stepping failed. At typ and slow, gmin stepping sufficed in the logs that were read.

## 6. Results and the recommended load

The table below lists the loads around the recommendation at each corner, with the 2f0 short
unless noted. Psat - P1dB is a lower bound throughout, because no sweep flattened: the last slope
is 0.08 to 0.42 dB/dB. VCB and VEB are given up to the largest output of the sweep, at 24 dBm
available (22 dBm at fast, R = 30 ohm, and 26 dBm for the open and reactive 2f0), and at P1dB. Powers are in dBm, currents in mA and
voltages in V.

| corner | R, X (ohm) | G_P (dB) | P1dB | Psat - P1dB (dB) | ratio | Ic / emitter | VCB | VEB rev. | VCB at P1dB | Tj at P1dB (degC) | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 20, +10 | 6.20 | 18.0 | >= 1.73 | 4.39 | 2.72 | 3.83 | 0.89 | 2.93 | 66 | Psat - P1dB, VCB |
| slow | 20, +10 | 4.59 | 17.1 | >= 1.54 | 4.18 | 2.50 | 3.32 | 1.04 | 2.59 | 162 | Psat - P1dB, VEB |
| fast | 20, +10 | 7.52 | 18.8 | >= 1.64 | 4.66 | 2.96 | 4.33 | 0.80 | 3.24 | 4 | Psat - P1dB, VCB |
| typ | 20, +5 | 5.36 | 18.4 | >= 1.44 | 5.12 | 3.21 | 3.53 | 0.81 | 2.78 | 77 | Psat - P1dB |
| slow | 20, +5 | 3.73 | 17.4 | >= 1.27 | 4.87 | 2.96 | 3.06 | 0.99 | 2.45 | 172 | G_P, Psat - P1dB |
| typ | 25, +10 | 6.38 | 17.5 | >= 1.81 | 4.07 | 2.49 | 3.81 | 0.93 | 2.86 | 63 | Psat - P1dB, VCB |
| slow | 25, +10 | 4.65 | 16.5 | >= 1.64 | 3.91 | 2.33 | 3.30 | 1.08 | 2.51 | 159 | Psat - P1dB, VEB |
| typ | 25, +5 | 5.67 | 17.8 | >= 1.58 | 4.61 | 2.87 | 3.59 | 0.87 | 2.77 | 72 | Psat - P1dB |
| fast | 25, +5 | 7.11 | 18.7 | >= 1.44 | 4.88 | 3.11 | 4.03 | 0.77 | 3.08 | 9 | Psat - P1dB, VCB |
| typ | 25, 0 | 4.96 | 17.8 | >= 1.42 | 5.07 | 3.18 | 3.38 | 0.82 | 2.77 | 80 | Psat - P1dB |
| slow | 25, 0 | 3.23 | 16.8 | >= 1.30 | 4.84 | 2.94 | 2.94 | 1.02 | 2.45 | 174 | G_P, Psat - P1dB, VEB |
| fast | 20, 0 | 5.95 | 19.3 | >= 1.04 | 6.10 | 3.96 | 3.68 | 0.59 | 2.97 | 29 | Psat - P1dB, Ic / emitter |
| fast | 30, 0 | 6.71 | 18.1 | >= 1.05 | 4.87 | 3.11 | 3.61 | 0.28 | 3.19 | 13 | Psat - P1dB |
| typ | 25, +5, 2f0 open | 5.66 | 18.4 | >= 2.79 | 4.94 | 3.09 | 6.00 | 1.60 | 3.18 | 74 | Psat - P1dB, VCB, VEB |
| typ | 25, +5, 2f0 -j20 | 5.67 | 18.1 | >= 2.44 | 4.80 | 2.99 | 4.98 | 1.49 | 3.07 | 73 | Psat - P1dB, VCB, VEB |
| typ | 25, +5, 2f0 +j20 | 5.67 | 19.3 | >= 2.55 | 5.39 | 3.40 | 6.50 | 1.84 | 4.30 | 75 | Psat - P1dB, VCB, VEB |

The recommended load is 20 + j10 ohm at f0 in series form at the collectors, with the 2f0 short.
It is the provisional [load] of design/pa_output.toml, so that table needs no change from this
study. The reasons are as follows.

- The gain row binds at slow (125 degC, 1.8 V). G_P there rises with X, from 3.73 dB at
  20 + j5 to 4.59 dB at 20 + j10. X must be at least about 7 ohm at R = 20 ohm and about 5 ohm at
  R = 30 ohm, by linear interpolation between the grid points.
- Among the X = 10 ohm loads run at slow (R 20, 25 and 30 ohm), 20 ohm gives the smallest lower
  bound of Psat - P1dB (typ 1.73 dB, slow 1.54 dB) and the highest P1dB. It also keeps the ratio
  at 4.1 or more and the per-emitter current at 3.0 mA or less at all three corners. 15 + j10 ohm
  has a lower bound 0.1 dB smaller at typ, but it was not run at slow or fast. There its gain
  (typ 5.73 dB, 0.5 dB under 20 + j10) and its per-emitter current (typ 3.06 mA) have less
  margin.
- The 2f0 short is needed. An open 2f0 or ±j20 ohm raises peak VCB to 5.0 to 6.5 V, reverse VEB
  to 1.5 to 1.8 V and Psat - P1dB by 0.9 to 1.2 dB, as DR-3 expected.

The rows bind as follows.

| row | where it binds |
|---|---|
| Psat - P1dB <= 1.5 dB | Every load: the output never flattens up to 24 or 26 dBm available. The smallest lower bounds come with low gain or an early cut: 0.45 dB at typ 10 + j0 (G_P 2.5 dB), about 1.0 dB at typ 15 + j0 (3.8 dB), slow 20 - j5 (2.1 dB), fast 20 + j0 and fast 30 + j0 (cut at 24 dBm). |
| G_P >= 4 dB | At slow, for X under about 5 to 7 ohm. At typ, at 10 and 15 ohm with X = 0, at 20 - j5 and at 25 - j10 ohm. |
| peak VCB <= 3.8 V up to Psat | At fast for X >= 5 ohm (3.97 to 4.33 V), and at typ for X >= 10 ohm (3.80 to 4.05 V at X = 10, 4.02 to 4.81 V at X = 20). These peaks come at the sweep's end, 4 to 10 dB of drive past the P1dB drive (6.4 to 6.6 dB at 20 + j10). Up to P1dB, VCB is 3.35 V or less at every 2f0-short load. |
| reverse VEB <= 1.0 V up to Psat | At slow for X >= 10 ohm or R >= 25 ohm (1.02 to 1.12 V), and at typ for X = 20 ohm (1.05 to 1.08 V), again at the sweep's end. Up to P1dB it is 0.59 V or less. |
| Ic per emitter <= 3.5 mA at P1dB | At low R or negative X: typ 10 + j0 5.33, 15 + j0 4.25, 20 + j0 3.62, 20 - j5 3.87, 25 - j10 3.55, 10 + j10 3.60, slow 20 - j5 3.54, fast 20 + j0 3.96 mA. |
| ratio >= 3 | At X = 20 ohm with R 10 to 20 ohm (2.99 at typ). From 25 to 40 ohm it passes by 0.06 or less. |

Because no sweep flattens, its Psat point is its last balanced point, so the SOA figures "up to
Psat" depend on where the drive list stops. With the recommended load the voltage rows are met
up to P1dB at every corner. They are missed only at 22 dBm available and above, 4.4 to 6.6 dB of
drive past the P1dB drive (fast VCB 4.00 V at 22 dBm, typ VCB 3.83 V and slow VEB 1.04 V at
24 dBm).

## 7. Not run, and the weaknesses found

- The Psat - P1dB row is unmet at every load that was run. Whether any passive load flattens the
  output under 26 dBm available is open. Drive above 26 dBm was not run, because those points no
  longer balance thermally (Tj up to 246 degC at slow).
- The sf and fs corners, and the other (temperature, vdd) points of the rows, were not run. The
  corner grids are coarse (5 to 8 loads). The fast corner was not run at R = 25 ohm, X = 10 ohm.
- The reactive and open 2f0 terminations were run at 25 + j5 ohm only, not at the recommended
  load.
- The netlist is the schematic of t_wilson_bias, not the extraction. There is no wiring R or L,
  no stub trace capacitance and no mismatch. The tuner's feed is not the real network's feed.
- The VB rule (0.1 mV over the window) is missed at most points from 8 dBm available upward
  (section 3). The bias loop's slow response is in every figure at higher drive.
- The lv MOS SOA row (soa_lv_mos) and the bias core's sink capacity against the output group's
  base current were not evaluated. The base current is recorded per point in `lp_points.csv`.
- The impedance read from the transient at 2f0 is meaningless below about 22 dBm (section 2).
  The ideal resonators are detuned by the trapezoidal rule by about 0.5 ohm at f0 and j2 ohm at
  2f0.
- The stretch rows are recorded but were not judged. PAE at P1dB is in `lp_figures.csv`.
