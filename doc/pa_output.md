# pa_output: 60 GHz common-base output stage

pa_output is the output stage of the current-clamping PA (plan of record: *SG13G2 mm-wave PA
primitives and 60 GHz output stage: architecture*, sections 2, 3 and 9; the reference's stage Q4).
24 npn13G2 units in common base drive a 20 + j10 ohm load at the collectors, which the output
network presents from the 50 ohm RFOUT port. RF enters the emitters through C_in; TL_E, a TopMetal2 stub,
returns the emitters to ground. The bases sit at VB, which the bias core wilson_bias holds and C_b
grounds at RF through a 1 ohm damping resistor. When the input current swing exceeds IQ the
emitter junctions cut off for part of the cycle, TL_E carries the input current, and the mean
collector current rises with the drive (current clamping), so the supply current follows the
signal. The stage exists as a schematic netlist; its layout, its sign-off configuration and
its benches are not built yet, and every row of its specification stands in `signoff/pending`.

## 1. Circuit

The schematic netlist is generated from design/pa_output.toml by `sg13pa.netlist.pa_output`
(template `src/sg13pa/netlist/templates/pa_output.spice.j2`, written to
build/netlist/pa_output.spice by `make`). Every element is a kit device (npn13G2, cap_cmim, rppd,
sg13_lv_nmos and sg13_lv_pmos) or the stub model inductor2, and the generator refuses any other
element line.

```
VCC ── XBIAS (wilson_bias) ── sinks IREF, drives VB ──┬── XCB (C_b) ── XRD (1 ohm) ── GND
                                                       │
VCCO ── XCDEC to GND                                   │ bases
  └── XTLO (feed stub) ── C ── XCS (C_s) ── RFOUT ── XTLS (shunt stub) ── GND
                          ├── XTL2 (trap stub) ── T2F ── XC2 ── GND
                          │ collectors
              XARR: Q_out_a, Q_out_b (12 + 12 units), reference group (12 units, collectors on C_REF)
                          │ emitters E
RFIN ── XCIN (C_in) ──── E ── XTLE (TL_E) ── GND
```

The array XARR is npn_array with three groups in one common-centroid grid: the reference group
(A, 12 units, emitters to GND, collectors on C_REF, which the bias core senses), and the two output
groups Q_out_a (B) and Q_out_b (C), 12 units each on the same nets C, VB and E. The two output
groups are separate so that the emitter fault of the specification can delete one by turning its
letter into dummies in the design's pattern. Each group's centroid lies at the grid's centre
(column 3.5, row 2.5).

## 2. Ports

The ports of the block are listed in the table below.

| port | direction | function |
|---|---|---|
| RFIN | input | RF input into the emitters through C_in, 50 ohm source |
| RFOUT | output | RF output, 50 ohm load; DC-grounded by the shunt stub |
| VCC | supply | the bias core's supply, 1.8 to 2.2 V |
| VCCO | supply | the collectors' feed through the feed stub, 1.8 to 2.2 V (a port of its own, so that IQ is its current) |
| IREF | input | reference current sunk from the block by the tile, I_ref / 11 = 0.4545 mA at every corner; must flow whenever VCC is on, because without it the bias core's PMOS devices stand across more than 1.32 V |
| VB | bias node | the output bases; monitor, decoupling and impedance bench |
| GND | ground | ground and substrate |

## 3. Sizes and networks

Every size is written once, in design/pa_output.toml, and read by the netlist, the layouts of the
primitives' test cells and the hand analysis. The elements of the stage are listed in the table
below; a stub's inductance is the value at 60 GHz with half its trace capacitance at each end, as
the circuit sees it, and each figure of the last column is the row of its test cell in the run
`signoff run signoff/prims.toml -j 2 --only drc,lvs,pex,spec,rebuilt` at commit e1aee1d
(2026-12-21 16:41 UTC), or for t_tm_stub, t_tm_stub_out, t_cmim_array and t_cmim_array_cin the whole `.ci/run`
at 39649f5 (2026-12-21).

| element | primitive, table | size | value (hand, typ) | test cell and row figure |
|---|---|---|---|---|
| output and reference units | npn_array, [mirror] [unit] | npn13G2 Nx 1, le 0.9 um; 24 output and 12 reference units | IQ 10 mA, 0.417 mA per emitter | t_npn_array_split |
| C_in (XCIN) | cmim_array, [cin] | 2 units of 12.8 x 12.8 um | 0.496 pF, -j5.3 ohm at 60 GHz | t_cmim_array_cin, 0.453 to 0.552 pF |
| TL_E (XTLE) | tm_stub, [tl_e] | w 6, s 4, d 28.2 um | 50.0 pH | t_tm_stub, 50.02 pH, Q 19.67 |
| C_b (XCB) | cmim_array, [cb] | 4 units of 18 x 18 um | 1.956 pF | t_cmim_array, 1.779 to 2.169 pF |
| damping resistor (XRD) | rppd, [cb.damp] | 10 units of 20 x 0.5 um in parallel | 1.0 ohm | t_rppd, 0.914 to 1.080 ohm |
| feed stub (XTLO) | tm_stub, [tl_out] | w 10, s 6, d 46.5 um | 98.4 pH | t_tm_stub_out, 99.99 pH, Q 26.37 |
| VCCO decoupling (XCDEC) | cmim_array, [cdec] | 4 units of 18 x 18 um | 1.956 pF | shares t_cmim_array |
| C_s (XCS) | cmim_array, [cout] | 1 unit of 11.635 x 11.635 um | 0.2049 pF | t_cmim_array_cout, 0.1877 to 0.2284 pF |
| shunt stub (XTLS) | tm_stub, [tl_sh] | w 10, s 6, d 49.54 um | 109.3 pH | t_tm_stub_sh, 111.21 pH, Q 26.54 |
| trap stub (XTL2) | tm_stub, [tl_2f] | w 6, s 4, d 21.79 um | 34.7 pH | t_tm_stub_2f, 34.78 pH, Q 17.67 |
| trap capacitor (XC2) | cmim_array, [c2f] | 1 unit of 5.615 x 5.615 um | 48.2 fF | t_cmim_array_c2f, 44.8 to 54.3 fF |

The output network steps 50 ohm down to the load: the shunt stub at RFOUT and the series C_s form a
high-pass L-section whose shunt element sits on the 50 ohm side. The feed stub brings VCCO to the
collectors and, with the trap's capacitance at f0, sets the reactance at the collectors. The trap
stub and capacitor are series resonant at 126 GHz, so the collectors see a low impedance at 2f0
(design review DR-3). `sg13pa.hand.pa_output_network` proposes these sizes from [load] and
evaluates the impedance the collectors see, from the stub model and the kit's capacitor model with
50 ohm at RFOUT; an ngspice ac run of the same network agrees within 1e-5 (tests/test_pa_output_network.py).
The impedances it gives are listed below (`python -m sg13pa.hand.pa_output_network` at commit 9d7c973).

| cap corner | Z at f0, ohm | Z at 2f0, ohm | Z at 3f0, ohm | power into 50 ohm over power into the network |
|---|---|---|---|---|
| typ | 20.00 + j10.00 | 0.93 + j0.03 | 12.13 + j20.07 | 0.915 |
| bcs | 18.82 + j9.65 | 1.09 - j2.38 | 10.48 + j18.92 | 0.920 |
| wcs | 21.50 + j9.94 | 0.99 + j1.98 | 13.57 + j20.92 | 0.910 |

The synthesis holds Z(f0) within 2.24 ohm of the load and |Z(2f0)| under 5.27 ohm, the bound that
keeps the 2f0 collector swing under a tenth of the fundamental's for half-sine current pulses. Each
new test cell's row window is the span over which its element alone keeps both, at every cap
corner. The stub traces' capacitance is not in the schematic (the own extraction writes it), so
the schematic's collectors see the network without it; the hand G_P of section 6 is evaluated on
the network as the synthesis sees it.

The TL_E trace also carries the output emitters' DC current, and its 0.24 ohm of DC resistance
lies in the output path only (R2-2): IQ falls from the bias core's 10.4 mA in t_wilson_bias to
9.7 mA at typ, 27 degC, 2.0 V. The hand IQ model of `sg13pa.hand.pa_output` (`iq_a`) includes that
drop and is held to the netlist's operating point within 5 % (tests/test_pa_output_netlist.py).

## 4. Load

The output network presents 20 + j10 ohm (series form) at the collectors at 60 GHz and a short at
2f0. The load was chosen by the load-pull study (studies/load_pull, `make -C studies/load_pull`,
run 2026-12-21 14:45 to 16:22 UTC at commits d8ef8bd and 851d4bf), which sweeps R and X at f0 and
the 2f0 termination with ideal tuners at the collectors of t_wilson_bias's device set (the bias
core, the 36 units, C_b), driven through the real C_in and TL_E, one drive sweep of balanced
transients per load. The contours below are drawn per corner with the 2f0 short: typ at 27 degC
and 2.0 V (top row), slow at 125 degC and 1.8 V (middle), fast at -40 degC and 2.2 V (bottom),
with each row's limit in red.

