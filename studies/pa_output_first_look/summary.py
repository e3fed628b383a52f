# -----------------------------------------------------------------------------
# summary.py  first-look figures beside the hand figures
# -----------------------------------------------------------------------------
"""python summary.py RUN: a markdown table of the first look's dc and sp figures at each point, each
beside its hand figure (sg13pa.hand.pa_output; G_P through the network by sg13pa.hand.pa_output_network).
A missing run folder or figure fails."""
from __future__ import annotations

import math
import pathlib
import sys
import tomllib

from sg13pa import design
from sg13pa.hand import pa_output as hand
from sg13pa.hand import pa_output_network as network

# point -> signoff corner; its HBT and cap sections come from the specification's [[corner]] tables
POINTS = {"tt_27_2.0": "typ", "ss_125_1.8": "slow", "ff_-40_2.2": "fast"}
LIMITS = design.ROOT / "signoff" / "pa_output.limits.toml"


def corner(name: str) -> tuple[str, str, float, float]:
    """(HBT section, cap corner, temperature, supply) of a corner of the specification."""
    with open(LIMITS, "rb") as f:
        found = [c for c in tomllib.load(f).get("corner", []) if c.get("name") == name]
    if len(found) != 1:
        raise SystemExit(f"error: {LIMITS}: {len(found)} corners named {name!r}")
    c = found[0]
    return f"hbt_{c.get('hbt', 'typ')}", c.get("cap", "typ"), float(c["temp"]), float(c["vdd"])


def read(path: pathlib.Path) -> dict[str, float]:
    if not path.is_file():
        raise SystemExit(f"error: no {path}")
    out = {}
    for ln in path.read_text().splitlines():
        name, sep, value = ln.partition(" = ")
        if not sep:
            raise SystemExit(f"error: {path}: unparsed line {ln!r}")
        out[name.strip()] = float(value)
    return out


def need(fig: dict, key: str, path: str) -> float:
    if key not in fig:
        raise SystemExit(f"error: {path} has no {key}")
    return fig[key]


def main(run: pathlib.Path) -> int:
    st = hand.stage()
    net = network.from_design(design.load("pa_output"))
    print("| point | IQ sim, mA | IQ hand, mA | G_P sim, dB | G_P hand, dB | K min (at GHz) | mu min (at GHz) |"
          " I(VCC), mA | IREF headroom, V |")
    print("|---|---|---|---|---|---|---|---|---|")
    for point, name in POINTS.items():
        hbt, cap, temp, vdd = corner(name)
        dc = read(run / "dc" / point / "figures.txt")
        sp = read(run / "sp" / point / "figures.txt")
        z = network.z_collector(net, net.f0_hz, cap)
        gp_hand = hand.two_port(st, vdd, temp, z_load=z, hbt=hbt, cap=cap)["gp_db"] + 10 * math.log10(
            network.efficiency(net, cap))
        iq_hand = 1e3 * hand.iq_a(st, vdd, temp, hbt)
        p = f"{name}, {temp:g} degC, {vdd:g} V"
        print(f"| {p} | {need(dc, 'iq_ma', point):.2f} | {iq_hand:.2f} | {need(sp, 'gp_db', point):.2f} | {gp_hand:.2f} |"
              f" {need(sp, 'k_min', point):.3f} ({need(sp, 'k_min_ghz', point):g}) |"
              f" {need(sp, 'mu_min', point):.4f} ({need(sp, 'mu_min_ghz', point):g}) |"
              f" {need(dc, 'i_vcc_ma', point):.2f} | {need(dc, 'iref_headroom_v', point):.3f} |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python summary.py RUN")
    sys.exit(main(pathlib.Path(sys.argv[1])))
