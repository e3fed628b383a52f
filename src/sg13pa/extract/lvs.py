"""The kit's KLayout LVS on a cell: its extracted devices and the cross-reference to the schematic.

Run as `run_lvs.py --no_simplify` on the flattened CDL (sg13pa.extract.cdl), so that every drawn
device stays one device and pairs with one schematic device by name. The extracted netlist and the
cross-reference are read from the run's LVS database (klayout.db.LayoutVsSchematic).
"""
from __future__ import annotations

import dataclasses
import pathlib
import shutil
import subprocess
import sys

import klayout.db as kdb

from ..tech.kit import kit_file
from .schematic import NetlistError

RUN_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
TIMEOUT_S = 600


class ToolError(RuntimeError):
    """A tool the extraction calls is missing, failed, or left no output."""


@dataclasses.dataclass(frozen=True)
class LayoutDevice:
    name: str                         # the deck's name, e.g. $12
    model: str                        # device class, e.g. npn13G2
    terminals: dict[str, str]         # terminal -> layout net
    params: dict[str, float]          # the deck's units: um for sizes


@dataclasses.dataclass(frozen=True)
class Lvs:
    cell: str
    devices: tuple[LayoutDevice, ...]
    device_xref: dict[str, str]       # layout device -> schematic device
    net_xref: dict[str, str]          # layout net -> schematic net
    lvsdb: pathlib.Path


def run(gds: pathlib.Path, cdl: pathlib.Path, cell: str, run_dir: pathlib.Path) -> pathlib.Path:
    """Run the deck; return the LVS database. A missing klayout, crash or no database raises."""
    if shutil.which("klayout") is None:
        raise ToolError("klayout is not on PATH: the kit's LVS deck runs in it")
    for p in (gds, cdl):
        if not p.is_file():
            raise ToolError(f"LVS input missing: {p}")
    script = kit_file(RUN_LVS)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [sys.executable, str(script), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
           f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", "--no_simplify"]
    (run_dir / "command.txt").write_text(" ".join(cmd) + "\n")
    log = run_dir / "run_lvs.log"
    with log.open("w") as f:
        proc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, timeout=TIMEOUT_S, cwd=run_dir)
    db = run_dir / f"{cell}.lvsdb"
    if not db.is_file():
        raise ToolError(f"the kit's LVS wrote no {db.name} (exit {proc.returncode}); see {log}")
    return db


def _shorted(d: kdb.Device) -> bool:
    """A drawn dummy: every terminal but the substrate on one net (rppd row ends, A to A)."""
    cls = d.device_class()
    bulk = {"B"} if isinstance(cls, kdb.DeviceClassMOS4Transistor) else {"S"} if cls.name.startswith("npn") else set()
    nets = [d.net_for_terminal(t.id()) for t in cls.terminal_definitions()
            if not t.name.endswith("_sub") and t.name not in bulk]
    return None not in nets and len({n.expanded_name() for n in nets}) == 1


def _only_dummies(xref, pair, dummies: set[str]) -> bool:
    """The compare failed only on layout dummies the schematic does not list (signoff's LVS drops
    them too): every other device matched, and every net has its schematic net."""
    for p in xref.each_device_pair(pair):
        if p.status() != kdb.NetlistCrossReference.Match and not (
                p.second() is None and p.first() is not None and p.first().expanded_name() in dummies):
            return False
    if any(p.status() != kdb.NetlistCrossReference.Match for p in xref.each_pin_pair(pair)):
        return False
    return all(p.first() is not None and p.second() is not None for p in xref.each_net_pair(pair))


def open_lvsdb(lvsdb: pathlib.Path, what: str) -> kdb.LayoutVsSchematic:
    """A KLayout LVS database (.lvsdb or .lvsdb.gz); a missing or unreadable one raises."""
    if not lvsdb.is_file():
        raise NetlistError(f"{what} missing: {lvsdb}")
    l2n = kdb.LayoutVsSchematic()
    try:
        l2n.read(str(lvsdb))
    except RuntimeError as e:
        raise NetlistError(f"{lvsdb}: unreadable LVS database: {e}") from None
    return l2n


def read(lvsdb: pathlib.Path, cell: str) -> Lvs:
    """Extracted devices and the cross-reference; a mismatch or an unpaired device raises, but for
    drawn shorted dummies that the schematic leaves out, which are dropped."""
    l2n = open_lvsdb(lvsdb, "LVS database")
    layout = l2n.netlist()
    circ = layout.circuit_by_name(cell) if layout is not None else None
    xref = l2n.xref()
    if circ is None or xref is None:
        raise NetlistError(f"{lvsdb}: no circuit {cell} or no cross-reference in the LVS database")
    pair = next((cp for cp in xref.each_circuit_pair() if cp.first() and cp.first().name == circ.name), None)
    if pair is None or pair.second() is None:
        raise NetlistError(f"{lvsdb}: {cell} is not paired with a schematic circuit")
    dummies = {p.first().expanded_name() for p in xref.each_device_pair(pair)
               if p.second() is None and p.first() is not None and _shorted(p.first())}
    if pair.status() != kdb.NetlistCrossReference.Match and not _only_dummies(xref, pair, dummies):
        bad = [f"{(p.first() and p.first().expanded_name())} / {(p.second() and p.second().expanded_name())}"
               for p in list(xref.each_net_pair(pair)) + list(xref.each_device_pair(pair))
               if p.status() != kdb.NetlistCrossReference.Match]
        raise NetlistError(f"{lvsdb}: layout and schematic of {cell} do not match (layout / schematic: "
                           f"{', '.join(bad[:8])}{' ...' if len(bad) > 8 else ''})")
    nets = {p.first().expanded_name(): p.second().name for p in xref.each_net_pair(pair)
            if p.first() is not None and p.second() is not None}
    devs = {p.first().expanded_name(): p.second().name for p in xref.each_device_pair(pair)
            if p.first() is not None and p.second() is not None}
    devices = []
    for d in circ.each_device():
        if d.expanded_name() in dummies:
            continue
        cls = d.device_class()
        terms = {}
        for t in cls.terminal_definitions():
            n = d.net_for_terminal(t.id())
            if n is None:
                raise NetlistError(f"{lvsdb}: device {d.expanded_name()} terminal {t.name} is unconnected")
            terms[t.name] = n.expanded_name()
        params = {p.name: d.parameter(p.name) for p in cls.parameter_definitions()}
        devices.append(LayoutDevice(d.expanded_name(), cls.name, terms, params))
    if not devices:
        raise NetlistError(f"{lvsdb}: the kit's LVS extracted no device in {cell}")
    unpaired = [d.name for d in devices if d.name not in devs]
    if unpaired:
        raise NetlistError(f"{lvsdb}: layout devices without a schematic device: {', '.join(unpaired)}")
    return Lvs(cell, tuple(devices), devs, nets, lvsdb)
