# -----------------------------------------------------------------------------
# guard_ring.py  layout check: every device inside its tap ring
# -----------------------------------------------------------------------------
"""Guard-ring layout check: every npn13G2 and every MOS of a cell lies inside a closed,
contacted tap ring of the right kind, on the right net. Reads the GDS with klayout.db and the
cell's schematic netlist.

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
- on the right net, traced through Cont, Metal1 ... TopMetal2 to the top cell's labels, every
  label on it allowed: a p-tap ring's labels are --p-net names (GND unless named). An n-tap
  ring passes when its labels are --n-net names; otherwise the schematic decides. Its labels
  must then be bulk nets of the schematic's sg13_lv_pmos, and the net must match such a bulk
  net by its MOS connections (see Matcher), which is all that an unlabelled ring is judged by.
  A pmos with neither an --n-net label nor a schematic is not passed.

Prints one line per device and a verdict. Exit 0 when every device is ringed; 1 when any is
not, or the cell has no device (nothing checked is no pass); 2 when the GDS or the netlist
cannot be read. The schematic is --netlist, else build/netlist/CELL.spice when the GDS is
build/gds/CELL.gds and that file is there.

    python -m sg13pa.checks.guard_ring build/gds/t_guard_ring.gds [--top CELL] [--netlist SPICE]
        [--p-net GND] [--n-net VCC]
"""
from __future__ import annotations

import argparse
import dataclasses
import pathlib

import klayout.db as db

from ..extract.schematic import NetlistError, flatten
from ..tech.layers import layer

CONTACT_REACH_UM = 10.0
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
SAYS = "outside a guard ring"
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class CheckError(Exception):
    """The check cannot run: an unreadable GDS or netlist, no top cell, a layer the kit does not name."""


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
    """Flat regions of one cell, its top-level labels, and the Activ its device cells draw."""

    def __init__(self, ly: db.Layout, top: db.Cell):
        self.ly, self.top = ly, top
        self.dbu = ly.dbu
        self.labels = self._labels()
        self.own_activ = self._device_activ()
        # Flat from here on, so that every net is a net of the top cell and clusters compare.
        top.flatten(-1, True)

    def index(self, name: str, purpose: str = "drawing") -> int | None:
        return self.ly.find_layer(*layer(name, purpose))

    def region(self, name: str, purpose: str = "drawing") -> db.Region:
        li = self.index(name, purpose)
        if li is None:
            return db.Region()
        r = db.Region(self.top.begin_shapes_rec(li))
        r.merged_semantics = True
        return r.merged()

    def _labels(self) -> list[tuple[str, str, db.Point]]:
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


class Schematic:
    """The cell's schematic, flattened: its pmos bulk nets and its MOS devices for matching."""

    def __init__(self, path: pathlib.Path, cell: str):
        try:
            flat = flatten(path, cell)
        except NetlistError as e:
            raise CheckError(f"schematic netlist: {e}") from None
        self.mos = []                       # (kind, {role: {net}}), bulk kept for pmos only
        for d in flat.devices:
            kind = MOS_MODELS.get(d.model)
            if kind is None:
                continue
            drain, gate, source, bulk = d.nets
            terms = {"sd": {drain, source}, "g": {gate}}
            if kind == "pmos":
                terms["b"] = {bulk}
            self.mos.append((kind, terms))
        self.bulk = sorted({net for kind, terms in self.mos if kind == "pmos" for net in terms["b"]})


