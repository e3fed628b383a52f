# -----------------------------------------------------------------------------
# guard_ring.py  layout check: every device inside its tap ring
# -----------------------------------------------------------------------------
"""Guard-ring layout check: every npn13G2 and every MOS of a cell lies inside a closed,
contacted tap ring of the right kind, on the right net. Reads the GDS with klayout.db.

Devices (flattened top cell):
- npn13G2: one per TRANS marker holding emitter windows; its emitter windows must be ringed.
- MOS: one per Activ island under GatPoly; pmos where its channel lies in NWell, else nmos.
Rings: Activ islands touching no GatPoly and no EmWind, leaving out the Activ that a device's
own cell draws (the npn13G2 PCell's diffusion ring); p-tap when wholly under pSD and clear of
NWell, n-tap when in NWell and clear of pSD. A ring is closed when the device lies in one of
its holes; a gap leaves no hole.
A ring qualifies for a device when it is
- of the right kind: p-tap around an npn13G2 or nmos, n-tap around a pmos, whose NWell is also
  the pmos's;
- contacted: Cont on it under Metal1, every point of the ring within CONTACT_REACH_UM of one
  (half of LU.b, the latch-up rule's 20 um to a tie);
- on the right net, traced through Cont, Metal1 ... TopMetal2 to the top cell's labels: a p-tap
  ring on a net labelled with a --p-net name (GND unless named); an n-tap ring on a net
  labelled with an --n-net name, or on a source or drain net of a pmos inside the same ring
  (a well tied to one of its own devices; the check cannot tell source from drain).

Prints one line per device and a verdict. Exit 0 when every device is ringed; 1 when any is
not, or the cell has no device (nothing checked is no pass); 2 when the GDS cannot be read.

    python -m sg13pa.checks.guard_ring build/gds/t_guard_ring.gds [--top CELL] [--p-net GND] [--n-net VCC]
"""
from __future__ import annotations

import argparse
import dataclasses
import pathlib
import sys

import klayout.db as db

from ..tech.layers import layer

CONTACT_REACH_UM = 10.0
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
SAYS = "outside a guard ring"


class CheckError(Exception):
    """The check cannot run: an unreadable GDS, no top cell, a layer the kit does not name."""


@dataclasses.dataclass
class Device:
    kind: str              # npn13G2, nmos, pmos
    where: db.DBox         # for the report
    footprint: db.Region   # what must lie inside the ring (emitter windows, or the MOS diffusion)
    channel: db.Region     # MOS: the channel; npn: the emitter windows


@dataclasses.dataclass
class Verdict:
    device: Device
    ok: bool
    text: str


