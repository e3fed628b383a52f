# Simulation cost of t_wilson_bias: before and after

t_wilson_bias's benches were the whole of the library's sign-off time: on two cores with an empty
HOME, commit ade99fb spent 4433 s in `signoff run signoff/prims.toml` and 4776 s in `.ci/run`. This
study records what changed, what each bench run costs now, and that the rows' figures hold.

## 1. Why Newton failed from pass 1's node voltages

ngspice's VBIC starts every junction, in the first iteration of an operating point, at
tVcrit = vt ln(vt / (sqrt2 IS)), with the card's nominal IS and the thermal voltage of the run:
1.21 V at 125 degC, 0.90 V at 27 degC and 0.70 V at -40 degC (4.81e-17 x Nx / 4 of IS, typ). The
units of t_wilson_bias sit at 0.73 to 0.88 V. Started above its operating point, a hot unit is
linearised at amperes, its thermal node is driven hundreds of kelvin up and the junction limiter
does not act under tVcrit, so the iteration ends in NaN. A node set cannot prevent it, because it
pins node voltages but not junction states. One npn13G2 unit with its base held at 0.734 V shows
it alone: plain Newton fails at 125 degC and converges at 27 degC (`tests/test_two_pass.py`).

The remedy keeps self-heating on everywhere. Each bench run finds its operating point from
scratch with every unit marked off (their start, 0 V, lies under tVcrit), by Newton and then
ngspice's source stepping; pass 1, the supply sweep, runs only where that does not converge. The
deck itself then runs from those node voltages with each unit whose start VBE lies under its
tVcrit marked off, so that ngspice holds it at zero while the node set is pinned and starts it
from the node voltages. Units above tVcrit (the active ones at -40 degC) keep the usual start.

## 2. Iterations and time per run

The decks each sign-off run left at the five named points were run again one at a time on one
core (`parts.py`). The table gives one point per row for zbias, whose deck solves two operating
points; dc and loop follow the same pattern (`parts_before.csv`, `parts_after.csv`).

| point | before: pass 1 | before: pass 2 | after: from scratch | after: measuring run |
|---|---|---|---|---|
| typ 27 degC 2.0 V | 838 it, 4.0 s | 753 it, 12.8 s, 2 ops by gmin stepping | 406 it, 0.6 s | 16 it, 0.8 s |
| slow 125 degC 1.8 V | 698 it, 3.6 s | 515 it, 11.2 s, 2 by gmin | 318 it, 0.5 s | 16 it, 0.6 s |
| fast -40 degC 2.2 V | 2799 it, 9.8 s | 10 it, 5.6 s | 241 it, 0.5 s | 18 it, 0.8 s |
| fast 125 degC 2.2 V | 621 it, 2.6 s | 863 it, 24.0 s, 2 by gmin | 323 it, 0.8 s | 18 it, 0.7 s |
| slowhbt_fastpassive 125 degC 1.8 V | 698 it, 3.0 s | 521 it, 9.1 s, 2 by gmin | 330 it, 0.8 s | 16 it, 0.6 s |

Each operating point of the measuring run now takes 8 or 9 Newton iterations from its node set.
The sink sweep of the dc bench is the one place where ngspice's stepping still acts: at -40 degC
continuation loses the self-heating units at the sweep's second point whatever the step, and gmin
stepping picks it up (6916 iterations and 6.4 s at fast, -40 degC, 2.2 V). The measuring run keeps
ngspice's stepping behind Newton for that, and for a load point far from the node set, which the
faulted core of wilson_open_prims has.

Mean and largest time per run over the five points, ngspice alone (the runner's Python adds about
0.2 s), against the plan's per-run targets:

| bench | before | after | target |
|---|---|---|---|
| dc | 21.4 s, 42.2 s | 2.6 s, 7.2 s | 5 s |
| zbias | 17.2 s, 26.6 s | 1.4 s, 1.5 s | 6 s |
| loop | 17.5 s, 45.7 s | 1.3 s, 1.5 s | 8 s |

