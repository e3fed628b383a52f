"""Wiring capacitance of a cell from klayout-pex (`kpex extract --pdk ihp-sg13g2 --2.5D`), in .venv-pex.

kpex runs its own copy of the kit's LVS deck; its nets are renamed to the schematic's through that
run's cross-reference. The MIM plates are the cap_cmim model's, not wiring, but kpex's copy of the
deck extracts no cap_cmim from cmim_array (it reports two bottom-plate ports per unit) and counts
the plates as wiring (1.97 pF on t_cmim_array). So a cell with MIM capacitors goes to kpex without
Vmim (strip_vmim): each top plate is then a floating net that screens TopMetal1 from the bottom
plate, and the stitch drops its capacitors. Capacitors to the substrate come on kpex's substrate
net, the one its LVS ties the substrate to (VSUBS or sub! where there is none).
"""
from __future__ import annotations

import dataclasses
import os
import pathlib
import shutil
import subprocess

import klayout.db as kdb

from ..tech.layers import layer
from .lvs import ToolError, open_lvsdb
from .schematic import NetlistError, si

KPEX = pathlib.Path(".venv-pex/bin/kpex")     # made by `make .venv-pex/.installed`
TIMEOUT_S = 900


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    kind: str                   # "C" or "R"
    a: str                      # kpex net names until renamed
    b: str
    value: float                # F or ohm


@dataclasses.dataclass(frozen=True)
class Kpex:
    elements: tuple[Element, ...]
    ports: tuple[str, ...]
    net_xref: dict[str, str]    # kpex layout net -> schematic net (where its LVS paired them)
    netlist: pathlib.Path


def kpex_exe(root: pathlib.Path) -> pathlib.Path:
    exe = root / KPEX
    if not exe.is_file():
        raise ToolError(f"kpex missing: {exe} (run `make .venv-pex/.installed`)")
    return exe


def strip_vmim(gds: pathlib.Path, out: pathlib.Path) -> pathlib.Path:
    """A copy of the GDS without the vias on the MIM top plates, for kpex."""
    ly = kdb.Layout()
    ly.read(str(gds))
    idx = ly.find_layer(*layer("Vmim", "drawing"))
    if idx is None:
        raise ToolError(f"{gds}: no Vmim layer, but the LVS found cap_cmim")
    ly.clear_layer(idx)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def run(root: pathlib.Path, gds: pathlib.Path, cdl: pathlib.Path, cell: str, out_dir: pathlib.Path,
        mode: str = "CC") -> pathlib.Path:
    """Run kpex; return its SPICE netlist. A missing kpex or klayout, a crash, or no netlist raises."""
    exe = kpex_exe(root)
    if shutil.which("klayout") is None:
        raise ToolError("klayout is not on PATH: kpex runs its LVS in it")
    for p in (gds, cdl):
        if not p.is_file():
            raise ToolError(f"kpex input missing: {p}")
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    cmd = [str(exe.resolve()), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", mode, "--blackbox", "true",
           "--threads", "1", "--gds", str(gds.resolve()), "--schematic", str(cdl.resolve()), "--cell", cell,
           "--out-dir", str(out_dir.resolve()), "--cache-lvs", "false"]
    (out_dir / "command.txt").write_text(" ".join(cmd) + "\n")
    log = out_dir / "kpex_run.log"
    env = dict(os.environ, COLUMNS="200")
    with log.open("w") as f:
        proc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, timeout=TIMEOUT_S, cwd=out_dir, env=env)
    found = sorted(out_dir.glob(f"*__{cell}/{cell}_k25d_pex_netlist.spice"))
    if proc.returncode == 0 and found:
        return found[0]
    csv = sorted(out_dir.glob(f"*__{cell}/{cell}_k25d_pex_netlist.csv"))
    if csv and only_inductor_unmapped(log.read_text(errors="replace")):
        return csv[0]                # kpex maps no inductor: its SPICE writer stops, its CSV is whole
    raise ToolError(f"kpex failed (exit {proc.returncode}) or wrote no netlist; see {log}")


