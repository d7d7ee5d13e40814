#!/usr/bin/env python3
"""int1 bench"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from drytrim import devices, sim, trim  # noqa: E402

SWEEP = 0.15
PEAK = 0.075
X2_PEAK = 0.07
STEP_TOP = (0.75, 0.65)
EXTREMES = [(-40, 1.08), (-40, 1.32), (105, 1.08), (105, 1.32)]
OFFSET_GUARD_MV = 20.0
BAND = (1.0, 50e3)
# For the phase and noise decks, whose operating point has the input balanced: at slow, -40 C, 1.08 V that point
# fails (gmin and source stepping included) and converges with 1e-14 S from every node to ground, about a
# millionth of the least G_net that the bench reads. KLU also converged on the phase deck, but ngspice's .noise
# does not run with KLU.
BALANCED_SHUNT = ".option rshunt=1e14\n"

# Stacked devices whose V_DS - V_DSAT is held at the signal peaks, by cell
STACKED = {
    "1": {"nmos": ["xmt1", "xmt2", "xm1", "xm2", "xms1", "xms2", "xmk1", "xmk2", "xmct", "xmr", "xmsp", "xmsn"],
          "pmos": ["xmf1", "xmf2", "xmg1", "xmg2", "xmc1", "xmc2", "xm5", "xm6", "xm7", "xm8", "xm9p"]},
    "2": {"nmos": ["xmt1", "xmt2", "xm1", "xm2", "xms1", "xms2", "xmk1", "xmk2", "xmct", "xmr", "xmsp", "xmsn"],
          "pmos": ["xmf1", "xmf2", "xmg1", "xmg2", "xmc1", "xmc2", "xm5", "xm6", "xm7", "xm8", "xm9l"]},
}


class BenchError(RuntimeError):
    pass


def incremental(vod, current):
    """Incremental G_net along a forced sweep, by central differences."""
    return -np.gradient(np.asarray(current), np.asarray(vod))


def at(vod, values, point):
    return float(np.interp(point, vod, values))


def label(prefix, temp, vdd):
    return f"{prefix}_{temp}_{vdd}".replace("-", "m").replace(".", "p")


def devices_of(stage):
    """The transistors of the netlist in use that stand for each stacked device of one integrator."""
    names = [device for group in STACKED[stage].values() for device in group]
    try:
        return devices.matching(sim.netlist().read_text(), f"int{stage}", names)
    except devices.DeviceError as error:
        raise BenchError(str(error)) from None


def point(name, head, vdd, code, stage="1", margins=True):
    """Gm, the forced output sweep and, with the peaks forced, the least margin of every stacked device."""
    source = f"VOD{stage}"
    groups = STACKED[stage]
    # Gm from the stage's own input: VIP for int1, and for int2 the forced x1 (VOD1), since int1's output
    # current goes into VOD1 and leaves x1 still while VIP moves
    drive, centre = ("VIP", 0.7) if stage == "1" else ("VOD1", 0.0)
    lines = [".control", trim.set_code(code, vdd),
             f"dc {drive} {centre - 0.001:g} {centre + 0.001:g} 0.001", f"wrdata {name}_gm.txt i({source})",
             f"dc {source} {-SWEEP} {SWEEP} 0.01", f"wrdata {name}_sweep.txt i({source})",
             # one DC point rather than op: at slow, -40 C, 1.08 V the plain op fails to converge where the
             # first point of a DC sweep does
             "dc VIP 0.7 0.7 0.001", "let vcm_level=v(vcm)", "let supply=-i(VDD)", "print vcm_level supply"]
    names = []
    if margins:
        # An extracted cell renumbers its devices and splits their fingers, so each is found by its nets.
        instances = devices_of(stage)
        lines += [f"alter VIP dc={STEP_TOP[0]}", f"alter VIN dc={STEP_TOP[1]}"]
        for case, sign in (("up", 1), ("down", -1)):
            lines += [f"alter VOD1 dc={sign * PEAK}", f"alter VOD2 dc={-sign * X2_PEAK}", "op"]
            for kind, group in groups.items():
                for device in group:
                    for instance in instances[device]:
                        node = f"@n.xint{stage}.{instance.lower()}.n{'sg13_lv_' + kind}"
                        value = f"m_{instance.lower()}_{case}"
                        names.append(value)
                        lines += [f"let {value}=abs({node}[vds])-abs({node}[vdss])", f"print {value}"]
    lines.append(".endc")
    text = sim.run(name, trim.guess(head, vdd, code) + trim.circuit(vdd) + "\n".join(lines), head=head)
    folder = sim.workdir()
    vin, (short,) = sim.table(folder / f"{name}_gm.txt", 1)
    gm = float(np.polyfit(np.asarray(vin) - centre, short, 1)[0])
    vod, (current,) = sim.table(folder / f"{name}_sweep.txt", 1)
    found = sim.values(text, ["vcm_level", "supply"] + names)
    worst = None
    if margins:
        least = {device: min(found[f"m_{instance.lower()}_{case}"] for instance in instances[device]
                             for case in ("up", "down"))
                 for group in groups.values() for device in group}
        worst = min(least.items(), key=lambda item: item[1])
    return {"gm": abs(gm), "vod": np.asarray(vod), "gnet": incremental(vod, current), "vcm": found["vcm_level"],
            "supply": found["supply"], "worst": worst}


def excess_phase(freq, gm, admittance):
    """Signed phase lag of Gm/(Y_out - G_dc) beyond 90 degrees at its unity-gain frequency, and that frequency.

    G_dc is the real part of Y_out at the lowest frequency, so the leak itself adds no phase; a lead is negative."""
    freq = np.asarray(freq, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    admittance = np.asarray(admittance, dtype=complex)
    if not (freq.shape == gm.shape == admittance.shape) or freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise BenchError("the AC runs need rising frequencies and matching points")
    if not (np.all(np.isfinite(gm)) and np.all(np.isfinite(admittance))):
        raise BenchError("an AC run holds a value that is not a number")
    transfer = gm / (admittance - admittance[0].real)
    magnitude = np.abs(transfer)
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or crossing.size == 0:
        raise BenchError("Gm/(Y_out - G_dc) never crosses unity in the AC sweep")
    k = crossing[0]
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    phase = np.degrees(np.unwrap(np.angle(transfer)))
    angle = phase[k] + fraction * (phase[k + 1] - phase[k])
    lag = -(angle + 90.0)
    lag = (lag + 180.0) % 360.0 - 180.0
    return float(lag), float(freq[k] * (freq[k + 1] / freq[k]) ** fraction)


def input_offset(current_high, current_low, gm):
    """Input-referred offset in volts from the forced output current in the two DAC states.

    The DAC's differential current cancels in the mean, so what is left is the OTA's own current; the offset is
    signed so that the output current is gm (vid + offset)."""
    values = [current_high, current_low, gm]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError("the offset needs finite currents and Gm")
    if gm == 0:
        raise BenchError("the offset needs a nonzero Gm")
    return (current_high + current_low) / 2 / gm


def check_offset(offset_mv, guard_mv=OFFSET_GUARD_MV):
    """Raise when the forced operating point is further than the guard from balance."""
    if not math.isfinite(offset_mv):
        raise BenchError("the offset is not a number")
    if abs(offset_mv) > guard_mv:
        raise BenchError(f"the input offset is {offset_mv:.2f} mV, beyond {guard_mv} mV, so the forced "
                         "operating point is off balance")
    return offset_mv


def noise_split(freq, density, band=BAND):
    """Input-referred noise over the band in volts rms: thermal, flicker and total.

    The density (V/rtHz) is fitted as S = A + B/f in power; thermal is A times the bandwidth, and flicker is the
    rest of the integrated power."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 4 or np.any(np.diff(freq) <= 0):
        raise BenchError("the noise run needs rising frequencies, one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError("the noise run holds a density that is not a finite magnitude")
    if freq[0] > band[0] * 1.001 or freq[-1] < band[1] * 0.999:
        raise BenchError("the noise run does not span the band")
    inside = (freq > band[0]) & (freq < band[1])
    f = np.concatenate([[band[0]], freq[inside], [band[1]]])
    power = np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    basis = np.column_stack([np.ones_like(f), 1 / f]) / power[:, None]
    (white, pink), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    total = float(np.trapezoid(power, f))
    thermal = max(white, 0.0) * (f[-1] - f[0])
    return math.sqrt(thermal), math.sqrt(max(total - thermal, 0.0)), math.sqrt(total)


def phase_and_dac(head, vdd, code):
    """Gm(jw) and Y_out(jw), and the forced current in both DAC states with the input balanced."""
    control = [".control", trim.set_code(code, vdd),
               "alter VIP ac=0.5", "alter VIN ac=-0.5",
               "ac dec 40 1k 100meg", "wrdata int1_gmac.txt real(i(VOD1)) imag(i(VOD1))",
               "alter VIP ac=0", "alter VIN ac=0", "alter VOD1 ac=1",
               "ac dec 40 1k 100meg", "wrdata int1_yac.txt real(i(VOD1)) imag(i(VOD1))",
               "alter VOD1 ac=0",
               f"alter VD dc={vdd}", "alter VDB dc=0", "op", "let dac_high=i(VOD1)", "print dac_high",
               "alter VD dc=0", f"alter VDB dc={vdd}", "op", "let dac_low=i(VOD1)", "print dac_low", ".endc"]
    text = sim.run("int1_phase", BALANCED_SHUNT + trim.guess(head, vdd, code) + trim.circuit(vdd) + "\n".join(control),
                   head=head)
    folder = sim.workdir()
    freq, (gre, gim) = sim.table(folder / "int1_gmac.txt", 2)
    _, (yre, yim) = sim.table(folder / "int1_yac.txt", 2)
    gm = np.asarray(gre) + 1j * np.asarray(gim)
    admittance = -(np.asarray(yre) + 1j * np.asarray(yim))
    found = sim.values(text, ["dac_high", "dac_low"])
    return freq, gm, admittance, found["dac_high"], found["dac_low"]


def noise(head, vdd, code):
    """Input-referred noise density of int1's short-circuit output current, referred to the differential input."""
    # A current-controlled source turns the shorted output current into a node voltage for .noise.
    control = ["HNOISE nsense 0 VOD1 1", "RNOISE nsense 0 1g", ".control", trim.set_code(code, vdd),
               "alter VIN ac=0", "alter VIP ac=1", f"noise v(nsense) VIP dec 20 {BAND[0]} {2 * BAND[1]}",
               "setplot noise1", "wrdata int1_noise.txt inoise_spectrum", ".endc"]
    sim.run("int1_noise", BALANCED_SHUNT + trim.guess(head, vdd, code) + trim.circuit(vdd) + "\n".join(control),
            head=head)
    freq, (density,) = sim.table(sim.workdir() / "int1_noise.txt", 1)
    return noise_split(freq, density)


def crossing(temp, vdd, code):
    """Leak, gain and margins with the 27 C code held at one temperature and supply of the corner's process."""
    head = sim.header(temp, vdd)
    result = point(label("int1_cross", temp, vdd), head, vdd, code)
    gp = trim.heads_off_gp(label("int1_off", temp, vdd), head, vdd)
    balance = at(result["vod"], result["gnet"], 0.0)
    r = 1 - balance / gp
    a_int = 20 * math.log10(result["gm"] / gp)
    # A negative G_net is caught by gnet_cross_ns; the gain still prints its magnitude.
    gain = 20 * math.log10(result["gm"] / abs(balance))
    device, margin = result["worst"]
    print(f"held code at {temp} C, {vdd} V: r {r:.3f}, A_int {a_int:.1f} dB, A {gain:.1f} dB, "
          f"G_net {balance * 1e9:.2f} nS (least {result['gnet'].min() * 1e9:.2f} nS), G_p {gp * 1e9:.2f} nS, "
          f"V(VCM) {result['vcm']:.3f} V, least margin {margin * 1e3:.1f} mV ({device})", flush=True)
    return {"r": r, "a_int": a_int, "gain": gain, "least": float(result["gnet"].min()), "margin": margin}


def main():
    corner, vdd, temp = sim.corner()
    print(f"int1 bench at {corner}", flush=True)

    # trim at 27 C and 1.2 V
    code, details = trim.choose_code()
    # Report a code step that does not rise as a figure, so that the sample's other rows are still judged.
    step, least_step = trim.step_extremes(details["ratios"])
    print("r by code: " + " ".join(f"{r:.3f}" for r in details["ratios"]), flush=True)

    # corner operating point, leak and headroom
    head = sim.header()
    result = point("int1_point", head, vdd, code)
    gp = trim.heads_off_gp("int1_heads_off", head, vdd)
    gm, vod, gnet = result["gm"], result["vod"], result["gnet"]
    balance = at(vod, gnet, 0.0)
    r_corner = 1 - balance / gp
    gain = 20 * math.log10(gm / abs(balance))
    strength = [(gp - at(vod, gnet, level)) / (gp - balance) for level in (PEAK, -PEAK)]

    # excess phase, full scale and offset
    freq, gm_ac, admittance, dac_high, dac_low = phase_and_dac(head, vdd, code)
    lag, unity_hz = excess_phase(freq, gm_ac, admittance)
    idac = abs(dac_low - dac_high) / 2
    offset_mv = check_offset(input_offset(dac_high, dac_low, gm) * 1e3)
    print(f"Gm {gm * 1e6:.2f} uS, G_p {gp * 1e9:.2f} nS, A_int {20 * math.log10(gm / gp):.1f} dB, r {r_corner:.3f}, "
          f"unity-gain frequency {unity_hz / 1e6:.3f} MHz, I_dac1 {idac * 1e6:.3f} uA", flush=True)

    figures = {
        "code": code,
        "code_step_pct": 100 * step,
        "code_least_step_pct": 100 * least_step,
        "trim_r": details["r"],
        "trim_gp_ns": details["gp"] * 1e9,
        "trim_free_gp_ns": details["free_gp"] * 1e9,
        "fit_residual_ns": details["residual"] * 1e9,
        "dc_gain_db": gain,
        "gnet_ns": float(gnet.min()) * 1e9,
        "gp_ns": gp * 1e9,
        "a_int_db": 20 * math.log10(gm / gp),
        "r_corner": r_corner,
        "r_ratio": r_corner / details["r"],
        "excess_phase_deg": abs(lag),
        "excess_phase_signed_deg": lag,
        "unity_mhz": unity_hz / 1e6,
        "v_fs_v": idac / gm,
        "nrl_strength_at_peak": min(strength),
        "margin_mv": result["worst"][1] * 1e3,
        "vcm_v": result["vcm"],
        "supply_ua": result["supply"] * 1e6,
        "vout_os_mv": abs(offset_mv),
        "offset_signed_mv": offset_mv,
    }

    # A mismatch sample's rows are its G_net and, through the staircase, its step errors, so a sample runs
    # neither .noise nor the four extremes, which take most of a run and which no row reads there.
    if trim.has_mismatch(head):
        print("mismatch sample: .noise and the temperature and supply extremes are not run, as no row reads "
              "them in a sample", flush=True)
    else:
        # input-referred noise
        thermal, flicker, total = noise(head, vdd, code)
        print(f"noise in {BAND[0]:g} Hz to {BAND[1] / 1e3:g} kHz: thermal {thermal * 1e6:.2f} uV, "
              f"flicker {flicker * 1e6:.2f} uV, total {total * 1e6:.2f} uV", flush=True)

        # held code over the temperature and supply extremes
        cross = [crossing(hot_cold, supply, code) for hot_cold, supply in EXTREMES]
        figures.update({
            "noise_uv": total * 1e6,
            "noise_thermal_uv": thermal * 1e6,
            "noise_flicker_uv": flicker * 1e6,
            "gnet_cross_ns": min(item["least"] for item in cross) * 1e9,
            "gain_cross_db": min(item["gain"] for item in cross),
            "a_int_cross_db": min(item["a_int"] for item in cross),
            "r_cross_min": min(item["r"] for item in cross),
            "r_cross_max": max(item["r"] for item in cross),
            "margin_cross_mv": min(item["margin"] for item in cross) * 1e3,
        })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, trim.TrimError, BenchError) as error:
        print(f"int1 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
