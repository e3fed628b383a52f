# -----------------------------------------------------------------------------
# parts.py  time t_wilson_bias's bench decks, part by part
# -----------------------------------------------------------------------------
"""python3 parts.py LABEL RUN_DIR > parts_LABEL.csv

RUN_DIR is a sign-off run's folder (build/signoff/prims). For each bench of t_wilson_bias at the
five named corner points, every ngspice deck that run left in the point's folder is run again, one
at a time on one thread: pass1.sp and pass2.sp (the two-pass runner), or start.sp, pass1.sp where
it exists, and measure.sp. A control block appended to a copy of each deck prints ngspice's
iteration count. Wall time is the ngspice process's; it includes parsing the kit's model files.
A missing folder or deck, an ngspice error or a deck with no iteration count fails.
"""
import csv
import os
import pathlib
import re
import subprocess
import sys
import time

POINTS = [("typ", 27, 2.0), ("slow", 125, 1.8), ("fast", -40, 2.2), ("fast", 125, 2.2),
          ("slowhbt_fastpassive", 125, 1.8)]
BENCHES = ["wilson_dc", "wilson_zbias", "wilson_loop"]
STAGES = ["start.sp", "pass1.sp", "pass2.sp", "measure.sp"]
FALLBACK = re.compile(r"^Note: Starting dynamic gmin stepping", re.M)


def run(deck: pathlib.Path, spice_dir: pathlib.Path) -> tuple[float, int, int]:
    text = deck.read_text()
    end = text.rstrip().rfind("\n.end")
    if end < 0:
        raise SystemExit(f"error: {deck} has no .end")
    copy = deck.with_name(f"timed_{deck.name}")
    copy.write_text(text[:end] + "\n.control\nrusage totiter\n.endc\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice_dir))
    t0 = time.monotonic()
    r = subprocess.run(["ngspice", "-b", copy.name], cwd=deck.parent, capture_output=True, text=True, env=env)
    wall = time.monotonic() - t0
    out = r.stdout + r.stderr
    its = re.findall(r"^Total iterations = (\d+)", out, re.M)
    if r.returncode != 0 or not its:
        raise SystemExit(f"error: {copy} failed (exit {r.returncode}, iterations {its})")
    return wall, int(its[-1]), len(FALLBACK.findall(out))


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    label, root = argv[0], pathlib.Path(argv[1])
    spice_dir = root / "spice"
    if not (spice_dir / ".spiceinit").is_file():
        raise SystemExit(f"error: no {spice_dir}/.spiceinit")
    w = csv.writer(sys.stdout)
    w.writerow(["run", "bench", "point", "part", "wall_s", "iterations", "fallbacks"])
    for bench in BENCHES:
        for corner, temp, vdd in POINTS:
            folder = root / "spec" / bench / f"{corner}_temp_{temp}_vdd_{vdd}"
            decks = [folder / s for s in STAGES if (folder / s).is_file()]
            if not decks:
                raise SystemExit(f"error: no deck in {folder}")
            for deck in decks:
                wall, its, fallbacks = run(deck, spice_dir)
                w.writerow([label, bench, f"{corner} {temp} degC {vdd} V", deck.stem, f"{wall:.2f}", its, fallbacks])
                sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
