#!/usr/bin/env python3
"""int1 bench"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from drytrim import sim, trim  # noqa: E402

SWEEP = 0.15
PEAK = 0.075
X2_PEAK = 0.07
EXTREMES = [(-40, 1.08), (-40, 1.32), (105, 1.08), (105, 1.32)]


def incremental(vod, current):
    """Incremental G_net along a forced sweep, by central differences."""
    return -np.gradient(np.asarray(current), np.asarray(vod))


def gm_and_sweep(name, head, vdd, code, stage="1"):
    """Gm from the short-circuit current and the forced output sweep of one integrator."""
    source = f"VOD{stage}"
    control = [".control", trim.set_code(code, vdd),
               "dc VIP 0.699 0.701 0.001", f"wrdata {name}_gm.txt i({source})",
               f"dc {source} {-SWEEP} {SWEEP} 0.005", f"wrdata {name}_sweep.txt i({source})", ".endc"]
    sim.run(name, trim.circuit(vdd) + "\n".join(control), head=head)
    folder = sim.workdir()
    vin, (short,) = sim.table(folder / f"{name}_gm.txt", 1)
    gm = float(np.polyfit(np.asarray(vin) - 0.7, short, 1)[0])
    vod, (current,) = sim.table(folder / f"{name}_sweep.txt", 1)
    return gm, np.asarray(vod), incremental(vod, current)


def at(vod, values, point):
    return float(np.interp(point, vod, values))


def phase_and_dac(head, vdd, code, gm):
    """Excess phase at the unity-gain frequency from Gm(jw)/Y_out(jw), and I_dac1 from the real DAC."""
    control = [".control", trim.set_code(code, vdd),
               "alter VIP ac=0.5", "alter VIN ac=-0.5",
               "ac dec 40 1k 100meg", "wrdata int1_gmac.txt real(i(VOD1)) imag(i(VOD1))",
               "alter VIP ac=0", "alter VIN ac=0", "alter VOD1 ac=1",
               "ac dec 40 1k 100meg", "wrdata int1_yac.txt real(i(VOD1)) imag(i(VOD1))",
               "alter VOD1 ac=0",
               f"alter VD dc={vdd}", "alter VDB dc=0", "op", "let dac_high=i(VOD1)", "print dac_high",
               "alter VD dc=0", f"alter VDB dc={vdd}", "op", "let dac_low=i(VOD1)", "print dac_low", ".endc"]
    text = sim.run("int1_phase", trim.circuit(vdd) + "\n".join(control), head=head)
    folder = sim.workdir()
    freq, (gre, gim) = sim.table(folder / "int1_gmac.txt", 2)
    _, (yre, yim) = sim.table(folder / "int1_yac.txt", 2)
    excess = excess_phase(freq, np.asarray(gre) + 1j * np.asarray(gim), -(np.asarray(yre) + 1j * np.asarray(yim)))
    found = sim.values(text, ["dac_high", "dac_low"])
    idac = (found["dac_low"] - found["dac_high"]) / 2
    return excess, idac


def excess_phase(freq, gm, admittance):
    """Phase lag beyond 90 degrees of Gm/Y at the frequency where its magnitude is one."""
    transfer = np.asarray(gm) / np.asarray(admittance)
    magnitude = np.abs(transfer)
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossing.size == 0:
        raise sim.SimulationError("Gm/Y_out never crosses unity in the AC sweep")
    k = crossing[0]
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    phase = np.unwrap(np.angle(transfer))
    angle = math.degrees(phase[k] + fraction * (phase[k + 1] - phase[k]))
    return -(angle + 90.0), float(freq[k] * (freq[k + 1] / freq[k]) ** fraction)


def margins(head, vdd, code, stage="1"):
    """Headroom of the critical devices at the signal peaks, forced both ways."""
    devices = {"load": ["xml1", "xml2", "xmc1", "xmc2"], "pair": ["xm1", "xm2", "xmk1", "xmk2"], "tail": ["xmt1", "xmt2"]}
    lines = [".control", trim.set_code(code, vdd)]
    if stage == "1":
        lines += ["alter VIP dc=0.75", "alter VIN dc=0.65"]
        cases = [("up", f"alter VOD1 dc={PEAK}"), ("down", f"alter VOD1 dc={-PEAK}")]
    else:
        cases = [("up", f"alter VOD1 dc={PEAK}\nalter VOD2 dc={-X2_PEAK}"),
                 ("down", f"alter VOD1 dc={-PEAK}\nalter VOD2 dc={X2_PEAK}")]
    for label, force in cases:
        lines += [force, "op"]
        for names in devices.values():
            for name in names:
                model = "sg13_lv_pmos" if name in ("xml1", "xml2", "xmc1", "xmc2") else "sg13_lv_nmos"
                device = f"@n.xint{stage}.{name}.n{model}"
                lines += [f"let m_{name}_{label}=abs({device}[vds])-{device}[vdss]", f"print m_{name}_{label}"]
        lines += [f"let head_{label}=v(vdd)-v(xint{stage}.h)", f"print head_{label}"]
    lines += ["alter VIP dc=0.7", "alter VIN dc=0.7", "alter VOD1 dc=0", "alter VOD2 dc=0", "op",
              "let vcm_level=v(vcm)", f"let vout_offset=v(x{stage}p)-v(x{stage}n)", "let supply=-i(VDD)",
              "print vcm_level vout_offset supply", ".endc"]
    text = sim.run(f"int{stage}_margins", trim.circuit(vdd) + "\n".join(lines), head=head)
    names = [f"m_{name}_{label}" for names in devices.values() for name in names for label in ("up", "down")]
    found = sim.values(text, names + ["head_up", "head_down", "vcm_level", "vout_offset", "supply"])
    result = {group: min(found[f"m_{name}_{label}"] for name in names for label in ("up", "down"))
              for group, names in devices.items()}
    result["head"] = min(found["head_up"], found["head_down"])
    result.update(vcm=found["vcm_level"], offset=found["vout_offset"], supply=found["supply"])
    return result


def main():
    corner, vdd, temp = sim.corner()
    print(f"int1 bench at {corner}", flush=True)

    # trim at 27 C and 1.2 V
    code, details = trim.choose_code()
    r27 = details["r"]

    # corner leak fit, gain and net conductance
    head = sim.header()
    gp, g0, q = trim.fit(trim.leak_search("int1_leaks", head, vdd))
    r_corner = g0 * q ** code / gp
    gm, vod, gnet = gm_and_sweep("int1_sweep", head, vdd, code)
    balance = at(vod, gnet, 0.0)
    gain = 20 * math.log10(gm / abs(balance))
    strength = [(gp - at(vod, gnet, point)) / (gp - balance) for point in (PEAK, -PEAK)]

    # excess phase and full scale
    (lag, unity_hz), idac = phase_and_dac(head, vdd, code, gm)
    print(f"Gm {gm * 1e6:.2f} uS, G_p {gp * 1e9:.1f} nS, A_int {20 * math.log10(gm / gp):.1f} dB, "
          f"r {r_corner:.3f}, unity-gain frequency {unity_hz / 1e6:.3f} MHz", flush=True)

    # headroom and operating point
    headroom = margins(head, vdd, code)

    # held code over the temperature and supply extremes
    cross_gnet, cross_gain = [], []
    for hot_cold, supply in EXTREMES:
        moved = sim.header(hot_cold, supply)
        gm_x, vod_x, gnet_x = gm_and_sweep(f"int1_cross_{hot_cold}_{supply}".replace("-", "m").replace(".", "p"),
                                           moved, supply, code)
        balance_x = at(vod_x, gnet_x, 0.0)
        cross_gnet.append(float(gnet_x.min()))
        # A negative G_net is caught by gnet_cross_ns; the gain still prints its magnitude.
        cross_gain.append(20 * math.log10(gm_x / abs(balance_x)))
        print(f"held code at {hot_cold} C, {supply} V: G_net {balance_x * 1e9:.1f} nS, "
              f"least {gnet_x.min() * 1e9:.1f} nS", flush=True)

    figures = {
        "code": code,
        "dc_gain_db": gain,
        "gnet_ns": float(gnet.min()) * 1e9,
        "excess_phase_deg": abs(lag),
        "r_ratio": r_corner / r27,
        "v_fs_v": idac / gm,
        "nrl_strength_at_peak": min(strength),
        "load_margin_v": headroom["load"],
        "pair_margin_v": headroom["pair"],
        "tail_margin_v": headroom["tail"],
        "head_vsd_v": headroom["head"],
        "vcm_v": headroom["vcm"],
        "supply_ua": headroom["supply"] * 1e6,
        "vout_os_mv": abs(headroom["offset"]) * 1e3,
        "gnet_cross_ns": min(cross_gnet) * 1e9,
        "gain_cross_db": min(cross_gain),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["vout_os_mv"] > 20:
        print("the forced operating point is more than 20 mV off balance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, trim.TrimError) as error:
        print(f"int1 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