def _refine(nets: dict, devs: list) -> dict:
    """Colour refinement of the bipartite net/device graph: a net's colour is its start colour
    and the colours of the devices on it by terminal role, a device's the colours of its nets.
    Rounds go on until the partition stops splitting, at most one round per net."""
    color = dict(nets)
    on = {n: [] for n in nets}
    for k, (_, terms) in enumerate(devs):
        for role, ns in terms.items():
            for n in ns:
                on[n].append((k, role))

    def canon(sigs: dict) -> dict:
        index = {s: i for i, s in enumerate(sorted(set(sigs.values()), key=repr))}
        return {key: index[s] for key, s in sigs.items()}

    color = canon(color)
    for _ in range(len(nets) + 1):
        dev = canon({k: (kind, tuple(sorted((role, color[n]) for role, ns in terms.items() for n in ns)))
                     for k, (kind, terms) in enumerate(devs)})
        new = canon({n: (color[n], tuple(sorted((dev[k], role) for k, role in on[n]))) for n in nets})
        if len(set(new.values())) == len(set(color.values())):
            break
        color = new
    return color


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
        self._labels = c.labels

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
        for r in [diff, gat, cont] + metals:
            l2n.connect(r)
        l2n.connect(diff, cont)
        l2n.connect(gat, cont)
        l2n.connect(cont, metals[0])
        for k, v in enumerate(cuts):
            l2n.connect(metals[k], v)
            l2n.connect(v, metals[k + 1])
        l2n.extract_netlist()
        self._diff, self._gat, self._metals = diff, gat, dict(zip(METALS, metals))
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

    def mos_terminals(self, dev: Device) -> dict:
        """Nets of a MOS island: one probe per source/drain strip and per gate finger; for a pmos
        also the nets of the contacted n-tap rings in its NWell (its bulk)."""
        sd = set()
        for strip in (dev.footprint - dev.channel).each():
            on = self.cont.inside(db.Region(strip))
            if not on.is_empty():
                sd.add(self._net_at(self._diff, next(on.each()).bbox().center()))
        gate = {self._net_at(self._gat, p.bbox().center()) for p in dev.channel.each()}
        terms = {"sd": sd - {None}, "g": gate - {None}}
        if dev.kind == "pmos":
            wells = self.nwell.interacting(dev.channel)
            rings = self.by_kind["n"].interacting(wells)
            terms["b"] = {self.net_of(db.Region(p)) for p in rings.each()} - {None}
        return terms


class Matcher:
    """Layout nets matched to schematic nets by their MOS connections: source/drain, gate, and
    a pmos's bulk (in the layout, the n-tap rings in its NWell). npn13G2, resistors, capacitors
    and the nmos bulk are left out on both sides. Labelled nets start from their names, so a
    layout net only matches a schematic net of the same name."""

    def __init__(self, rings: Rings, devs: list[Device], schematic: Schematic):
        nets: dict = {}
        graph = []
        layout_names = {name for name, _, _ in rings.c.labels}
        for dev in devs:
            if dev.kind == "npn13G2":
                continue
            terms = {role: {("layout", n) for n in ns} for role, ns in rings.mos_terminals(dev).items()}
            graph.append((dev.kind, terms))
            for ns in terms.values():
                for key in ns:
                    if key not in nets:
                        names = rings.labels_on(key[1])
                        nets[key] = ("named", *names) if names else ("unnamed",)
        for kind, terms in schematic.mos:
            terms = {role: {("schematic", n) for n in ns} for role, ns in terms.items()}
            graph.append((kind, terms))
            for ns in terms.values():
                for key in ns:
                    nets.setdefault(key, ("named", key[1]) if key[1] in layout_names else ("unnamed",))
        self.color = _refine(nets, graph)

    def candidates(self, cluster) -> list[str]:
        want = self.color.get(("layout", cluster))
        return sorted(n for side, n in self.color if side == "schematic" and self.color[(side, n)] == want)


def _hole_holding(poly: db.Polygon, footprint: db.Region) -> bool:
    for k in range(poly.holes()):
        hole = db.Region(db.Polygon(list(poly.each_point_hole(k))))
        if (footprint - hole).is_empty():
            return True
    return False


def _size(poly: db.Polygon, dbu: float) -> str:
    b = poly.bbox().to_dtype(dbu)
    return f"{b.width():.2f} x {b.height():.2f} um"


