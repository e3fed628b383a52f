"""Run a bench deck in two ngspice passes, for signoff's `command` benches of t_wilson_bias.

ngspice's operating point does not converge from scratch with the output groups at VCCO = 2.2 V
(their avalanche and self-heating; gmin and source stepping both fail), while a DC sweep of the
supply from 1.8 V reaches the same point smoothly. Pass 1 sweeps VCC from 1.8 V to {vdd} and
writes every node voltage (wrnodev); pass 2 runs the deck itself with those voltages as .nodeset,
which only guides the solver. The deck is a plain ngspice deck whose supply source is named VCC
and whose own .control does the measuring; pass 2's figure lines are printed.

    python3 -m sg13pa.measure.two_pass benches/prims/wilson_zbias.sp

Signoff sets SIGNOFF_HEADER (models, .temp, .param vdd, seed), SIGNOFF_NETLIST and SIGNOFF_DIR.
A missing variable or file, an ngspice error, or a pass 2 that prints no figure fails (exit 1).
"""
from __future__ import annotations

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
V_START = 1.8                    # the lowest supply of the specification: the sweep's start
V_STEP = 0.05
PASS_TIMEOUT_S = 600             # a pass that has not finished by then has failed: a safety net for a hung solver, set well over the slowest pass seen (about 240 s under a full -j 8 load), not a loop bound
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
ERRORS = ("Error", "error:", "could not be simulated", "simulation(s) aborted")


class RunError(RuntimeError):
    pass


def _env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise RunError(f"{name} is not set: run this as a signoff command bench")
    return v


def _control_include(line: str) -> pathlib.Path | None:
    """The file of an .include that holds a .control section (it belongs to the measuring pass)."""
    m = re.match(r'^\.include\s+"?([^"\s]+)"?', line.strip(), re.I)
    if not m:
        return None
    path = pathlib.Path(m.group(1))
    if not path.is_file():
        raise RunError(f"missing include {path}")
    return path if ".control" in path.read_text().lower() else None


def split_deck(text: str) -> tuple[str, list[str], str]:
    """(title, element lines outside .control, the deck's control sections); .end removed."""
    lines = text.splitlines()
    if not lines:
        raise RunError("empty deck")
    title, body, control, inside = lines[0], [], [], False
    for ln in lines[1:]:
        low = ln.strip().lower()
        if low == ".control":
            inside = True
        if inside or _control_include(ln):
            control.append(ln)
        elif low != ".end":
            body.append(ln)
        if low == ".endc":
            inside = False
    if inside:
        raise RunError("a .control section without .endc")
    if not any(re.match(r"^vcc\s", ln.strip(), re.I) for ln in body):
        raise RunError("the deck has no supply source VCC to sweep")
    return title, body, "\n".join(control)


def pass1(title: str, body: list[str], header: str, netlist: str, vdd: float, nodes_file: pathlib.Path) -> str:
    stop = max(vdd, V_START)
    return "\n".join([f"{title} (pass 1: supply sweep to the operating point)", f".include {header}",
                      f".include {netlist}", *body, ".control", "set num_threads=1",
                      f"dc VCC {V_START} {stop:.4f} {V_STEP}", f"wrnodev {nodes_file}", ".endc", ".end", ""])


def pass2(title: str, body: list[str], control: str, header: str, netlist: str, nodesets: str) -> str:
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, nodesets, control, ".end", ""])


def nodesets(wrnodev_text: str) -> str:
    """wrnodev writes `.ic v(n) = x`; as `.nodeset` the solver starts there without holding it."""
    out = [re.sub(r"^\.ic\s", ".nodeset ", ln) for ln in wrnodev_text.splitlines() if ln.startswith(".ic ")]
    if not out:
        raise RunError("pass 1 wrote no node voltages")
    return "\n".join(out)


def _inline_includes(text: str) -> str:
    """The deck's own includes of control sections, inlined, so that their probes are renamed too."""
    return "\n".join(p.read_text() if (p := _control_include(ln)) else ln for ln in text.splitlines())


def flat_probes(text: str) -> str:
    """Inner nets as the schematic names them, v(x1.xbias.r), as a flat extracted netlist names
    them inside X1: v(x1.xbias_r)."""
    return re.sub(r"v\((x1)\.([A-Za-z0-9_.]+)\)", lambda m: f"v({m.group(1)}.{m.group(2).replace('.', '_')})", text)


def is_flat(netlist_text: str) -> bool:
    """Magic's extraction is flat: the test cell holds no instance of another subcircuit of the file."""
    names = {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    calls = {ln.split()[-1].lower() for ln in netlist_text.splitlines() if ln[:1] and ln[0] in "xX" and "=" not in ln.split()[-1]}
    return not (names & calls)


def _ngspice(deck: pathlib.Path) -> str:
    try:
        r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent,
                           timeout=PASS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish {deck.name} in {PASS_TIMEOUT_S} s") from None
    text = r.stdout + r.stderr
    if r.returncode != 0 or any(e in text for e in ERRORS):
        bad = [ln for ln in text.splitlines() if any(e in ln for e in ERRORS)]
        raise RunError(f"ngspice failed on {deck.name}: {bad[:3] or r.returncode}")
    return r.stdout


def figures(stdout: str) -> list[str]:
    return [ln.strip() for ln in stdout.splitlines() if FIGURE.match(ln.strip())]


def run(deck_path: pathlib.Path) -> list[str]:
    header, netlist, work = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST"), pathlib.Path(_env("SIGNOFF_DIR"))
    vdd = float(_env("SIGNOFF_VDD"))
    for p in (deck_path, pathlib.Path(header), pathlib.Path(netlist)):
        if not p.is_file():
            raise RunError(f"missing file {p}")
    title, body, control = split_deck(deck_path.read_text().replace("$ROOT", str(ROOT)))
    nodes = work / "pass1.nodes"
    d1, d2 = work / "pass1.sp", work / "pass2.sp"
    d1.write_text(pass1(title, body, header, netlist, vdd, nodes))
    _ngspice(d1)
    if not nodes.is_file():
        raise RunError("pass 1 wrote no node file")
    if is_flat(pathlib.Path(netlist).read_text()):     # the deck's own probes only, not pass 1's node names
        control = flat_probes(_inline_includes(control))
    d2.write_text(pass2(title, body, control, header, netlist, nodesets(nodes.read_text())))
    figs = figures(_ngspice(d2))
    if not figs:
        raise RunError(f"{deck_path.name}: pass 2 printed no figure")
    return figs


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m sg13pa.measure.two_pass DECK", file=sys.stderr)
        return 2
    try:
        for ln in run(pathlib.Path(args[0])):
            print(ln)
    except (RunError, OSError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
