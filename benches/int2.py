#!/usr/bin/env python3
"""int2 bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from drytrim import sim, trim  # noqa: E402
import int1 as first  # noqa: E402


def main():
    corner, vdd, temp = sim.corner()
    print(f"int2 bench at {corner}", flush=True)

    # int1's code, from its leak at 27 C and 1.2 V
    code, _ = trim.choose_code()

    # both leaks at the corner
    head = sim.header()
    gp1, g01, q1 = trim.fit(trim.leak_search("int1_leaks", head, vdd, "VOD1"))
    gp2, g02, q2 = trim.fit(trim.leak_search("int2_leaks", head, vdd, "VOD2"))
    r1, r2 = g01 * q1 ** code / gp1, g02 * q2 ** code / gp2
    _, vod, gnet = first.gm_and_sweep("int2_sweep", head, vdd, code, stage="2")
    print(f"G_p {gp2 * 1e9:.1f} nS, r2 {r2:.3f}, r1 {r1:.3f}", flush=True)

    # headroom
    headroom = first.margins(head, vdd, code, stage="2")

    # held code over the extremes, and the cold high-supply case alone
    cross = []
    cold = None
    for hot_cold, supply in first.EXTREMES:
        label = f"int2_cross_{hot_cold}_{supply}".replace("-", "m").replace(".", "p")
        _, vod_x, gnet_x = first.gm_and_sweep(label, sim.header(hot_cold, supply), supply, code, stage="2")
        cross.append(float(gnet_x.min()))
        if (hot_cold, supply) == (-40, 1.32):
            cold = first.at(vod_x, gnet_x, 0.0)
        print(f"held code at {hot_cold} C, {supply} V: least G_net {gnet_x.min() * 1e9:.1f} nS", flush=True)

    figures = {
        "code": code,
        "gnet_ns": float(gnet.min()) * 1e9,
        "r2_r1": r2 / r1,
        "load_margin_v": headroom["load"],
        "pair_margin_v": headroom["pair"],
        "tail_margin_v": headroom["tail"],
        "head_vsd_v": headroom["head"],
        "gnet_cross_ns": min(cross) * 1e9,
        "gnet_cold_ns": cold * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, trim.TrimError) as error:
        print(f"int2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