![Load-pull contours at 60 GHz: P1dB, G_P, supply-current ratio, Psat - P1dB, current per emitter and peak VCB over R and X, per corner (generated by studies/load_pull/plot.py)](../studies/load_pull/load_pull.png)

The figures at the chosen load are listed in the table below (the study's lp_figures.csv; G_P
here is at the collectors with the ideal tuner, the network's 0.4 dB of loss not included).

| corner | G_P | P1dB | Psat - P1dB | ratio | mA per emitter at P1dB | peak VCB | peak reverse VEB | Tj at P1dB |
|---|---|---|---|---|---|---|---|---|
| typ, 27 degC, 2.0 V | 6.20 dB | 18.0 dBm | 1.73 dB or more | 4.39 | 2.72 | 3.83 V | 0.89 V | 66 degC |
| slow, 125 degC, 1.8 V | 4.59 dB | 17.1 dBm | 1.54 dB or more | 4.18 | 2.50 | 3.32 V | 1.04 V | 162 degC |
| fast, -40 degC, 2.2 V | 7.52 dB | 18.8 dBm | 1.64 dB or more | 4.66 | 2.96 | 4.33 V | 0.80 V | 4 degC |

No load of the study meets every row, so the load is chosen by what binds:
- G_P binds at the slow corner, where it rises with X: 3.23 dB at 25 + j0, 4.59 dB at 20 + j10.
  X must be about 7 ohm or more at R = 20 ohm, 5 ohm or more at R = 30 ohm. A load of 25 + j0,
  which compresses more sharply at typ (Psat - P1dB 1.42 dB or more), was taken first and
  dropped because the stage's first look through its network read 3.13 dB at slow
  (studies/pa_output_first_look at commit 4d7da61, 2026-12-21).
- Among the X = 10 ohm loads, R = 20 ohm gives the smallest Psat - P1dB and the highest P1dB,
  with the ratio at 4.2 or more and the current per emitter at 3.0 mA or less at every corner run.
- The 2f0 short is needed: an open or +-j20 ohm at 2f0 raised the peak VCB to 5.0 to 6.5 V, the
  reverse VEB to 1.5 to 1.8 V and Psat - P1dB by about 1 dB (at 25 + j5, typ).

Psat - P1dB is unmet at every load: no sweep flattens by the specification's definition up to
24 to 26 dBm of available power (the last slope is 0.08 to 0.42 dB/dB), so each figure is a lower
bound, and the clamped current keeps rising with the drive. For the same reason "up to Psat" means
the last point run: at the chosen load VCB stays at 3.24 V or less and the reverse VEB at 0.06 V
or less up to P1dB, and the limits are passed only 4.4 to 6.6 dB of drive beyond it. VB drifts by
up to 39 mV over a point's window at high drive, where the bias loop has not settled in 50 periods
(the load-pull study, section 3). The study did not run the sf and fs corners, the other temperature and
supply points of the rows, mismatch, or the extracted netlist.

## 5. Hand analysis against simulation

`sg13pa.hand.pa_output` sizes the stage from the kit's VBIC card (`sg13pa.hand.vbic`,
`sg13pa.hand.pa_output_device`), the cap and stub models and design/pa_output.toml. P1dB is taken
where the collectors' fundamental swing meets the knee: I_dc(P1dB) = (VCCO - V_knee) / |Z|, with
|Z| the load in parallel with the units' output capacitance and the fundamental of the clamped
current taken equal to its mean. The knee is the VCE at which the collector current, at a held
emitter current of twice I_dc per unit, has fallen 10 % below its value at VCB = 0. The class-A
estimate there, 1/2 I_dc(P1dB) (VCCO - V_knee), is the figure that the after-sign-off cross-check
holds P1dB to within 2 dB (design review DR-9). The hand figures at the three supplies are listed
below (`python -m sg13pa.hand.pa_output` at commit 9d7c973, typical cards, 27 degC unless named).

