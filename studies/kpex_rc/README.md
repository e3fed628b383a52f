# kpex 0.6.12: wiring resistance up to the npn13G2 terminals?

Question (architecture section 8, R2-2): does `kpex --2.5D --mode RC` write wiring resistance up to
the npn13G2 terminals of t_npn_array, so that the own extraction could carry strap resistance?

Answer: **no**. On t_npn_array kpex stops before its netlist: its SG13G2 tech info has no layer
for the npn13G2 emitter window (EmWind, 33/0), so it refuses the resistance extraction. Wiring
resistance of npn cells stays with the hand strap analysis (npn_array datasheet).

## Runs

kpex 0.6.12 in `.venv-pex` (`make venv-pex`), one thread, 2026-12-21, on the GDS that
`python -m sg13pa.build` wrote from the committed design; the schematic is the flattened CDL that
`python -m sg13pa.extract` writes (`build/extract/<cell>.run/<cell>_kpex.cdl`; for t_rppd the same
writer, `sg13pa.extract.cdl.render(..., keep_shorted=True)`). Common options:
`kpex extract --pdk ihp-sg13g2 --2.5D --mode RC --blackbox true --threads 1 --cache-lvs false
--gds build/gds/<cell>.gds --schematic <cdl> --cell <cell> --out-dir <dir>`.

| cell | GDS given to kpex | exit | netlist written | R elements | C elements | what kpex said | wall time |
|---|---|---|---|---|---|---|---|
| t_npn_array | build/gds/t_npn_array.gds | 1 | no | - | - | ERROR: the tech info can't model these layers of the layout for the resistance extraction, so their connections would be missing from the resistance network: emwind_drw (33/0) | 43 s |
| t_cmim_array | build/gds/t_cmim_array.gds without Vmim (as `sg13pa.extract` gives it) | 0 | yes | 0 | 15 | no warning | not timed |
| t_rppd | build/gds/t_rppd.gds | none: stopped after 13.6 min | CSV only, SPICE not yet written | 4483 (CSV) | 8127 (CSV) | WARNING: no resistance node for the rppd_sub terminals (substrate) of 12 rppd | CSV after about 1 min |

For comparison, the same t_npn_array with `--mode CC` (the stitch's run) exits 0 in 32 to 37 s with
14 wiring capacitors, 283.2 fF.

Not tried: a copy of t_npn_array without EmWind (the kit's LVS then finds no npn13G2, so there are
no terminals to reach), kpex's FasterCap or Magic engines, and `--mode R`.

## Capacitance of the own extraction against Magic's

`python -m sg13pa.extract CELL` (kpex `--mode CC`) on each cell, against the figure that
`signoff run signoff/prims.toml --only lvs,pex -j 1` printed for Magic's netlist (`N fF ... of
wiring`), both on the same build/gds, 2026-12-21. signoff takes an own netlist that holds at least
half of Magic's capacitance. t_wilson_bias was not extracted.

| cell | Magic (signoff pex) | own extraction | own / Magic | devices in the own netlist |
|---|---|---|---|---|
| t_npn_array | 276.5 fF | 283.2 fF | 1.02 | 48 (12 shorted dummies written from the schematic) |
| t_npn_array_split | 305.0 fF | 306.5 fF | 1.00 | 48 |
| t_npn_array_nx3 | 73.44 fF | 76.14 fF | 1.04 | 10 |
| t_mirror_cc | 136.7 fF | 89.25 fF | 0.65 | 12 (MOS fingers joined) |
| t_mirror_cc_n | 24.81 fF | 16.89 fF | 0.68 | 8 |
| t_guard_ring | 4.10 fF | 4.08 fF | 1.00 | 3 |
| t_rppd | 255.7 fF | 221.2 fF | 0.87 | 10 (the 2 drawn end dummies dropped) |
| t_rppd_ratio | 33.38 fF | 26.42 fF | 0.79 | 7 |
| t_cmim_array | 35.08 fF | 34.71 fF | 0.99 | 4 |
| t_cmim_array_cin | 13.10 fF | 12.98 fF | 0.99 | 2 |

Where kpex gives less (MOS and rppd cells), the difference was not traced.

On t_cmim_array kpex's copy of the LVS deck extracts no cap_cmim ("No. of ports exist for cap_cmim
btmmetal is 2, should be 1") and counts the plates as wiring: 1969 fF from VB to GND with Vmim in
place. Without Vmim each top plate is a floating net (489 fF to GND, 14.4 fF to VB each, dropped by
the stitch); what is left is 13.8 fF VB to GND and 20.9 fF to the substrate.
