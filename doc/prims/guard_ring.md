# guard_ring: substrate and well tie rings, and the layout check that finds a device without one

A closed tap ring around a box, drawn as plain shapes so that the diffusion closes at the
corners. It is the one generator of every ring in the library: npn_array's substrate ring, the
rings of mirror_cc's sets (and so of every sg13_lv device of the bias core), the C_d array's
ring, and t_guard_ring's two rings.

- **p form** (substrate tie, around npn13G2 units and sg13_lv nmos): Activ annulus, pSD over it,
  contacts, Metal1 strap; on GND, or the ring net the cell names.
- **n form** (well tie, around sg13_lv pmos): Activ annulus without pSD, contacts, Metal1 strap,
  and one NWell box over the ring and everything inside it.

Generator: `sg13pa.prims.guard_ring` (`ring_params` validates, `shapes` lists every shape,
`draw` puts them on a laygo2 Canvas or a klayout.db Painter and labels the ring's net with a pin
on the left strap). Test cell layout: `sg13pa.prims.guard_ring_layout`; netlist:
`sg13pa.netlist.testcells.guard_ring_cell`; sizes: design/t_guard_ring.toml.
Layout check: `sg13pa.checks.guard_ring` (below).

## Parameters

| parameter | legal range (rule) | npn_array | mirror_cc, C_d array | t_guard_ring p / n |
|---|---|---|---|---|
| kind | p or n | p | p (nmos), n (pmos) | p / n |
| inner | box on the 5 nm grid, positive width and height | ring gap 1.0 um around the array | 1.0 um around the set | 1.0 um around the units / the pmos |
| w_um, diffusion width | >= 0.30 um: one contact with Activ around it (Cnt.a + 2 Cnt.c) | 0.5 um | 1.0 um | 0.5 / 1.0 um |
| pitch_um, contact pitch | >= 0.34 um (Cnt.a + Cnt.b); >= 0.36 um with more than 4 rows (Cnt.b1); default 0.36 um | 0.36 um | 0.36 um | 0.36 um |
| m1_w_um, strap width | 0.26 um (a contact with M1.c1 each side) to w_um; default w_um | 0.5 um | 1.0 um | 0.5 / 1.0 um |
| nwell_enc_um (n form) | >= 0.24 um (NW.e) | | 0.5 um | 0.5 um |
| net | a net name | GND | the set's bulk net (GND, R, SEC) | GND / S |