| figure | 1.8 V | 2.0 V | 2.2 V |
|---|---|---|---|
| IQ with TL_E's DC drop | 9.71 mA | 9.73 mA | 9.77 mA |
| knee VCE at 2 I_dc per unit | 0.383 V | 0.425 V | 0.466 V |
| swing VCCO - V_knee | 1.417 V | 1.575 V | 1.734 V |
| I_dc(P1dB) | 57.0 mA | 63.4 mA | 69.7 mA |
| P1dB, class A | 16.06 dBm | 16.98 dBm | 17.81 dBm |
| G_P at the collectors' load, small signal | 6.25 dB | 6.26 dB | 6.28 dB |
| supply-current ratio at P1dB (least over temperature) | 3.80 (3.65) | 4.17 (3.99) | 4.55 (4.32) |
| current per emitter at P1dB, -40 degC | 2.38 mA | 2.65 mA | 2.91 mA |
| fewest emitters for that current under ICMAX 3.5 mA | 17 | 19 | 20 |
| Tj at P1dB, 125 degC ambient | 154.5 degC | 161.3 degC | 168.9 degC |
| peak VCB with the 2f0 ripple (worst temperature, 125 degC) | 2.56 V | 2.93 V | 3.30 V |

The ratio row needs I_dc(P1dB) of 43.6 mA or more; the load line's current is 1.3 to 1.6 times
that, so the ratio row is met at P1dB by the hand with margin. 24 output emitters carry the
current at P1dB with 1.20 (2.2 V) to 1.47 (1.8 V) of margin under ICMAX (design review DR-12).