def _read(path: pathlib.Path, top: str | None) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise CheckError(f"{path}: not a readable GDS ({str(e).splitlines()[0]})") from None
    if top is not None:
        cell = ly.cell(top)
        if cell is None:
            raise CheckError(f"{path}: no cell named {top}")
        return ly, cell
    tops = list(ly.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells; name one with --top")
    return ly, ly.cell(tops[0])


class Cell:
    """Flat regions of one cell and the Activ its device cells draw."""

    def __init__(self, ly: db.Layout, top: db.Cell):
        self.ly, self.top = ly, top
        self.dbu = ly.dbu
        self.own_activ = self._device_activ()

    def index(self, name: str, purpose: str = "drawing") -> int | None:
        return self.ly.find_layer(*layer(name, purpose))

    def region(self, name: str, purpose: str = "drawing") -> db.Region:
        li = self.index(name, purpose)
        if li is None:
            return db.Region()
        r = db.Region(self.top.begin_shapes_rec(li))
        r.merged_semantics = True
        return r.merged()

    def labels(self) -> list[tuple[str, str, db.Point]]:
        """(net, metal, position) of every label or pin text of the top cell on a metal."""
        out = []
        for m in METALS:
            for purpose in ("label", "pin"):
                li = self.index(m, purpose)
                if li is None:
                    continue
                for sh in self.top.shapes(li).each():
                    if sh.is_text():
                        out.append((sh.text.string, m, sh.text.trans.disp.to_p()))
        return out

    def _own(self, cell: db.Cell, name: str) -> db.Region:
        li = self.index(name)
        return db.Region() if li is None else db.Region(cell.shapes(li))

    def _device_activ(self) -> db.Region:
        """Activ drawn by leaf cells that hold a device (a TRANS marker, emitter windows, or Activ
        under their own GatPoly): the npn13G2 PCell's own diffusion ring is no guard ring."""
        cells = {c.cell_index() for c in self.ly.each_cell()
                 if c.cell_index() != self.top.cell_index() and c.child_instances() == 0
                 and (not self._own(c, "TRANS").is_empty() or not self._own(c, "EmWind").is_empty()
                      or not (self._own(c, "Activ") & self._own(c, "GatPoly")).is_empty())}
        out = db.Region()
        li = self.index("Activ")
        if li is None or not cells:
            return out
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            if it.cell_index() in cells and it.shape().polygon is not None:
                out.insert(it.shape().polygon.transformed(it.trans()))
            it.next()
        return out.merged()


def devices(c: Cell) -> list[Device]:
    activ, gat, nwell = c.region("Activ"), c.region("GatPoly"), c.region("NWell")
    emw, trans = c.region("EmWind"), c.region("TRANS")
    out = []
    groups = [db.Region(p) for p in trans.interacting(emw).each()]
    loose = emw.not_interacting(trans)
    groups += [db.Region(p) for p in loose.each()]
    for g in groups:
        windows = emw & g if not (emw & g).is_empty() else g
        out.append(Device("npn13G2", windows.bbox().to_dtype(c.dbu), windows, windows))
    for isl in activ.interacting(gat).each():
        r = db.Region(isl)
        ch = r & gat
        kind = "pmos" if not (ch & nwell).is_empty() else "nmos"
        out.append(Device(kind, r.bbox().to_dtype(c.dbu), r, ch))
    out.sort(key=lambda d: (d.where.bottom, d.where.left, d.kind))
    return out


class Rings:
    """Tap islands of both kinds, with connectivity for their nets."""

    def __init__(self, c: Cell):
        self.c = c
        activ, gat, psd, nwell = c.region("Activ"), c.region("GatPoly"), c.region("pSD"), c.region("NWell")
        taps = (activ - c.own_activ).not_interacting(gat).not_interacting(c.region("EmWind"))
        self.nwell = nwell
        self.by_kind = {"p": taps.inside(psd).not_interacting(nwell), "n": taps.inside(nwell).not_interacting(psd)}
        self.cont, self.m1 = c.region("Cont"), c.region("Metal1")
        self._l2n = self._connect(c)
        self._facts: dict = {}
        self._labels = c.labels()

    def _connect(self, c: Cell) -> db.LayoutToNetlist:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(c.ly, c.top, []))
        l2n.threads = 1

        def mk(name):
            li = c.index(name)
            return l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)

        activ, gat = mk("Activ"), mk("GatPoly")
        diff = activ - gat                   # S and D apart; taps whole
        l2n.register(diff, "diff")
        cont = mk("Cont")
        metals = [mk(m) for m in METALS]
        cuts = [mk(v) for v in CUTS]
        for r in [diff, cont] + metals:
            l2n.connect(r)
        l2n.connect(diff, cont)
        l2n.connect(cont, metals[0])
        for k, v in enumerate(cuts):
            l2n.connect(metals[k], v)
            l2n.connect(v, metals[k + 1])
        l2n.extract_netlist()
        self._diff, self._metals = diff, dict(zip(METALS, metals))
        return l2n

    def _net_at(self, region, p: db.Point):
        net = self._l2n.probe_net(region, db.DPoint(p.x * self.c.dbu, p.y * self.c.dbu))
        return None if net is None else net.cluster_id

    def facts(self, poly: db.Polygon) -> dict:
        """Size, contacts under Metal1, reach, net and labels of one ring; computed once."""
        key = str(poly)
        if key not in self._facts:
            ring = db.Region(poly)
            cts = self.cont.inside(ring) & self.m1
            far = not cts.is_empty() and not (ring - cts.sized(int(round(CONTACT_REACH_UM / self.c.dbu)))).is_empty()
            cluster = self.net_of(ring)
            self._facts[key] = {"region": ring, "size": _size(poly, self.c.dbu), "contacts": cts.count(),
                                "far": far, "cluster": cluster, "names": self.labels_on(cluster)}
        return self._facts[key]

    def net_of(self, ring: db.Region):
        """Cluster of the ring's diffusion, probed at a contact on it (None if uncontacted)."""
        on = self.cont.inside(ring)
        if on.is_empty():
            return None
        return self._net_at(self._diff, next(on.each()).bbox().center())

    def labels_on(self, cluster) -> list[str]:
        names = set()
        for name, metal, pos in self._labels:
            if cluster is not None and self._net_at(self._metals[metal], pos) == cluster:
                names.add(name)
        return sorted(names)

    def device_nets(self, devs: list[Device]) -> set:
        """Clusters of the MOS sources and drains, probed at their contacts."""
        out = set()
        for dev in devs:
            sd = dev.footprint - dev.channel
            out |= {self._net_at(self._diff, c.bbox().center()) for c in self.cont.inside(sd).each()}
        return out - {None}


def _hole_holding(poly: db.Polygon, footprint: db.Region) -> bool:
    for k in range(poly.holes()):
        hole = db.Region(db.Polygon(list(poly.each_point_hole(k))))
        if (footprint - hole).is_empty():
            return True
    return False


def _size(poly: db.Polygon, dbu: float) -> str:
    b = poly.bbox().to_dtype(dbu)
    return f"{b.width():.2f} x {b.height():.2f} um"


