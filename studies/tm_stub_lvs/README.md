# tm_stub: LVS size sweep with the kit's KLayout LVS

`make -C studies/tm_stub_lvs` (RUN=/tmp/tm_stub_lvs by default, outside the repository) draws
t_tm_stub at each size below with `sg13pa.prims.tm_stub_layout`, writes its netlist in the "lvs"
form (`L1 LA LB GND inductor w=.. s=.. d=.. nr_r=1`, `sg13pa.netlist.tm_stub`), runs the kit's
`run_lvs.py` (flat mode, strict ports) and reads the extracted inductor's w, s, d and nr_r from
its database. It exits 1 if a size reads back otherwise, the netlists do not match, or a run
leaves no log, database or inductor. Not run in CI.

Sizes: the smallest the generator allows (TM2.a and the inductor2 PCell's Wmin, Smin, Dmin), the
two design sizes (design/pa_output.toml [tl_e], [tl_out]), one size off the 10 nm step in w, and
the largest: d at the lumped bound 4 (d + w) = 250 um with the narrowest and the widest trace
(Slt.c, 30 um), and s one step under d.

Run of `make -C studies/tm_stub_lvs` on 2026-12-21 05:25 UTC on the merge of the stub and its model (branch i10, the
design sizes re-chosen by the stub model: d 26 and 44 um; a run at d 27 and 49 um matched as well), the kit's LVS under /opt/pdk/ihp-sg13g2; every row equal
and matched (exit 0). The first run (04:42 UTC, commit dc19360, d 25 and 46 um) also matched at every size:

| size | w drawn (um) | s drawn (um) | d drawn (um) | w extracted (um) | s extracted (um) | d extracted (um) | nr_r | sizes equal | netlists match |
|---|---|---|---|---|---|---|---|---|---|
| min | 2 | 2.1 | 15.48 | 2 | 2.1 | 15.48 | 1 | yes | yes |
| tl_e | 6 | 4 | 26 | 6 | 4 | 26 | 1 | yes | yes |
| tl_out | 10 | 6 | 44 | 10 | 6 | 44 | 1 | yes | yes |
| grid | 4.005 | 2.13 | 20.01 | 4.005 | 2.13 | 20.01 | 1 | yes | yes |
| max_d | 2 | 2.1 | 60.5 | 2 | 2.1 | 60.5 | 1 | yes | yes |
| max_s | 2 | 60.49 | 60.5 | 2 | 60.49 | 60.5 | 1 | yes | yes |
| max_w | 30 | 32.49 | 32.5 | 30 | 32.49 | 32.5 | 1 | yes | yes |

Past the limit (a one-off probe of the same run day, drawn from `StubParams` directly since the
generator refuses it; not part of the sweep): w 4, d 30 um with s = 30 um read back as w 2, s 30,
d 0 um, and with s = 34 um as w 4, s 30, d 0 um; both netlists failed to match. The gap must stay
narrower than the opening, which is the generator's limit s < d.

Found on the way: run_lvs.py reads an inductor only as an L element of device class `inductor`
(the kit's schematic symbol names it so; its PCell is inductor2). Given the test cells' schematic
`XL1 LA LB GND inductor2 ...` (the simulation form, architecture section 7) it read an empty
schematic and the comparison failed; hence the netlist's second form for this sweep. signoff's
lvs, by contrast, takes the simulation form: `signoff run ... --only lvs` on both test cells
(temporary configuration, 2026-12-21) passed ("1 devices and 3 ports match", extracted by the
kit's KLayout deck), and with the schematic's d changed to 26 um it failed, naming d = 25 against
26: it checks the stub's size. Its pex refuses both cells ("Magic can't extract the inductor2 ...:
name the project's own netlist as its 'extracted'").

The same sizes, and both test cells, were DRC clean in `signoff run ... --only drc` (the kit's
KLayout DRC, recommended rules on, density and antenna not run) on 2026-12-21, from a temporary
configuration listing only these cells, removed afterwards.