Each hand figure is compared with one simulation in tests/test_hand_pa_output.py and
tests/test_pa_output_netlist.py, which print both. The figures below are those of a run of both
files at commit 9d7c973 (2026-12-21), all at typ, 27 degC; the transients drive t_wilson_bias's
device set with the real C_in and TL_E into an ideal tuner at [load] with a 2f0 short, the thermal
nodes started at the hand's rise. Each tolerance is stated in its test and catches a factor of 2
or a swapped sign.

| hand figure | simulation | hand | simulated | tolerance |
|---|---|---|---|---|
| knee VCE (VCB), one unit at 5.28 mA | DC sweep in common base | 0.424 V (-0.792 V) | 0.427 V (-0.735 V) | 0.05 V (0.08 V) |
| G_P at [load], C_b undamped, 2.0 V | ac run | 6.19 dB | 6.21 dB | 0.5 dB |
| I_dc(P1dB), 2.0 V (2.2 V) | one transient at the hand's P_av for P1dB | 63.4 mA (69.7 mA) | 61.6 mA (68.2 mA) | 0.8 to 1.25 of the hand |
| P1dB class A, 2.0 V (2.2 V) | same | 16.98 dBm (17.81 dBm) | 17.74 dBm (18.57 dBm) | 2 dB |
| swing VCCO - V_knee, 2.0 V (2.2 V) | same | 1.575 V (1.734 V) | 1.724 V (1.897 V) | 0.3 V |
| G_P 1 dB compressed at that drive, 2.0 V (2.2 V) | same | 5.26 dB (5.27 dB) | 5.62 dB (5.71 dB) | 1 dB |
| peak VCB, 2.0 V (2.2 V) | same | 2.741 V (3.101 V) | 2.677 V (3.025 V) | 0.3 V |
| class-A power into [load] at the ratio row's current (43.6 mA input peak) | one transient | 13.72 dBm | 12.69 dBm | 1.5 dB |
| reverse VEB at that drive | same | -0.468 V (bound 0.565 V) | -0.464 V | 0.08 V |
| IQ with TL_E's drop, 2.0 V | operating point of the block's netlist | 9.73 mA | 9.71 mA | 5 % |

The simulated collectors swing 0.15 V past VCCO - V_knee, and the simulated stage is still less
than 1 dB compressed at the hand's P1dB drive (G_P 0.4 dB above the hand's compressed figure), so
the hand P1dB is low by about 0.8 dB. The hand's mean current and peak VCB at that drive bound
the simulated ones from above, as tests hold. The clamping argument at the ratio row's drive is
weaker: an input current peak of 43.6 mA gives a mean of 35.0 mA, 0.80 of it. The reverse VEB at
P1dB has no hand figure; the printed bound is the one at the ratio row's drive.

## 6. First look on the schematic

