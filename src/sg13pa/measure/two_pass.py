# -----------------------------------------------------------------------------
# two_pass.py  operating point start and measuring run of a bench
# -----------------------------------------------------------------------------
"""Run a bench deck of t_wilson_bias from a good start, for signoff's `command` benches.

ngspice's VBIC starts every junction at tVcrit = vt ln(vt / (sqrt2 IS)), with the nominal IS and
the run's thermal voltage: 1.21 V at 125 degC, 0.90 V at 27 degC, 0.70 V at -40 degC, where the
units sit at 0.73 to 0.88 V. Above the operating point the first linearisation carries amperes
through a unit and its thermal node runs away, and a node set cannot help, because it fixes the
node voltages but not the junction states. So every npn13G2 unit whose start lies under its
tVcrit is marked off: ngspice then holds it at zero while the node set is pinned and starts it
from the node voltages. A unit whose operating point lies above tVcrit keeps the usual start.

    python3 -m sg13pa.measure.two_pass benches/prims/wilson_zbias.sp

Steps: the operating point from scratch (every unit off, Newton then ngspice's source stepping);
only where that fails to converge, pass 1, a supply sweep from 0 V; then the deck itself from the
node voltages of either, where Newton alone converges. An operating point that fails both ways, an
ngspice error, or a deck that prints no figure fails the run (exit 1). Each step's iteration count,
and how many of the deck's operating points needed ngspice's stepping, go to start.log; the
sha256 of each file the run reads besides signoff's header and netlist to inputs.sha256.
"""
from __future__ import annotations

import dataclasses
import hashlib
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
V_STEP = 0.05                    # pass 1 supply step; 0.1 V steps lost the loop at fast, 125 degC
PASS_TIMEOUT_S = 600             # a safety net for a hung solver, far over any pass seen; not a loop bound
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
ERRORS = ("Error", "error:", "could not be simulated", "simulation(s) aborted")
NO_CONVERGENCE = re.compile(r"could not be simulated|without convergence|stepping failed|"
                            r"Transient op failed|timestep too small|singular matrix", re.I)
STEPPING = re.compile(r"^Note: Starting dynamic gmin stepping", re.M)    # the first of ngspice's fallbacks
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?', re.I | re.M)
ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.M)
HBT_SECTION = re.compile(r"^\.lib\s+\S*cornerHBT\.lib\s+(\S+)\s*$", re.M | re.I)
NPN = "npn13g2"


class RunError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Unit:
    path: str                    # ngspice instance path, e.g. x1.xarr_xq2
    base: str                    # node names as wrnodev writes them
    emitter: str
    nx: int

    def off(self) -> str:
        return f"alter @q.{self.path}.q{NPN}[off]=1"


def _env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise RunError(f"{name} is not set: run this as a signoff command bench")
    return v


# ---- deck text --------------------------------------------------------------

def _control_include(line: str) -> pathlib.Path | None:
    """The file of an .include that holds a .control section (it belongs to the measuring run)."""
    m = INCLUDE.match(line.strip())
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


def _deck(title: str, header: str, netlist: str, body: list[str], *control: str) -> str:
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *control, ".end", ""])


def start_deck(title: str, header: str, netlist: str, body: list[str], units: list[Unit],
               nodes_file: pathlib.Path) -> str:
    """The operating point from scratch: every unit starts at 0 V, under tVcrit, so every one is off."""
    ctl = [".control", "set num_threads=1", "optran 1 0 1 0 0 0", *(u.off() for u in units),
           "op", f"wrnodev {nodes_file}", "rusage totiter", ".endc"]
    return _deck(f"{title} (operating point from scratch)", header, netlist, body, *ctl)


def pass1(title: str, header: str, netlist: str, body: list[str], units: list[Unit], vdd: float,
          nodes_file: pathlib.Path) -> str:
    """The supply sweep from 0 V; at a point where it loses the loop, ngspice's own stepping."""
    ctl = [".control", "set num_threads=1", *(u.off() for u in units),
           f"dc VCC 0 {vdd:.4f} {V_STEP}", f"wrnodev {nodes_file}", "rusage totiter", ".endc"]
    return _deck(f"{title} (pass 1: supply sweep to the operating point)", header, netlist, body, *ctl)


def measure_deck(title: str, header: str, netlist: str, body: list[str], control: str, nodesets: str,
                 off: list[Unit]) -> str:
    """The deck from the node set. Newton converges from it; ngspice's own stepping stays behind it
    for a load point far from the node set (a faulted core) and for a sweep point it loses."""
    ctl = [".control", *(u.off() for u in off), ".endc", control, ".control", "rusage totiter", ".endc"]
    return _deck(title, header, netlist, [*body, nodesets], *ctl)