Each illegal parameter is refused with its range before anything is drawn
(tests/test_guard_ring.py: 0.295 um width, 0.335 um pitch, 0.355 um pitch at 6 rows, 0.255 um
and 1.005 um straps, 0.235 um well enclosure, each refused; the rule's own value accepted).

## Rules it keeps (values read from the kit's technology file at run time)

| rule | value | how |
|---|---|---|
| Cnt.a, Cnt.b, Cnt.b1 | 0.16, 0.18, 0.20 um | contacts 0.16 um square on the pitch; rows across w_um counted, Cnt.b1 past 4 rows |
| Cnt.c | 0.07 um | contact lane inset from the diffusion's edges |
| M1.a, M1.c1 | 0.16, 0.05 um | strap at least 0.26 um; lane inset 0.05 um from the strap all round |
| pSD.c1 | 0.03 um | pSD is the annulus grown 0.03 um each way |
| NW.e | 0.24 um | n form: NWell at least 0.24 um beyond the diffusion |
| corners | | bottom and top strips span the full outer width; side strips abut them; the side contact lanes stop Cnt.b short of the corner rows |

tests/test_guard_ring.py also checks the drawn shapes of three rings (p 0.5 um, n 1.0 um, p 2.0 um
with a 1.2 um strap): one Activ polygon with one hole, one Metal1 polygon with one hole, every
contact inside Cnt.c and M1.c1, contact spacing at least Cnt.b, pSD or NWell enclosure. The kit's
DRC runs on every built cell in `signoff run signoff/prims.toml` (figures below).

## Test cell t_guard_ring

Two npn13G2 units (Nx = 1, at the PCell's 6.7 um pitch, in parallel by straight bars on their own
pins) inside a 0.5 um p-tap ring on GND; one sg13_lv pmos (w 1 um, l 0.13 um) with a poly pad for
its gate, inside a 1.0 um n-tap ring tied to its source S. Ports C B E D G S GND. 25.8 x 10.1 um.

![t_guard_ring](t_guard_ring.png)

## The layout check

`python -m sg13pa.checks.guard_ring GDS [--top CELL] [--netlist SPICE] [--p-net NET ...] [--n-net NET ...]`
reads the GDS with klayout.db, flattens the top cell, and reads the cell's schematic netlist:
`--netlist`, or build/netlist/CELL.spice when the GDS is build/gds/CELL.gds and that file exists.

- Devices: one npn13G2 per TRANS marker holding emitter windows (its emitter windows must be
  ringed); one MOS per Activ island under GatPoly, pmos where its channel lies in NWell.
- Rings: Activ islands touching no GatPoly and no EmWind; p-tap wholly under pSD and clear of
  NWell, n-tap in NWell and clear of pSD. The Activ that a device's own cell draws is left out
  (a leaf cell with a TRANS marker, emitter windows, or Activ under its own GatPoly), so the
  npn13G2 PCell's uncontacted 6.30 x 6.71 um diffusion ring is never taken for a guard ring.
  Closed means the device lies in one of the island's holes; a gap leaves none.
- A ring qualifies when it is of the right kind (p around npn13G2 and nmos, n around pmos, and
  the pmos's own NWell reaches the ring), contacted (Cont under Metal1 on it, every point of the
  ring within 10 um of one: half of LU.b's 20 um to a tie), and on the right net, traced through
  Cont, Metal1 ... TopMetal2 to the top cell's labels. Every label on that net must be allowed,
  so a ring shorted to a second labelled net fails.
- The right net of a p-tap ring is GND (or a `--p-net`). An n-tap ring passes on `--n-net`
  labels alone. Otherwise the schematic decides: the labels must be bulk nets of its
  sg13_lv_pmos devices (the fourth terminal, subcircuits flattened), and the ring's net must
  match one of those bulk nets by its MOS connections. A ring on an unlabelled net, such as
  those inside t_wilson_bias, is judged by that match alone.
- The match refines colours on the graph of nets and MOS devices (source/drain, gate, and a
  pmos's bulk, which in the layout is the n-tap ring in its NWell) of the layout and the
  schematic together until the partition stops splitting. Labelled nets start from their names.
  npn13G2, rppd and cmim and the nmos bulk are left out on both sides.
- A pmos with no `--n-net` label on its ring and no schematic fails: the check cannot decide.
- One line per device, then a verdict. Exit 0 when every device is ringed; 1 when any is not,
  or when the cell has no device at all (nothing checked is not a pass); 2 when the GDS or the
  netlist is missing or unreadable, the netlist has no subcircuit of the cell, or the check
  crashes.

`make rings` (part of `make check`) runs it on every built cell with devices: t_npn_array,
t_npn_array_split, t_npn_array_nx3, t_mirror_cc, t_mirror_cc_n, t_wilson_bias, t_guard_ring.
Each reads its schematic from build/netlist, so the recipe needs no argument.

On t_guard_ring (`make rings`, commit bb0eb0c, 2026-12-21):

    ok    npn13G2 at (0.00, 0.00) um: in p-tap ring 16.40 x 10.11 um on GND, 138 contacts
    ok    npn13G2 at (6.70, 0.00) um: in p-tap ring 16.40 x 10.11 um on GND, 138 contacts
    ok    pmos at (17.77, 0.14) um: in n-tap ring 5.43 x 5.79 um on S, matched to the schematic's pmos bulk S, 100 contacts
    guard_ring t_guard_ring: PASS, 3 devices, each in a closed, contacted ring on its net

In the same run the twelve pmos of t_mirror_cc are on R, matched to the bulk R. The rings of
t_wilson_bias's pmos carry no label: its twelve comparison pmos are matched to the schematic's
bulk XBIAS_R and M_ec to XBIAS_SEC, each the only schematic net with the same connections.

With the fault guard_ring_removed planted (tests/faults/guard_ring_removed.patch applied to a
copy of commit bb0eb0c, the fault's `build` and `command` run there by hand, 2026-12-21):

    FAIL  npn13G2 at (0.00, 0.00) um: outside a guard ring: no p-tap ring around it
    FAIL  npn13G2 at (6.70, 0.00) um: outside a guard ring: no p-tap ring around it
    ok    pmos at (17.77, 0.14) um: in n-tap ring 5.43 x 5.79 um on S, matched to the schematic's pmos bulk S, 100 contacts
    guard_ring t_guard_ring: FAIL, 2 of 3 devices outside a guard ring

Its cases (tests/test_guard_ring_check.py, GDS and schematics written at test time by
tests/cases/guard_ring/make_cases.py with rings drawn as plain boxes, not by this generator) are
listed below.

| group | cases |
|---|---|
| npn13G2 | ring present; removed; moved 30 um out of its ring; one gap; no contacts; wrong net (and the same ring accepted with `--p-net VCC`); the ring's net also labelled VCC (a short); in an n-tap ring; two drawn rings, the inner good and the outer uncontacted, and the reverse; two devices with one ringed, in both orders |
| n-tap well | the ring's NWell apart from the pmos's by 0.5 um and by 5 nm (both fail), and touching it (passes) |
| n-tap net | on S, the schematic's bulk (passes); strapped to the drain and labelled D; strapped to the drain and labelled S, so D and S are one net; a diode-connected pmos with an unlabelled ring on its source (passes) and on its drain and gate (fails); two pmos whose rings' labels match the schematic (pass) and are swapped (both fail) |
| schematic | none and no `--n-net` (fails); `--n-net S` and none (passes); `--n-net S` on a ring shorted to D (fails); the default file beside build/gds; a schematic without pmos (fails); missing, garbled, or of another cell (exit 2) |
| other | an nmos in a p-tap ring; contacts on the side strips only, 19.6 um apart (inside the 10 um reach) and 19.72 um (just past); an empty cell; a missing GDS, a garbled GDS, an unknown top cell |

The check's ring sizes and contact counts on t_guard_ring are held to the generator's own outer
boxes and contact lists (second calculation, same file).

What the check does not do (the first two are cases listed as expected failures):
- An npn13G2 whose PCell shapes sit in the top cell itself, not in a cell of their own, keeps
  its own diffusion ring as a candidate, so its line names that ring instead of a missing one.
- A lone pmos whose source and drain reach nothing else is the same graph with either one on
  its ring, so an unlabelled ring on its drain passes. Labels tell them apart.
- The match sees MOS connections only. A ring net that differs from the schematic's bulk only
  through an npn13G2, rppd or cmim terminal is not told apart, and any MOS connection in the
  layout that differs from the schematic, even far from the ring, makes a schematic-judged
  n-tap ring fail with "matches no pmos bulk net".
- A p-tap ring's net is compared with `--p-net` names only, not with the bulk of the
  schematic's nmos or the substrate terminal of its npn13G2.
- Labels are read from the top cell only. The net is traced through metal and contacts only;
  substrate and well are not conductors in it, and a ring's diffusion joins its contacts.
- Resistors (rppd) and capacitors (cmim) are not devices to it. Thick-oxide MOS would be
  reported as nmos or pmos; the library has none.

## Figures

From `signoff run signoff/prims.toml -j 8 -v`, commit 19544c1 (1377 s on 8 cores; SIGNOFF OPEN, with the bias core's rows and fault as in the wilson_bias datasheet):

| item | t_guard_ring | the other six cells, with rings from guard_ring |
|---|---|---|
| drc | no violation | no violation in any |
| lvs | 3 devices and 7 ports match | t_npn_array 48, t_npn_array_split 48, t_npn_array_nx3 10, t_mirror_cc 12, t_mirror_cc_n 8 devices match; t_wilson_bias 116 devices match |
| pex | 4.1 fF of wiring | all extracted; the spec rows read the same figures as before the rings changed (9 of 13 met) |
| fault guard_ring_removed | caught: the check exited with 1 and printed 'outside a guard ring' | |

The fault was run again on the check with the schematic rule, by `signoff run signoff/prims.toml -j 2
--only faults -v` at commit bb0eb0c (2026-12-21, 443 s, SIGNOFF PARTIAL because only the faults
ran): guard_ring_removed passed, the check again exiting with 1 and printing 'outside a guard
ring'. The other items of that run (drc, lvs, pex, spec) were not run again for this change.
