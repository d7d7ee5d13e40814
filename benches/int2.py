#!/usr/bin/env python3
"""int2 bench"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from drytrim import sim, trim  # noqa: E402
import int1 as first  # noqa: E402


def measure(name, head, vdd, code):
    """G_net sweep, heads-off G_p, r2, A2 and margins of int2 at one temperature and supply."""
    result = first.point(name, head, vdd, code, stage="2")
    gp = trim.heads_off_gp(f"{name}_off", head, vdd, source="VOD2", cell="int2")
    balance = first.at(result["vod"], result["gnet"], 0.0)
    return {"gm": result["gm"], "gp": gp, "balance": balance, "least": float(result["gnet"].min()),
            "r2": 1 - balance / gp, "gain": 20 * math.log10(result["gm"] / abs(balance)), "worst": result["worst"]}


def report(hot_cold, supply, found):
    print(f"held code at {hot_cold} C, {supply} V: r2 {found['r2']:.3f}, A2 {found['gain']:.1f} dB, "
          f"G_net {found['balance'] * 1e9:.2f} nS (least {found['least'] * 1e9:.2f} nS), "
          f"least margin {found['worst'][1] * 1e3:.1f} mV ({found['worst'][0]})", flush=True)


def corner_figures(vdd, code):
    """int2 at the corner, and with int1's code held over the temperature and supply extremes."""
    here = measure("int2_point", sim.header(), vdd, code)
    print(f"Gm2 {here['gm'] * 1e6:.2f} uS, G_p2 {here['gp'] * 1e9:.2f} nS, r2 {here['r2']:.3f}, "
          f"A2 {here['gain']:.1f} dB, least margin {here['worst'][1] * 1e3:.1f} mV ({here['worst'][0]})", flush=True)

    # held code over the extremes, and the cold high-supply case alone
    cross = []
    cold = None
    for hot_cold, supply in first.EXTREMES:
        found = measure(first.label("int2_cross", hot_cold, supply), sim.header(hot_cold, supply), supply, code)
        cross.append(found)
        if (hot_cold, supply) == (-40, 1.32):
            cold = found["balance"]
        report(hot_cold, supply, found)

    return {
        "code": code,
        "gnet_ns": here["least"] * 1e9,
        "gp_ns": here["gp"] * 1e9,
        "r2": here["r2"],
        "gain_db": here["gain"],
        "margin_mv": here["worst"][1] * 1e3,
        "gnet_cross_ns": min(item["least"] for item in cross) * 1e9,
        "gnet_cold_ns": cold * 1e9,
        "gain_cross_db": min(item["gain"] for item in cross),
        "r2_cross_max": max(item["r2"] for item in cross),
        "margin_cross_mv": min(item["worst"][1] for item in cross) * 1e3,
    }


def main():
    corner, vdd, temp = sim.corner()
    print(f"int2 bench at {corner}", flush=True)

    # int1's code, from its leak at 27 C and 1.2 V
    code, _ = trim.choose_code()

    # A mismatch sample's one row is int2's G_net at -40 C and 1.32 V, so a sample runs that case alone.
    if trim.has_mismatch(sim.header()):
        print("mismatch sample: only the cold, high-supply case is run, as no other row reads a sample", flush=True)
        found = measure(first.label("int2_cross", -40, 1.32), sim.header(-40, 1.32), 1.32, code)
        report(-40, 1.32, found)
        figures = {"code": code, "gnet_cold_ns": found["balance"] * 1e9}
    else:
        figures = corner_figures(vdd, code)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, trim.TrimError, first.BenchError) as error:
        print(f"int2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