def _net_verdict(kind: str, size: str, f: dict, p_nets: list[str], n_nets: list[str],
                 schematic: Schematic | None, matcher) -> tuple[bool, str]:
    """Whether a contacted ring's net is allowed, and the words for it."""
    names, cts = f["names"], f["contacts"]
    on = ", ".join(names) if names else "an unlabelled net"
    if kind == "p":
        bad = [n for n in names if n not in p_nets]
        if names and not bad:
            return True, f"in p-tap ring {size} on {on}, {cts} contacts"
        return False, _wrong_names(kind, size, names, bad, " or ".join(p_nets))

    if names and all(n in n_nets for n in names):
        return True, f"in n-tap ring {size} on {on} (--n-net), {cts} contacts"
    if schematic is None:
        return False, (f"n-tap ring {size} is on {on}, and with no schematic netlist"
                       f"{'' if n_nets else ' and no --n-net'} its net cannot be judged")
    need = [f"--n-net {n}" for n in n_nets] + [f"the schematic's pmos bulk {b}" for b in schematic.bulk]
    bad = [n for n in names if n not in n_nets and n not in schematic.bulk]
    if bad:
        return False, _wrong_names(kind, size, names, bad, " or ".join(need) or "a pmos bulk net (the schematic has no pmos)")
    found = matcher.candidates(f["cluster"])
    if not found:
        return False, f"n-tap ring {size} is on {on}, which matches no pmos bulk net of the schematic by its MOS connections"
    return True, f"in n-tap ring {size} on {on}, matched to the schematic's pmos bulk {', '.join(found)}, {cts} contacts"


def _wrong_names(kind: str, size: str, names: list[str], bad: list[str], need: str) -> str:
    if not names:
        return f"{kind}-tap ring {size} is on an unlabelled net, not on {need}"
    if len(names) == 1:
        return f"{kind}-tap ring {size} is on {names[0]}, not on {need}"
    return f"{kind}-tap ring {size} joins the labelled nets {', '.join(names)} (a short), and {', '.join(bad)} is not {need}"


def judge(dev: Device, rings: Rings, p_nets: list[str], n_nets: list[str],
          schematic: Schematic | None = None, matcher=None) -> Verdict:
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
        if kind == "n":
            wells = rings.nwell.interacting(dev.channel)
            if not wells.interacting(f["region"]).count():
                reasons.append(f"n-tap ring {size} is not in the pmos's NWell")
                continue
        ok, text = _net_verdict(kind, size, f, p_nets, n_nets, schematic, matcher)
        if ok:
            return Verdict(dev, True, text)
        reasons.append(text)
    return Verdict(dev, False, "; ".join(reasons + gap))


def check(path: pathlib.Path, top: str | None = None, p_nets=("GND",), n_nets=(),
          netlist: pathlib.Path | None = None) -> tuple[str, list[Verdict]]:
    ly, cell = _read(path, top)
    name = cell.name
    schematic = Schematic(netlist, name) if netlist is not None else None
    c = Cell(ly, cell)
    devs = devices(c)
    if not devs:
        return name, []
    rings = Rings(c)
    pmos = any(d.kind == "pmos" for d in devs)
    matcher = Matcher(rings, devs, schematic) if pmos and schematic is not None else None
    return name, [judge(d, rings, list(p_nets), list(n_nets), schematic, matcher) for d in devs]


def default_netlist(gds: pathlib.Path, top: str | None) -> pathlib.Path | None:
    """build/netlist/<cell>.spice beside build/gds/<cell>.gds, when it is there."""
    if gds.parent.name != "gds":
        return None
    path = gds.parent.parent / "netlist" / f"{top or gds.stem}.spice"
    return path if path.is_file() else None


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
    ap.add_argument("--netlist", type=pathlib.Path,
                    help="the cell's schematic (default: build/netlist/CELL.spice beside build/gds/CELL.gds, if there)")
    ap.add_argument("--p-net", action="append", help="net a p-tap ring may be on (repeatable; default GND)")
    ap.add_argument("--n-net", action="append", default=[], help="net an n-tap ring may be on (repeatable)")
    a = ap.parse_args(argv)
    netlist = a.netlist if a.netlist is not None else default_netlist(a.gds, a.top)
    try:
        if netlist is not None and not netlist.is_file():
            raise CheckError(f"{netlist}: no such netlist file")
        name, verdicts = check(a.gds, a.top, a.p_net or ["GND"], a.n_net, netlist)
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
