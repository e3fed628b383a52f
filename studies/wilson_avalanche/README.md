# wilson_avalanche: the array's base-node conductance

The npn_array of t_wilson_bias (t_npn_array_split's netlist from `make`: 12 reference and 24
output npn13G2 units, Nx = 1) is biased alone as the bias core holds it. The output collectors sit
at VCCO, the reference collectors 0.4 V under VCCO, both emitter groups at ground, and the common
base is forced by an ideal source VB. At each HBT corner of the kit (cornerHBT.lib hbt_typ, hbt_bcs,
hbt_wcs), at VCCO = 1.8, 2.0 and 2.2 V and at -40, 27 and 125 degC, VB is swept in 1 mV steps
to the point where the output collectors carry 10 mA, the design's IQ. The deck reads the base
node's DC current I_B there and its slope dI_B/dVB, once by ngspice's deriv on the sweep and once
as a central difference over +-2 mV. The units self-heat, so the slope is the static one that
sets the open loop's DC conductance at VB. `table.py` prints the table and fails on a missing or
garbled log, or where the two slopes disagree by more than 5 % + 1 uS.

## 1. Running it

    make                                   # at the project root first (build/netlist, the .venv)
    make -C studies/wilson_avalanche -j 2  # three ngspice runs in build/study_wilson_avalanche

The table goes to `array_gb.out` (a generated file, committed with its generator). The run takes
10 s on two cores. The operating point at the first point of each sweep needs ngspice's gmin
stepping, which converges; the sweeps' windows (0.78 to 0.97 V at -40 degC, 0.70 to 0.92 V at
27 degC, 0.60 to 0.84 V at 125 degC) hold the 10 mA point at every corner and stop short of the
amperes that a sweep to 1 V reaches. The reader and its limit are tested in
tests/test_study_wilson_avalanche.py.

## 2. Figures

From `make -C studies/wilson_avalanche -j 2` on commit c5009ab, 2026-12-21, ngspice-45.

The slope dI_B/dVB at the 10 mA point is given below in mS (central difference; the sweep's
slope agrees within 1 % wherever the slope exceeds 0.1 mS, and within 0.6 uS, 4.2 %, at the smallest).

| HBT corner | VCCO, V | -40 degC | 27 degC | 125 degC |
|---|---|---|---|---|
| hbt_bcs | 1.8 | -0.070 | -0.013 | -0.116 |
| hbt_bcs | 2.0 | -0.698 | -0.792 | -1.354 |
| hbt_bcs | 2.2 | -2.076 | -2.472 | -3.925 |
| hbt_typ | 1.8 | 0.166 | 0.340 | 0.394 |
| hbt_typ | 2.0 | -0.327 | -0.290 | -0.636 |
| hbt_typ | 2.2 | -1.438 | -1.689 | -2.844 |
| hbt_wcs | 1.8 | 0.464 | 0.817 | 1.101 |
| hbt_wcs | 2.0 | 0.080 | 0.317 | 0.263 |
| hbt_wcs | 2.2 | -0.814 | -0.838 | -1.609 |

The base current at the 10 mA point is reversed (it leaves the bases) at 23 of the 27 points, by
up to 212 uA (hbt_bcs, 2.2 V, 125 degC). It flows into the bases only at hbt_typ, 1.8 V, 27 degC
(2.2 uA) and at hbt_wcs, 1.8 V (8.7 to 25 uA). The whole table, with VB and I_B, is in
`array_gb.out`.

The wilson_bias datasheet quoted a scratch probe at the fast corner (hbt_bcs): -0.79 and -2.5 mS
at 2.0 and 2.2 V, 27 degC, and -0.69 and -2.1 mS at -40 degC. This run gives -0.79, -2.47, -0.70
and -2.08 mS. The probe's deck was not kept, so the cause of the difference at -40 degC, 2.0 V
(-0.69 against -0.70 mS) is not known; it lies within the rounding of two digits.

## 3. Against the loop's negative T(0)

A run of `signoff sim signoff/prims.toml wilson_zbias wilson_loop -j 2` on the own extraction of
t_wilson_bias (commit b783862, 2026-12-21, after `make extract`) printed T(0) < 0 at 11 of its 45
points: 2.2 V at typ, fast and fasthbt_slowpassive at every temperature, and 2.0 V at fast and
fasthbt_slowpassive at 125 degC. Every one of them lies where the table above reads -1.35 mS or
less (hbt_typ at 2.2 V, hbt_bcs at 2.2 V and at 2.0 V, 125 degC). Where it reads -0.8 mS or
above (hbt_bcs at 2.0 V, -40 and 27 degC; hbt_typ at 2.0 V; every corner at 1.8 V) T(0) stays
positive. The slow and
slowhbt_fastpassive corners (hbt_wcs) keep T(0) positive at 2.2 V, down to -1.61 mS at 125 degC.
The rest of VB's DC conductance, that of the core (M_pu, M_dn and the loop's own path), was not
probed, so the threshold per MOS corner is not known; the table fits the reading that the array's
negative conductance outweighs the core's at those 11 points.