def nodesets(wrnodev_text: str) -> str:
    """wrnodev writes `.ic v(n) = x`; as `.nodeset` the solver starts there without holding it."""
    out = [re.sub(r"^\.ic\s", ".nodeset ", ln) for ln in wrnodev_text.splitlines() if ln.startswith(".ic ")]
    if not out:
        raise RunError("the operating point wrote no node voltages")
    if any("nan" in ln.lower().split("=")[-1] for ln in out):
        raise RunError("the operating point wrote a node voltage that is not a number")
    return "\n".join(out)


def node_voltages(wrnodev_text: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", wrnodev_text, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


# ---- the units and their start -----------------------------------------------

def npn_units(netlist: pathlib.Path, body: list[str]) -> list[Unit]:
    """Every npn13G2 below the deck's instances, with ngspice's names for it and its nodes."""
    from ..extract.schematic import NetlistError, flatten, read_subckts

    try:
        cells = {k: s.name for k, s in read_subckts(netlist).items()}
        units: list[Unit] = []
        for ln in body:
            words = ln.split()
            if not words or words[0][0].lower() != "x":
                continue
            pos = [w for w in words[1:] if "=" not in w]
            if pos[-1].lower() not in cells:
                continue
            flat = flatten(netlist, cells[pos[-1].lower()], sep=".", kit_only=False)
            if len(flat.ports) != len(pos) - 1:
                raise RunError(f"{words[0]}: {flat.cell} has {len(flat.ports)} ports, got {len(pos) - 1} nets")
            inst = words[0].lower()
            ports = {p: n.lower() for p, n in zip(flat.ports, pos[:-1])}

            def node(n: str) -> str:
                return ports.get(n, "0" if n == "0" else f"{inst}.{n.lower()}")

            for d in flat.devices:
                if d.model.lower() == NPN:
                    nx = int(float({k.lower(): v for k, v in d.params.items()}.get("nx", "1")))
                    units.append(Unit(f"{inst}.{d.name.lower()}", node(d.nets[1]), node(d.nets[2]), nx))
    except NetlistError as e:
        raise RunError(str(e)) from None
    return units


def hbt_section(header_text: str) -> str:
    m = HBT_SECTION.findall(header_text)
    if len(m) != 1:
        raise RunError(f"the header names {len(m)} sections of cornerHBT.lib, not one")
    return m[0]


def start_voltage_v(temp_c: float, nx: int = 1, corner: str = "hbt_typ") -> float:
    """tVcrit as ngspice's VBIC sets it: the nominal IS of the card, the run's thermal voltage."""
    from ..hand import vbic

    card = vbic.read_card(nx, corner)
    vt = vbic.K_OVER_Q * (temp_c + vbic.T0_K)
    return vt * math.log(vt / (math.sqrt(2.0) * card.p["is"]))


def units_off(units: list[Unit], volts: dict[str, float], vcrit: dict[int, float]) -> list[Unit]:
    """The units whose start VBE lies under their tVcrit: pnjlim leaves their first step alone."""
    out = []
    for u in units:
        vbe = volts.get(u.base, 0.0 if u.base == "0" else math.nan) - volts.get(u.emitter, 0.0 if u.emitter == "0" else math.nan)
        if math.isnan(vbe):
            raise RunError(f"{u.path}: no start voltage for its base {u.base} or emitter {u.emitter}")
        if vbe < vcrit[u.nx]:
            out.append(u)
    return out


# ---- ngspice ------------------------------------------------------------------

def inline_includes(text: str) -> str:
    """The deck's own includes of control sections, inlined, so that their probes are renamed too."""
    return "\n".join(p.read_text() if (p := _control_include(ln)) else ln for ln in text.splitlines())


def flat_probes(text: str) -> str:
    """Inner nets as the schematic names them, v(x1.xbias.r), as a flat extracted netlist names
    them inside X1: v(x1.xbias_r)."""
    return re.sub(r"v\((x1)\.([A-Za-z0-9_.]+)\)", lambda m: f"v({m.group(1)}.{m.group(2).replace('.', '_')})", text)


def is_flat(netlist_text: str) -> bool:
    """An extracted netlist is flat: the test cell holds no instance of another subcircuit of the file."""
    names = {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    calls = {ln.split()[-1].lower() for ln in netlist_text.splitlines() if ln[:1] and ln[0] in "xX" and "=" not in ln.split()[-1]}
    return not (names & calls)


def ngspice(deck: pathlib.Path) -> tuple[int, str]:
    try:
        r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent,
                           timeout=PASS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish {deck.name} in {PASS_TIMEOUT_S} s") from None
    return r.returncode, r.stdout + r.stderr


def failed(code: int, text: str) -> list[str]:
    bad = [ln for ln in text.splitlines() if any(e in ln for e in ERRORS)]
    return bad or ([f"exit {code}"] if code else [])


def iterations(text: str) -> int:
    counts = ITERATIONS.findall(text)
    if not counts:
        raise RunError("ngspice printed no iteration count")
    return int(counts[-1])


def figures(stdout: str) -> list[str]:
    return [ln.strip() for ln in stdout.splitlines() if FIGURE.match(ln.strip())]


RECORD = "inputs.sha256"


def run_record(deck_path: pathlib.Path, deck_text: str) -> str:
    """sha256 and path of every file the run reads beside signoff's header and netlist (the deck,
    its includes, this runner), in sha256sum's form: signoff records no file of a command bench."""
    files = [deck_path, *(pathlib.Path(m) for m in INCLUDE.findall(deck_text)), pathlib.Path(__file__)]
    lines = []
    for f in files:
        f = (ROOT / f if not f.is_absolute() else f).resolve()
        if not f.is_file():
            raise RunError(f"missing file {f}")
        name = f.relative_to(ROOT) if f.is_relative_to(ROOT) else f
        lines.append(f"{hashlib.sha256(f.read_bytes()).hexdigest()}  {name}")
    return "\n".join(lines) + "\n"


def run(deck_path: pathlib.Path) -> list[str]:
    header, netlist, work = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST"), pathlib.Path(_env("SIGNOFF_DIR"))
    vdd, temp = float(_env("SIGNOFF_VDD")), float(_env("SIGNOFF_TEMP"))
    for p in (deck_path, pathlib.Path(header), pathlib.Path(netlist)):
        if not p.is_file():
            raise RunError(f"missing file {p}")
    deck_text = deck_path.read_text().replace("$ROOT", str(ROOT))
    (work / RECORD).write_text(run_record(deck_path, deck_text))
    title, body, control = split_deck(deck_text)
    net_text = pathlib.Path(netlist).read_text()
    units = npn_units(pathlib.Path(netlist), body)
    corner = hbt_section(pathlib.Path(header).read_text())
    vcrit = {nx: start_voltage_v(temp, nx, corner) for nx in {u.nx for u in units}}
    log = [f"units {len(units)}, tVcrit {', '.join(f'Nx={k}: {v:.4f} V' for k, v in sorted(vcrit.items()))} ({corner}, {temp:g} degC)"]

    nodes = work / "start.nodes"
    d0 = work / "start.sp"
    d0.write_text(start_deck(title, header, netlist, body, units, nodes))
    code, text = ngspice(d0)
    bad = failed(code, text)
    if bad and not NO_CONVERGENCE.search(text):
        raise RunError(f"ngspice failed on {d0.name}: {bad[:3]}")
    if not bad and nodes.is_file():
        log.append(f"operating point from scratch: {iterations(text)} iterations")
    else:
        log.append("operating point from scratch: no convergence; pass 1")
        nodes.unlink(missing_ok=True)            # the failed start's voltages are not a start
        d1 = work / "pass1.sp"
        d1.write_text(pass1(title, header, netlist, body, units, vdd, nodes))
        code, text = ngspice(d1)
        if failed(code, text) or not nodes.is_file():
            raise RunError(f"the operating point fails both ways: pass 1 {failed(code, text)[:3]}")
        log.append(f"pass 1: {iterations(text)} iterations")

    start = nodes.read_text()
    off = units_off(units, node_voltages(start), vcrit)
    if is_flat(net_text):            # the deck's own probes only, not the start's node names
        control = flat_probes(inline_includes(control))
    d2 = work / "measure.sp"
    d2.write_text(measure_deck(title, header, netlist, body, control, nodesets(start), off))
    code, text = ngspice(d2)
    bad = failed(code, text)
    if bad:
        raise RunError(f"ngspice failed on {d2.name}: {bad[:3]}")
    steps = len(STEPPING.findall(text))
    log.append(f"measuring run: {len(off)} of {len(units)} units off, {iterations(text)} iterations, "
               f"{steps} operating points fell back to ngspice's stepping")
    (work / "start.log").write_text("\n".join(log) + "\n")
    figs = figures(text)
    if not figs:
        raise RunError(f"{deck_path.name}: the measuring run printed no figure")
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