The schematic netlist was run at three corner points of the specification (studies/pa_output_first_look,
`make -C studies/pa_output_first_look` and `make -C studies/pa_output_first_look ls`, at commit
9d7c973, the fast sweep again with the driver's end-of-sweep rule of the next commit, 2026-12-21
16:53 to 17:23 UTC). This is a
study and judges no row; the hand figures beside the simulated ones are those of section 5 at the
point's HBT and cap corner. The dc and sp figures are listed below (figures.md of the study).

| point | IQ sim (hand) | G_P at 60 GHz, sim (hand) | least K, at | least mu, at | I(VCC) | IREF headroom |
|---|---|---|---|---|---|---|
| typ, 27 degC, 2.0 V | 9.71 mA (9.73) | 5.44 dB (5.88) | 1.841, 62.5 GHz | 1.011, 1 GHz | 6.75 mA | 1.023 V |
| slow, 125 degC, 1.8 V | 9.45 mA (9.85) | 4.09 dB (4.29) | 2.217, 55.5 GHz | 1.011, 1 GHz | 6.51 mA | 0.783 V |
| fast, -40 degC, 2.2 V | 9.89 mA (9.58) | 6.46 dB (7.07) | 1.577, 69.5 GHz | 1.011, 1 GHz | 6.96 mA | 1.285 V |

IQ lies inside the 8.5 to 11.5 mA window and G_P over 4 dB at the three points, with 0.09 dB to
spare at slow. K and mu stay over 1 from 1 to 200 GHz. With the array's extracted wiring
capacitance (t_npn_array_split in place of the schematic array), K and mu fall under 1 at every
corner point. The collector straps' coupling to the emitter buses is the cause. The least mu sits
at 1 GHz at every point, where C_in and C_s leave both ports nearly open and the two-port nearly
lossless. The hand G_P is 0.2 to 0.6 dB above the simulated because the schematic carries no
stub trace capacitance (the own extraction writes it, and the network is sized with it): the
transient reads 14.3 + j10.4 ohm at the collectors at typ (15.1 + j11.1 at slow) where the
network as sized presents 20 + j10 ohm.

The large-signal sweep drives RFIN from 50 ohm into 50 ohm at RFOUT, with VCC = VCCO = vdd and the
thermal nodes balanced at every point. Its figures are listed below (ls_figures.csv of the study);
the hand figures in parentheses are those of section 5 at typical cards.

| figure | typ, 27 degC, 2.0 V | slow, 125 degC, 1.8 V | fast, -40 degC, 2.2 V |
|---|---|---|---|
| G_P at the lowest drive (hand, small signal at the collectors) | 5.37 dB (6.26) | 4.04 dB (6.25 at typical cards) | 6.38 dB (6.28 at typical cards) |
| P1dB, output (hand, class A) | 18.34 dBm (16.98) | 17.08 dBm (16.06) | 19.32 dBm (17.81) |
| available power at P1dB | 18.88 dBm | 18.27 dBm | 19.60 dBm |
| Psat, flattened by the definition | 20.51 dBm, yes | 18.76 dBm, yes | 21.74 dBm or more, no |
| Psat - P1dB (limit 1.5 dB) | 2.17 dB | 1.69 dB | 2.42 dB or more |
| supply-current ratio at P1dB (hand) | 5.05 (4.17) | 4.43 (3.80) | 5.74 (4.55) |
| mean current per output emitter at P1dB (hand) | 3.17 mA (2.65) | 2.68 mA (2.36) | 3.72 mA (2.91) |
| peak VCB up to Psat, at P1dB (hand at P1dB) | 3.89 V, 2.86 V (2.93) | 3.30 V, 2.65 V (2.56) | 4.50 V, 3.21 V (3.30) |
| peak reverse VEB up to Psat, at P1dB | 2.15 V, 0.05 V | 1.02 V, 0.19 V | 2.00 V, 0.05 V |
| Tj at P1dB, highest up to Psat | 72 degC, 242 degC | 162 degC, 224 degC | 16 degC, 182 degC |
| PAE at P1dB | 26.1 % | 20.1 % | 28.7 % |
| runs, worst thermal imbalance of a point | 37, 0.39 K | 36, 0.31 K | 37, 0.48 K |
| VB drift over a window, largest and at P1dB | 46.1 mV, -2.9 mV | 9.4 mV, 2.2 mV | 59.2 mV, 0.5 mV |
| wall time of the sweep | 370 s | 324 s | 611 s |

