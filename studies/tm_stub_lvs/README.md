# tm_stub: LVS size sweep and size tolerance with the kit's KLayout LVS

`make -C studies/tm_stub_lvs` (RUN=/tmp/tm_stub_lvs by default, outside the repository) draws
t_tm_stub at each size below with `sg13pa.prims.tm_stub_layout`, writes its netlist in the "lvs"
form (`L1 LA LB GND inductor w=.. s=.. d=.. nr_r=1`, `sg13pa.netlist.tm_stub`), runs the kit's
`run_lvs.py` (flat mode, strict ports) and reads the extracted inductor's w, s, d and nr_r from
its database. It exits 1 if a size reads back otherwise, the netlists do not match, or a run
leaves no log, database or inductor. `make -C studies/tm_stub_lvs tolerance` (RUN_TOL) draws one
size and gives the kit's LVS a schematic with one of w, s, d changed (section 2). Neither is run
in CI.

## 1. Size sweep

Sizes: the smallest the generator allows (TM2.a and the inductor2 PCell's Wmin, Smin, Dmin), the
two design sizes (design/pa_output.toml [tl_e], [tl_out]), one size off the 10 nm step in w, and
the largest: d at the lumped bound 4 (d + w) = 250 um with the narrowest and the widest trace
(Slt.c, 30 um), and s one step under d.

The table below is the output of `make -C studies/tm_stub_lvs RUN=/work/scratch/stub/lvs_sweep` at
commit 2938e28 on 2026-12-21 12:00 UTC (54 s, exit 0), with the design sizes of the fitted stub
model (d 28.2 and 46.5 um) and the kit's LVS under /opt/pdk/ihp-sg13g2. Every size reads back as
drawn and every netlist matches. Earlier runs on the same day matched at every size as well: at
05:25 UTC with d 26 and 44 um (branch i10), and at 04:42 UTC with d 25 and 46 um (commit dc19360).

| size | w drawn (um) | s drawn (um) | d drawn (um) | w extracted (um) | s extracted (um) | d extracted (um) | nr_r | sizes equal | netlists match |
|---|---|---|---|---|---|---|---|---|---|
| min | 2 | 2.1 | 15.48 | 2 | 2.1 | 15.48 | 1 | yes | yes |
| tl_e | 6 | 4 | 28.2 | 6 | 4 | 28.2 | 1 | yes | yes |
| tl_out | 10 | 6 | 46.5 | 10 | 6 | 46.5 | 1 | yes | yes |
| grid | 4.005 | 2.13 | 20.01 | 4.005 | 2.13 | 20.01 | 1 | yes | yes |
| max_d | 2 | 2.1 | 60.5 | 2 | 2.1 | 60.5 | 1 | yes | yes |
| max_s | 2 | 60.49 | 60.5 | 2 | 60.49 | 60.5 | 1 | yes | yes |
| max_w | 30 | 32.49 | 32.5 | 30 | 32.49 | 32.5 | 1 | yes | yes |

Past the limit (a one-off probe of 2026-12-21, drawn from `StubParams` directly since the
generator refuses it; not part of the sweep): w 4, d 30 um with s = 30 um read back as w 2, s 30,
d 0 um, and with s = 34 um as w 4, s 30, d 0 um; both netlists failed to match. The gap must stay
narrower than the opening, which is the generator's limit s < d.

## 2. Size tolerance of the kit's LVS

The kit's deck declares its inductor class with a relative tolerance of 5 % on each of w, s and d
(`EqualDeviceParameters`, libs.tech/klayout/tech/lvs/rule_decks/custom_devices.lvs), which KLayout
applies to the mean of the two values: a drawn x and a schematic y match while |x - y| <= 0.05
(x + y) / 2, that is for y from 4.88 % under to 5.13 % over x. The kit deck alone therefore does
not catch a 1 um error in d of either design stub (3.5 % of 28.2 um, 2.2 % of 46.5 um).

The table below is the output of `make -C studies/tm_stub_lvs tolerance RUN_TOL=/work/scratch/stub/lvs_tol`
at commit 2938e28 on 2026-12-21 12:02 to 12:05 UTC (186 s, exit 0). TL_E's design size is drawn,
and the schematic moves one parameter at a time. The drawn size read back in every run.

| case | drawn w / s / d (um) | schematic w / s / d (um) | off by (% of drawn) | netlists match |
|---|---|---|---|---|
| d 27 drawn, 26 in the schematic | 6 / 4 / 27 | 6 / 4 / 26 | -3.70 | yes |
| w -6 % | 6 / 4 / 28.2 | 5.64 / 4 / 28.2 | -6.00 | no |
| w -5 % | 6 / 4 / 28.2 | 5.7 / 4 / 28.2 | -5.00 | no |
| w -4.8 % | 6 / 4 / 28.2 | 5.712 / 4 / 28.2 | -4.80 | yes |
| w -4 % | 6 / 4 / 28.2 | 5.76 / 4 / 28.2 | -4.00 | yes |
| w +4 % | 6 / 4 / 28.2 | 6.24 / 4 / 28.2 | +4.00 | yes |
| w +5 % | 6 / 4 / 28.2 | 6.3 / 4 / 28.2 | +5.00 | yes |
| w +5.2 % | 6 / 4 / 28.2 | 6.312 / 4 / 28.2 | +5.20 | no |
| w +6 % | 6 / 4 / 28.2 | 6.36 / 4 / 28.2 | +6.00 | no |
| s -6 % | 6 / 4 / 28.2 | 6 / 3.76 / 28.2 | -6.00 | no |
| s -5 % | 6 / 4 / 28.2 | 6 / 3.8 / 28.2 | -5.00 | no |
| s -4.8 % | 6 / 4 / 28.2 | 6 / 3.808 / 28.2 | -4.80 | yes |
| s -4 % | 6 / 4 / 28.2 | 6 / 3.84 / 28.2 | -4.00 | yes |
| s +4 % | 6 / 4 / 28.2 | 6 / 4.16 / 28.2 | +4.00 | yes |
| s +5 % | 6 / 4 / 28.2 | 6 / 4.2 / 28.2 | +5.00 | yes |
| s +5.2 % | 6 / 4 / 28.2 | 6 / 4.208 / 28.2 | +5.20 | no |
| s +6 % | 6 / 4 / 28.2 | 6 / 4.24 / 28.2 | +6.00 | no |
| d -6 % | 6 / 4 / 28.2 | 6 / 4 / 26.508 | -6.00 | no |
| d -5 % | 6 / 4 / 28.2 | 6 / 4 / 26.79 | -5.00 | no |
| d -4.8 % | 6 / 4 / 28.2 | 6 / 4 / 26.8464 | -4.80 | yes |
| d -4 % | 6 / 4 / 28.2 | 6 / 4 / 27.072 | -4.00 | yes |
| d +4 % | 6 / 4 / 28.2 | 6 / 4 / 29.328 | +4.00 | yes |
| d +5 % | 6 / 4 / 28.2 | 6 / 4 / 29.61 | +5.00 | yes |
| d +5.2 % | 6 / 4 / 28.2 | 6 / 4 / 29.6664 | +5.20 | no |
| d +6 % | 6 / 4 / 28.2 | 6 / 4 / 29.892 | +6.00 | no |

Each parameter matches at -4.8 % and +5 % and fails at -5 % and +5.2 %, as the rule above gives.
A schematic d of 26 um against a drawn 27 um matches.

signoff's lvs is stricter. For the stub cells the kit's KLayout deck extracts the inductor with
its w, s and d, and signoff then compares sizes within 1 % (`signoff help drawn`, lvs: "Sizes agree
within 1%"). The 1 um change in d that the tm_stub datasheet reports as failing was a run of
signoff's lvs, not of the kit deck: `signoff run ... --only lvs` on both test cells from a temporary
configuration on 2026-12-21, with the first design sizes (drawn d 25 um), passed ("1 devices and
3 ports match"), and with the schematic's d changed to 26 um it failed, naming d = 25 against 26.
That run was not repeated at the present sizes. Its pex refuses both cells ("Magic can't extract
the inductor2 ...: name the project's own netlist as its 'extracted'").

## 3. Found on the way

run_lvs.py reads an inductor only as an L element of device class `inductor` (the kit's schematic
symbol names it so; its PCell is inductor2). Given the test cells' schematic
`XL1 LA LB GND inductor2 ...` (the simulation form, architecture section 7) it read an empty
schematic and the comparison failed; hence the netlist's second form for these studies. signoff's
lvs, by contrast, takes the simulation form.

The same sizes, and both test cells, were DRC clean in `signoff run ... --only drc` (the kit's
KLayout DRC, recommended rules on, density and antenna not run) on 2026-12-21, from a temporary
configuration listing only these cells, removed afterwards. Both test cells at the present sizes
were DRC clean in the whole library's `signoff run signoff/prims.toml -j 2 --only drc,lvs,pex,spec`
at commit 2938e28 (2026-12-21 11:56 to 12:01 UTC).