The dc bench misses its 5 s target at the -40 degC points, where the sink sweep falls back.

Three more measures made the rest: t_wilson_bias is signed off on the own extraction, whose stitch
writes each MOS as one instance with its fingers (54 MOS instances where Magic writes 332), so a
Newton iteration loads in 0.8 ms instead of 5.5 ms (669 equations instead of 1525); the load
points change by `alter` of a source instead of `alterparam` and `reset`, which parsed the deck
again; and the benches scan their sweeps by vector operations instead of interpreted loops, which
cost about a second a run.

## 3. The figures before and after

`figures.md` (made by `compare.py`) holds every row's figure at the five points. Before is
`signoff run signoff/prims.toml --only spec -j 4` at commit ade99fb; after is the spec check of
`.ci/run` on a clean clone of commit 2345392 held to two cores, both on 2026-12-21. IQ, headroom, lv
pairs, sink capacity and core current move by 0.01 % or less. Three figures move by more than
0.5 %, each for a reason found by a third run, the new benches on Magic's extraction
(`signoff sim` of each bench at the five points, commit 2345392 with t_wilson_bias's `extracted`
entry removed, in a scratch copy):

- wilson_bias_impedance, -1.06 to +0.76 %. The new benches read the quiescent |Z| at 100 MHz by
  interpolation; the old sweep's last point under the window's end was 97.9 MHz, and |Z| still
  rises there at hot corners, so it read 1.5 to 1.9 % low (Magic's netlist: 2.269 to 2.309 ohm at
  slowhbt_fastpassive, 125 degC, 1.8 V). The own extraction then lowers |Z| at 100 MHz by 0.9 to
  2.9 % (2.309 to 2.253 ohm there), because it carries less wiring capacitance than Magic's:
  1245 fF against 2448 fF in all (kpex's 2.5-D rules against Magic's), and 37 against 46 fF on Y,
  the loop's dominant node, so the loop keeps more gain at 100 MHz. The joined fingers are not
  the cause: with no diffusion areas given, the kit's model shares a multi-finger device's inner
  diffusions just as Magic's per-finger areas do (1.9 um2 of drain diffusion per finger of cmp_p in both).
  The own extraction's figures are therefore the more favourable ones by these amounts; both
  rows were unmet before and stay unmet.
- wilson_bias_loop_pm, +0.7 to +1.0 %: the same capacitance; the new benches alone give the old
  margins to 0.01 deg.
- wilson_bias_iq_mismatch, the 30 samples' sigma from 0.332 to 0.469 mA and their greatest from
  11.08 to 11.45 mA. The new benches on Magic's netlist give the old samples exactly. The kit
  draws each instance's mismatch in the order of the netlist, and the own extraction lists its
  devices in another order than Magic's, so the 30 fixed-seed samples are other draws. Over 300
  samples the two netlists agree: sigma 0.387 mA on Magic's and 0.385 mA on the own extraction,
  greatest 11.75 and 11.70 mA (`signoff sim signoff/prims.toml wilson_dc --corner typ --samples
  300`). One of those 300 samples lies over the row's 11.5 mA in each; the row's 30 do not.

Points where Tian's T(0) is negative give no margin before and after (fast, -40 and 125 degC,
2.2 V among the five); before, four other points gave none because their operating point did not
converge, and after, every one converges.

## 4. Re-running

`make -C studies/sim_cost` builds a worktree of each commit under build/study_sim_cost
(`BEFORE`, default ade99fb, and `AFTER`, default HEAD), runs the spec check in each with
`JOBS` workers, and writes `figures.md` and the two `parts_*.csv` (timed on core `CORE`). Not run
in CI. The committed files were made on 2026-12-21 from the runs named in section 3; the 300-sample
and Magic-netlist runs were made by hand as described there.