def only_inductor_unmapped(log: str) -> bool:
    """kpex's log names the inductor as the one device class without a model mapping, and no other error."""
    errors = [ln for ln in log.splitlines() if " ERROR " in ln]
    classes = [ln.strip() for ln in log.splitlines() if ln.strip().startswith("- ") and "devices)" in ln]
    return (len(errors) == 1 and "device model mappings" in errors[0]
            and len(classes) == 1 and classes[0].startswith("- inductor ("))


def read_csv(path: pathlib.Path) -> tuple[Element, ...]:
    """Capacitors of kpex's CSV netlist ('Device;Net1;Net2;Capacitance [fF];Resistance [ohm]')."""
    if not path.is_file():
        raise NetlistError(f"kpex CSV netlist missing: {path}")
    lines = [ln.strip() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or not lines[0].startswith("Device;Net1;Net2;Capacitance [fF]"):
        raise NetlistError(f"{path}: not kpex's CSV netlist (header {lines[:1]})")
    out = []
    for no, ln in enumerate(lines[1:], 2):
        f = ln.split(";")
        if len(f) != 5 or not f[0].startswith("C") or f[4]:
            raise NetlistError(f"{path}:{no}: unread line '{ln}'")
        try:
            c_f = float(f[3]) * 1e-15
        except ValueError:
            raise NetlistError(f"{path}:{no}: capacitance '{f[3]}' is not a number") from None
        out.append(Element(f[0], "C", f[1], f[2], c_f))
    if not out:
        raise NetlistError(f"{path}: kpex wrote no capacitor")
    return tuple(out)


def read_netlist(path: pathlib.Path, cell: str) -> tuple[tuple[str, ...], tuple[Element, ...]]:
    """Ports and the Cext / Rext elements of kpex's SPICE netlist; anything unread raises."""
    if not path.is_file():
        raise NetlistError(f"kpex netlist missing: {path}")
    ports: tuple[str, ...] | None = None
    elements: list[Element] = []
    ended = False
    logical: list[tuple[int, str]] = []
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{no}: continuation line with nothing before it")
            logical[-1] = (logical[-1][0], f"{logical[-1][1]} {line[1:].strip()}")
        else:
            logical.append((no, line))
    for no, line in logical:
        w = line.split()
        key = w[0].upper()
        if key == ".SUBCKT":
            if len(w) < 2 or w[1] != cell:
                raise NetlistError(f"{path}:{no}: expected .SUBCKT {cell}, got '{line}'")
            ports = tuple(w[2:])
        elif key == ".ENDS":
            ended = True
        elif key.startswith("X"):
            continue                            # devices: taken from the kit's LVS instead
        elif key[0] in "CR" and (key.startswith("CEXT") or key.startswith("REXT")):
            if len(w) != 4:
                raise NetlistError(f"{path}:{no}: unread element '{line}'")
            elements.append(Element(w[0], key[0], w[1], w[2], si(w[3], f"{path}:{no}")))
        else:
            raise NetlistError(f"{path}:{no}: unread line '{line}'")
    if ports is None or not ended:
        raise NetlistError(f"{path}: no complete .SUBCKT {cell} ... .ENDS")
    if not any(e.kind == "C" for e in elements):
        raise NetlistError(f"{path}: kpex wrote no capacitor for {cell}")
    return ports, tuple(elements)


def read_xref(lvsdb: pathlib.Path, cell: str) -> dict[str, str]:
    """kpex layout net -> schematic net, for the nets its LVS paired."""
    l2n = open_lvsdb(lvsdb, "kpex LVS database")      # kept: the cross-reference lives in it
    xref = l2n.xref()
    if xref is None:
        raise NetlistError(f"{lvsdb}: no cross-reference")
    out: dict[str, str] = {}
    for cp in xref.each_circuit_pair():
        if cp.first() is None or cp.first().name != cell:
            continue
        for p in xref.each_net_pair(cp):
            if p.first() is not None and p.second() is not None:
                out[p.first().expanded_name()] = p.second().name
    return out


def read(netlist: pathlib.Path, cell: str) -> Kpex:
    if netlist.suffix == ".csv":
        ports, elements = (), read_csv(netlist)
    else:
        ports, elements = read_netlist(netlist, cell)
    lvsdb = netlist.parent / f"{cell}.lvsdb.gz"
    return Kpex(elements, ports, read_xref(lvsdb, cell), netlist)