At typ and slow the output flattens only deep in overdrive (at 28 and 26 dBm available, with the
gain 3 to 4 dB compressed), and Psat - P1dB misses its 1.5 dB at all three points. The fast sweep
did not flatten: its run at 30 dBm available ended with a time step too small in an output unit,
and the sweep stops there by rule (an extension past the fixed drive list that ngspice cannot run
ends the sweep and is recorded), so it has no accepted Psat. The voltage rows are read up to that
overdrive: at P1dB the peak VCB is 3.21 V or less and the reverse VEB 0.19 V or less at all three
points, and the limits are passed only beyond it. The current per emitter at P1dB passes ICMAX at
fast (3.72 mA): the schematic's collectors see a lower load than the network as sized (above), and
the load-pull study at 20 + j10 ohm read 2.96 mA at the same corner. VB has not settled within a
point's 50 periods at high drive, against the 0.1 mV the design rules ask (section 9). The sf and
fs corners, the other temperature and supply points, mismatch and the extracted netlist were not
run.

## 7. What binds

The design review named the trade between G_P, the supply-current ratio and Psat - P1dB as the
stage's main risk (DR-11), and the first look confirms it. The ratio holds with margin at P1dB. The
current per emitter holds in the load-pull study at the chosen load (3.0 mA or less) and passes
ICMAX on the schematic at fast (3.72 mA), whose collectors see a lower load without the stub
traces' capacitance. G_P holds at the three points run. It fails on the schematic at
slowhbt_fastpassive, 125 degC, and with the array's extracted capacitance at the slow and
slowhbt_fastpassive corners and at 125 degC. Psat - P1dB is unmet: the clamped collector current
keeps rising with the drive, so the output flattens only deep in overdrive or not at all within the
drive list, and the voltage rows judged "up to Psat" are then read at that overdrive, past P1dB.
The options that remain are outside the output network's reach: limiting the input current swing
(the driver stage, or TL_E and C_in sized so that the emitter's current saturates), a 3f0
termination, or a larger emitter count with a lower load. They belong to the large-signal step
(architecture, section 15, step 6b), with three recorded attempts if the row stays out of reach.

## 8. Not built yet

The following parts of the stage are not built; each stands in `signoff/pending` as a row.

| part | state |
|---|---|
| sign-off configuration signoff/pa_output.toml and its dc, zbias, sp and ls benches | not written (next step); the first look's decks in studies/pa_output_first_look are their starting point |
| every row of the specification | none is run by sign-off; the first look is a study |
| faults emitter_deleted_iq, emitter_deleted_psat, wilson_open, guard_ring_removed | not planted; the output groups are split in the design so that the emitter fault can turn one into dummies, which the array's layout generator refuses today (it ties dummies to the ring from a row's ends only) |
| layout, own extraction with wiring R and L, area | not drawn |
| the bias core's second design | not started (architecture, section 3.3) |

## 9. Thermal balance in the benches (R2-1)

The kit's npn13G2 has one thermal node per instance: node `t` of the subcircuit, in kelvin of
rise; rth = 3.26 kK/W x (4/Nx)^0.9 and cth = 1.60 pF x (Nx/4)^0.95, and ngspice raises any cth
under 1 pF to 1 pF. For the Nx = 1 unit that is 11.35 kK/W and 1 pF, tau = 11.4 ns: 14 times
the 0.83 ns of 50 periods at 60 GHz (study case 1, thermal_step: 7.2 % of a current step's rise
done after 50 periods). In a toy stage, a run that started at the quiescent point read Tj at
P1dB 32 K low, P1dB 0.48 dB low and the current ratio 10 % low; the 0.5 % period-to-period
settle test passed while the node stood 30 K short.

- dc, zbias, sp: the operating point already balances every thermal node. The model's
  self-heating (`selft = 1`) is never switched off.
- ls: every drive point starts from balanced thermal nodes, not from the quiescent point.
  - Each npn13G2 instance starts at `.ic v(<instance>.t) = {dt_<instance>}`, set with
    `alterparam` before `reset` (study: the node starts where set).
  - The first estimate is the previous drive point's balanced values (the quiescent point for
    the first drive); each next one is rth(Nx) x the mean of `@q.<instance>.qnpn13g2[p]` over
    the measurement window.
  - A point is balanced when every instance is within 0.5 K of rth x its mean dissipation and
    VB at the window's end is within 0.1 mV of VB at its start (no net charge into C_b or the
    bias core's capacitors).
  - A point takes at most 4 tran runs. A point that does not balance fails the run, naming the
    point, the worst instance and its imbalance in K; its figures are not printed.
