# -----------------------------------------------------------------------------
# tolerance.py  kit LVS match of the stub against off-size schematics
# -----------------------------------------------------------------------------
"""How far the schematic's w, s or d of tm_stub may stray from the drawn one before the kit's own
KLayout LVS (run_lvs.py) stops matching. Draws one size, writes the schematic ("lvs" form) with one
parameter changed, and prints a Markdown table of match or no match. Exits 1 if a run leaves no
log, no database or no inductor, or if the drawn size does not read back.

    tolerance.py RUN_DIR      (a scratch folder outside the repository; GDS and LVS output go there)
"""
from __future__ import annotations

import dataclasses
import pathlib
import sys

from sg13pa import design
from sg13pa.netlist import testcells
from sg13pa.prims import tm_stub as ts
from sg13pa.prims import tm_stub_layout as tsl
from sg13pa.tech import export

import sweep

STEPS_PCT = (-6.0, -5.0, -4.8, -4.0, 4.0, 5.0, 5.2, 6.0)


@dataclasses.dataclass(frozen=True)
class Case:
    tag: str
    drawn: tuple[float, float, float]         # w, s, d um
    schematic: tuple[float, float, float]


def cases() -> list[Case]:
    """27 um drawn against a 26 um schematic d, then each of w, s, d of TL_E's design size moved alone."""
    tl_e = ts.from_design(design.load("pa_output"), "tl_e")
    base = (tl_e.w_um, tl_e.s_um, tl_e.d_um)
    out = [Case("d 27 drawn, 26 in the schematic", (6.0, 4.0, 27.0), (6.0, 4.0, 26.0))]
    for k, name in enumerate("wsd"):
        for pct in STEPS_PCT:
            sch = list(base)
            sch[k] = round(base[k] * (1 + pct / 100), 6)
            out.append(Case(f"{name} {pct:+g} %", base, tuple(sch)))
    return out


def run_case(run: pathlib.Path, n: int, c: Case) -> tuple[dict, bool]:
    p = ts.stub_params(f"tm_stub_tol{n}", *c.drawn)
    q = dataclasses.replace(p, w_um=c.schematic[0], s_um=c.schematic[1], d_um=c.schematic[2])
    ly, _, _ = tsl.draw(p, sweep.CELL)
    here = run / f"case{n:02d}"
    here.mkdir(parents=True, exist_ok=True)
    gds, net = here / f"{sweep.CELL}.gds", here / f"{sweep.CELL}.spice"
    export.write_layout(ly, gds)
    net.write_text(testcells.tm_stub_cell(q, sweep.CELL, f"studies/tm_stub_lvs tolerance case {c.tag}", form="lvs"))
    sweep.run_lvs(here, gds, net)
    ext, matched = sweep.read_back(here / "lvs", c.tag)
    if any(abs(ext[k] - v) >= sweep.TOL_UM for k, v in zip("wsd", c.drawn)):
        raise RuntimeError(f"{c.tag}: the deck read w, s, d = {ext['w']}, {ext['s']}, {ext['d']}, drawn {c.drawn}")
    return ext, matched


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = pathlib.Path(argv[1]).resolve()
    print("| case | drawn w / s / d (um) | schematic w / s / d (um) | off by (% of drawn) | netlists match |")
    print("|---|---|---|---|---|")
    for n, c in enumerate(cases()):
        _, matched = run_case(run, n, c)
        off = max((abs(s / d - 1) for s, d in zip(c.schematic, c.drawn)), default=0.0)
        sign = next((1 if s > d else -1 for s, d in zip(c.schematic, c.drawn) if s != d), 1)
        print(f"| {c.tag} | {' / '.join(f'{x:g}' for x in c.drawn)} | {' / '.join(f'{x:g}' for x in c.schematic)}"
              f" | {sign * off * 100:+.2f} | {'yes' if matched else 'no'} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
