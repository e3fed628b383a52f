"""One cell from GDS and schematic to build/extract/<cell>.spice; scratch runs in build/extract/<cell>.run/."""
from __future__ import annotations

import pathlib

import jinja2

from . import cdl, kpex, lvs, schematic, stitch

KPEX_VERSION = "0.6.12"          # pinned in the Makefile's .venv-pex
_ENV = jinja2.Environment(loader=jinja2.PackageLoader("sg13pa.extract", "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(st: stitch.Stitched, gds: str, sch: str, vmim_stripped: bool) -> str:
    return _ENV.get_template("extracted.spice.j2").render(
        cell=st.cell, gds=gds, schematic=sch, kpex_version=KPEX_VERSION, vmim_stripped=vmim_stripped,
        n_devices=len(st.devices), n_caps=len(st.caps), wiring_ff=st.wiring_ff(), ports=st.ports,
        devices=st.devices, caps=st.caps)


def extract(cell: str, root: pathlib.Path = pathlib.Path(".")) -> pathlib.Path:
    gds = root / "build/gds" / f"{cell}.gds"
    sch = root / "build/netlist" / f"{cell}.spice"
    run = root / "build/extract" / f"{cell}.run"
    out = root / "build/extract" / f"{cell}.spice"
    if out.exists():
        out.unlink()                 # a failed run leaves no netlist behind
    flat = schematic.flatten(sch, cell)
    run.mkdir(parents=True, exist_ok=True)
    cdl_lvs = run / f"{cell}.cdl"
    cdl_lvs.write_text(cdl.render(flat))
    cdl_kpex = run / f"{cell}_kpex.cdl"
    cdl_kpex.write_text(cdl.render(flat, keep_shorted=True))

    db = lvs.run(gds, cdl_lvs, cell, run / "lvs")
    found = lvs.read(db, cell)
    n_cmim = sum(1 for d in found.devices if d.model == "cap_cmim")
    kgds = kpex.strip_vmim(gds, run / f"{cell}_novmim.gds") if n_cmim else gds
    net = kpex.run(root, kgds, cdl_kpex, cell, run / "kpex")
    st = stitch.stitch(flat, found, kpex.read(net, cell), mim_plates=n_cmim)
    out.write_text(render(st, str(gds.relative_to(root)) if gds.is_relative_to(root) else str(gds),
                          str(sch.relative_to(root)) if sch.is_relative_to(root) else str(sch), bool(n_cmim)))
    return out
