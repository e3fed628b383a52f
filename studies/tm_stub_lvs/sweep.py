# -----------------------------------------------------------------------------
# sweep.py  kit LVS read-back of tm_stub over its legal sizes
# -----------------------------------------------------------------------------
"""LVS size sweep of tm_stub with the kit's KLayout LVS (run_lvs.py): does the deck read back the
drawn w, s, d (nr_r = 1), and do the netlists match? Prints a Markdown table; exits 1 if any size
fails, or if a run leaves no log, no database or no inductor.

    sweep.py RUN_DIR      (a scratch folder outside the repository; GDS and LVS output go there)
"""
from __future__ import annotations

import os
import pathlib
import subprocess
import sys

import klayout.db as db

from sg13pa import design
from sg13pa.netlist import testcells
from sg13pa.prims import tm_stub as ts
from sg13pa.prims import tm_stub_layout as tsl
from sg13pa.tech import export
from sg13pa.tech.kit import kit_root

CELL = "t_tm_stub"
LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "Congratulations! Netlists match."
TOL_UM = 1e-6
TIMEOUT_S = 600


def sizes() -> list[tuple[str, float, float, float]]:
    """(tag, w, s, d) in um: the limits' corners, both design sizes and one size off the 10 nm step."""
    lim, dsg = ts.limits(), design.load("pa_output")
    w0, w1, s0 = lim["w_min"], lim["w_max"], lim["s_min"]
    d_w0, d_w1 = ts.d_max(w0), ts.d_max(w1)
    out = [("min", w0, s0, lim["d_min"])]
    out += [(t, dsg[t]["w_um"], dsg[t]["s_um"], dsg[t]["d_um"]) for t in ("tl_e", "tl_out")]
    out += [("grid", 4.005, 2.13, 20.01), ("max_d", w0, s0, d_w0), ("max_s", w0, round(d_w0 - ts.STEP_UM, 6), d_w0),
            ("max_w", w1, round(d_w1 - ts.STEP_UM, 6), d_w1)]
    return out


def read_back(lvs_dir: pathlib.Path, tag: str) -> tuple[dict, bool]:
    """The one extracted inductor's w, s, d (um) and nr_r, and whether the netlists matched, from a
    run_lvs.py folder. A missing log or database, a garbled database, or other than one inductor raises."""
    log, lvsdb = lvs_dir / f"{CELL}.log", lvs_dir / f"{CELL}.lvsdb"
    if not log.is_file() or not lvsdb.is_file():
        raise RuntimeError(f"{tag}: the LVS run left no {log.name} or {lvsdb.name} in {lvs_dir}")
    matched = MATCH in log.read_text()
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    devs = [dv for c in lvs.netlist().each_circuit() for dv in c.each_device()
            if dv.device_class().name.lower() == "inductor"]
    if len(devs) != 1:
        raise RuntimeError(f"{tag}: {len(devs)} inductor devices extracted, expected 1")
    return {k: devs[0].parameter(k) for k in ("w", "s", "d", "nr_r")}, matched


def run_lvs(here: pathlib.Path, gds: pathlib.Path, net: pathlib.Path) -> None:
    """The kit's run_lvs.py on one layout and netlist, its output in here/lvs and here/run_lvs.out."""
    python = os.environ.get("PYTHON_EXE", sys.executable)
    cmd = [python, str(kit_root() / LVS), f"--layout={gds}", f"--netlist={net}", f"--run_dir={here / 'lvs'}",
           f"--topcell={CELL}"]
    r = subprocess.run(cmd, cwd=here, capture_output=True, text=True, timeout=TIMEOUT_S)
    (here / "run_lvs.out").write_text(r.stdout + r.stderr)


def run_one(run: pathlib.Path, tag: str, w: float, s: float, d: float) -> dict:
    p = ts.stub_params(f"tm_stub_{tag}", w, s, d)
    ly, _, _ = tsl.draw(p, CELL)
    here = run / tag
    here.mkdir(parents=True, exist_ok=True)
    gds, net = here / f"{CELL}.gds", here / f"{CELL}.spice"
    export.write_layout(ly, gds)
    net.write_text(testcells.tm_stub_cell(p, CELL, f"studies/tm_stub_lvs sweep size {tag}", form="lvs"))
    run_lvs(here, gds, net)
    ext, matched = read_back(here / "lvs", tag)
    same = all(abs(ext[k] - v) < TOL_UM for k, v in (("w", w), ("s", s), ("d", d))) and ext["nr_r"] == 1
    return {"tag": tag, "w": w, "s": s, "d": d, "ext": ext, "same": same, "match": matched}


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = pathlib.Path(argv[1]).resolve()
    rows = [run_one(run, *sz) for sz in sizes()]
    print("| size | w drawn (um) | s drawn (um) | d drawn (um) | w extracted (um) | s extracted (um) | d extracted (um)"
          " | nr_r | sizes equal | netlists match |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        e = r["ext"]
        print(f"| {r['tag']} | {r['w']:g} | {r['s']:g} | {r['d']:g} | {e['w']:g} | {e['s']:g} | {e['d']:g}"
              f" | {e['nr_r']:g} | {'yes' if r['same'] else 'NO'} | {'yes' if r['match'] else 'NO'} |")
    return 0 if all(r["same"] and r["match"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