def judge(dev: Device, rings: Rings, p_nets: list[str], n_nets: list[str], devs: list[Device]) -> Verdict:
    dbu = rings.c.dbu
    kind = "n" if dev.kind == "pmos" else "p"
    other = "p" if kind == "n" else "n"
    taps = list(rings.by_kind[kind].each())
    around = [p for p in taps if _hole_holding(p, dev.footprint)]
    open_ = [p for p in taps if p not in around and dev.footprint.bbox().inside(p.bbox())]
    gap = [f"a {kind}-tap diffusion {_size(p, dbu)} around it does not close (a gap)" for p in open_]
    if not around:
        if gap:
            why = "; ".join(gap)
        elif any(_hole_holding(p, dev.footprint) for p in rings.by_kind[other].each()):
            why = f"only an {other}-tap ring around it; it needs a {kind}-tap ring"
        else:
            why = f"no {kind}-tap ring around it"
        return Verdict(dev, False, why)
    around.sort(key=lambda p: p.bbox().area())
    reasons = []
    for poly in around:
        f = rings.facts(poly)
        size, cts = f["size"], f["contacts"]
        if cts == 0:
            reasons.append(f"{kind}-tap ring {size} has no contacts under Metal1")
            continue
        if f["far"]:
            reasons.append(f"{kind}-tap ring {size} has parts over {CONTACT_REACH_UM:g} um from a contact")
            continue
        ring = f["region"]
        if kind == "n":
            wells = [w for w in rings.nwell.each() if not (db.Region(w) & dev.channel).is_empty()]
            if not any(not (db.Region(w) & ring).is_empty() for w in wells):
                reasons.append(f"n-tap ring {size} is not in the pmos's NWell")
                continue
        cluster, names = f["cluster"], f["names"]
        wanted = p_nets if kind == "p" else n_nets
        hit = [n for n in names if n in wanted]
        if hit:
            return Verdict(dev, True, f"in {kind}-tap ring {size} on {hit[0]}, {cts} contacts")
        if kind == "n" and cluster is not None:
            inside = [d for d in devs if d.kind == "pmos" and _hole_holding(poly, d.footprint)]
            if cluster in rings.device_nets(inside):
                return Verdict(dev, True, f"in n-tap ring {size} on a source/drain net of its pmos set"
                                          f"{' ' + names[0] if names else ' (unlabelled)'}, {cts} contacts")
        on = ", ".join(names) if names else "an unlabelled net"
        need = list(wanted) + (["a source/drain net of a pmos inside it"] if kind == "n" else [])
        reasons.append(f"{kind}-tap ring {size} is on {on}, not on {' or '.join(need) or 'a named net'}")
    return Verdict(dev, False, "; ".join(reasons + gap))


def check(path: pathlib.Path, top: str | None = None, p_nets=("GND",), n_nets=()) -> tuple[str, list[Verdict]]:
    ly, cell = _read(path, top)
    c = Cell(ly, cell)
    devs = devices(c)
    if not devs:
        return cell.name, []
    rings = Rings(c)
    return cell.name, [judge(d, rings, list(p_nets), list(n_nets), devs) for d in devs]


def report(name: str, verdicts: list[Verdict]) -> tuple[list[str], bool]:
    lines = []
    for v in verdicts:
        w = v.device.where
        at = f"{v.device.kind} at ({w.center().x:.2f}, {w.center().y:.2f}) um"
        lines.append(f"ok    {at}: {v.text}" if v.ok else f"FAIL  {at}: {SAYS}: {v.text}")
    bad = sum(not v.ok for v in verdicts)
    if not verdicts:
        lines.append(f"guard_ring {name}: FAIL, no npn13G2 or MOS device found; nothing was checked")
        return lines, False
    if bad:
        lines.append(f"guard_ring {name}: FAIL, {bad} of {len(verdicts)} devices {SAYS}")
        return lines, False
    lines.append(f"guard_ring {name}: PASS, {len(verdicts)} devices, each in a closed, contacted ring on its net")
    return lines, True


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sg13pa.checks.guard_ring", description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=pathlib.Path)
    ap.add_argument("--top", help="cell to check (default: the only top cell)")
    ap.add_argument("--p-net", action="append", help="net a p-tap ring may be on (repeatable; default GND)")
    ap.add_argument("--n-net", action="append", default=[], help="net an n-tap ring may be on (repeatable)")
    a = ap.parse_args(argv)
    try:
        name, verdicts = check(a.gds, a.top, a.p_net or ["GND"], a.n_net)
    except CheckError as e:
        print(f"guard_ring: ERROR, {e}")
        return 2
    except Exception as e:          # a crash is no verdict
        print(f"guard_ring: ERROR, the check crashed on {a.gds}: {type(e).__name__}: {e}")
        return 2
    lines, ok = report(name, verdicts)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