- ls writes per point the runs used, the worst imbalance (K) and each group's thermal node;
  `ls.tj_max_c` is the bench temperature plus the balanced node.
- The 50-period settle check stays, for the electrical transient only.
- measure/large_signal: a table with a point outside the 0.5 K balance fails (a test case).
- The instances that ls names in `.ic` and `@q...[p]` exist in the own extracted netlist; the
  stitcher's probed-names test lists them.
- Budget: a balanced point took 2 to 3 tran runs in the study (0.7 to 1.8 s against 0.4 to
  0.6 s). The first ls bench measures its time, and the plan's run-count table is updated
  before the bench is merged.
- Not run: the slow response of the bias core to the reversed base current (no bias core yet).

## 10. Wiring resistance and inductance in the own extraction (R2-2)

Magic gives npn13G2 wiring no resistance (sign-off's own note, seen again on t_npn_array with
parasitics "rc"), klayout-pex gives capacitance only, and neither gives inductance. In the
study, 10 pH in the base path took a toy stage from mu_min 1.09 to 0.49 (20 pH: 0.02), and
0.5 ohm in the output emitters' path alone moved IQ by -11 to -13 % (0.1 ohm: -3.1 %). A
100 um x 2 um Metal3 VB strap is 4.4 ohm, against the 2 ohm Z(VB) row.

- The own extraction (`src/sg13pa/extract`) writes a series R and L, from the drawn geometry,
  for each of these paths: output bases to C_b and C_b's return to GND; output emitters to TL_E
  and TL_E's far end to GND; reference emitters to GND; collectors to the output network; VB
  from the bias core's output to the output bases; the VCCO and VCC feeds.
- R comes from the kit's sheet and per-cut resistances (`sg13pa.hand.kit`) over the strap
  network the layout generator records (`build/layout/<cell>.straps.json`, solved by
  `sg13pa.hand.straps`). L comes from a closed form per strap segment over its return; one
  strap's L is held to a second, independent calculation within 15 %, as for the stub.
- Element names say the path (`RW_base_0`, `LW_base_0`). A stitcher test fails when a listed
  path has no R and L.
- If sign-off's match accepts the elements, the signed-off netlist holds them. If it refuses
  them, the signed-off netlist stays as the plan's section 8 has it, and the stitcher also
  writes a second netlist with the R and L; an own check runs dc, zbias, sp and ls on it at the
  same corners against the same limits, and a miss fails `make check`.
- zbias reads Z(VB) at the output bases' strap, with the VB label placed there, so that the
  strap counts inside the 2 ohm.
- Layout: output and reference emitter paths carry equal resistance per emitter (the npn_array
  datasheet gives the strap resistance per emitter of each group). The hand IQ model takes the
  unshared emitter resistance; the hand stability estimate takes the base-path L.
- Budget: the second netlist doubles the dc, zbias, sp and ls CPU; the run-count table is
  updated first.

## 11. Large-signal budget from one timed point (design review DR-18)

One 60 GHz point of t_wilson_bias's schematic device set (36 npn13G2 units, the bias core, C_b;
driven at E_OUT through ideal passives, 50 periods at 64 points per period, one thread) took
12.3 s of analysis time (10.6 s user CPU) in `make -C studies/ls_timing`, run on 2026-12-20 beside
seven other ngspice jobs. The plan's ls line assumed 20 s per run from a two-instance toy.

| ls item | plan (architecture section 10) | re-budget from the timed point |
|---|---|---|
| one point, schematic device set | 20 s | 12 s measured |
| one point, extracted (MOS fingers as devices, wiring C; R and L to come) | 20 s | about 25 s (2x, estimated, not timed) |
| one run of the drive list (each point 2 to 3 tran runs for thermal balance, rule above) | 20 s | 50 to 75 s |
| ls rows: 30 runs | 600 s | 1500 to 2250 s |
| fault emitter_deleted_psat: 30 runs | 600 s | 1500 to 2250 s |

So the ls rows alone exceed the 20-minute, 2-core budget of `signoff run signoff/pa_output.toml`
by about 2x unless the drive list shrinks (points dense only near P1dB and Psat), each point
starts from the previous point's state, and the time step follows the harmonics the FFT needs
(architecture section 10's measures). The output-stage issue sets these before step 6.
