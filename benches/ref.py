#!/usr/bin/env python3
"""Reference start-up testbench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drytrim import measure, sim
from drytrim.startup import NEVER, crossing, settle_time, supply_reached

PD_EDGE = 1e-6
PD_STOP = 5e-6
RAMP = 100e-6
RAMP_STOP = 104e-6
HELD_LOW = 0.8
HELD_LEGAL = 1.08
SWEEP_LOW = 0.3
SWEEP_HIGH = 0.8
SWEEP = 20e-6

# int1's common-mode reference follows the supply, further below it when hot, where the fold edge binds
VCM_BELOW_VDD = ((-40.0, 0.43), (27.0, 0.47), (105.0, 0.52))

# Loads: int1's and int2's tail diodes, the real DAC with its outputs held at V_CM,
# and a ladder stand-in (replica PMOS diode and rppd).
LOADS = """
VREF vdd vddr 0
RCM vcms vcm 10k
XDUT vddr 0 pd vcm ib1 ib2 idac ilad bgood sgood ref
VM1 ib1 ib1l 0
XL1 ib1l ib1l 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=42.4u pd=42.4u
VM2 ib2 ib2l 0
XL2 ib2l ib2l 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=21.2u pd=21.2u
VM3 idac idacl 0
VDH dh 0 {vdd}
VDL dl 0 0
VO1P o1p 0 0.65
VO1N o1n 0 0.65
VO2P o2p 0 0.65
VO2N o2n 0 0.65
XDAC vdd 0 pd idacl dh dl o1p o1n o2p o2n dac
VM4 ladb ilad 0
XLP vdd lada lada vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XLR lada ladb 0 rppd w=2u l=200u b=0
XB1 bgoodb bgood 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XB2 bgoodb bgood vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS1 sgoodb sgood 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XS2 sgoodb sgood vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
"""

PROBES = "i(vm1) i(vm2) i(vm3) i(vm4) i(vref) v(pd) v(vdd) v(sgood) v(vcm)"


def vcm_offset(temp):
    temps, offsets = zip(*VCM_BELOW_VDD)
    return float(np.interp(temp, temps, offsets))


def follower(temp):
    # int1's VCM stand-in, a fixed offset below the supply and never below VSS
    return f"BCM vcms 0 v=max(v(vdd)-{vcm_offset(temp):.4f},0)"


def release_deck(temp, supply="{vdd}", name="release"):
    # PD falls at 1 us with a 1 ns edge through 1 kohm
    return f"""VDD vdd 0 {supply}
VPD pdin 0 pwl(0 {supply} {PD_EDGE} {supply} {PD_EDGE + 1e-9} 0)
RPD pdin pd 1k
{follower(temp)}
{LOADS}
.control
tran 2n {PD_STOP}
wrdata {name}.txt {PROBES}
.endc
"""


def ramp_deck(temp):
    # supply ramps from 0 over 100 us with PD held low
    return f"""VDD vdd 0 pwl(0 0 {RAMP} {{vdd}})
VPD pdin 0 0
RPD pdin pd 1k
{follower(temp)}
{LOADS}
.control
tran 5n {RAMP_STOP} uic
wrdata ramp.txt {PROBES}
.endc
"""


def sweep_deck():
    # VCM rises and falls between 0.3 and 0.8 V with the supply at 1.08 V and PD low
    return f"""VDD vdd 0 {HELD_LEGAL}
VPD pdin 0 0
RPD pdin pd 1k
VCMS vcms 0 pwl(0 {SWEEP_LOW} {PD_STOP} {SWEEP_LOW} {PD_STOP + SWEEP} {SWEEP_HIGH} {PD_STOP + 2 * SWEEP} {SWEEP_LOW})
{LOADS}
.control
tran 5n {PD_STOP + 2 * SWEEP}
wrdata sweep.txt {PROBES}
.endc
"""


def records(path):
    time, columns = sim.table(path, 9)
    time = np.array(time)
    ib1, ib2, idac, ilad, supply, pd, vdd, sgood, vcm = (np.array(column) for column in columns)
    # ammeters read the current into their + node, which is the output current for IB1, IB2 and IDAC
    outputs = {"ib1": ib1, "ib2": ib2, "idac": idac, "ilad": ilad}
    return time, outputs, supply, pd, vdd, sgood, vcm


def expected(temp):
    ptat = (temp + 273.15) / 300.15
    return {"ib1": 5e-6, "ib2": 2.5e-6, "idac": 4e-6, "ilad": 2e-6 * ptat}


def startup(time, outputs, start, temp):
    """The latest settling time of the four outputs, in us, or NEVER."""
    worst = 0.0
    for name, current in outputs.items():
        taken = settle_time(time, current, start, expected(temp)[name])
        if taken == NEVER:
            print(f"{name} stays below half of its expected current")
            return NEVER
        worst = max(worst, taken)
    return worst * 1e6


def held_level(name, supply, temp):
    # hold the supply, release PD and read supply_good over the last microsecond
    sim.run(name, release_deck(temp, supply, name))
    time, _, _, _, _, sgood, vcm = records(sim.workdir() / f"{name}.txt")
    end = time >= time[-1] - 1e-6
    print(f"{name}: V(VCM) {vcm[end].mean():.3f} V, supply_good between {sgood[end].min():.3f} and "
          f"{sgood[end].max():.3f} V", flush=True)
    return sgood[end]


def main():
    corner, vdd, temp = sim.corner()
    print(f"ref start-up at {corner}, {vdd} V, {temp} C, V(VCM) {vcm_offset(temp):.3f} V below VDD", flush=True)

    # run the PD release
    sim.run("release", release_deck(temp))
    time, outputs, supply, pd, _, _, _ = records(sim.workdir() / "release.txt")
    edge = crossing(time, pd, vdd / 2)
    released = startup(time, outputs, edge, temp)
    print(f"startup_us = {released:.4g}")

    # report the settled currents and the power-down current
    end = time >= time[-1] - 0.2e-6
    for name in ("ib1", "idac", "ilad"):
        print(f"{name}_ua = {outputs[name][end].mean() * 1e6:.4g}")
    print(f"i_ref_ua = {outputs['ib2'][end].mean() * 1e6:.4g}")
    idle = (time > 0.6e-6) & (time < 0.95e-6)
    print(f"ref_pd_na = {abs(supply[idle].mean()) * 1e9:.4g}")

    # run the supply ramp, timed from VDD reaching the low end of its range
    sim.run("ramp", ramp_deck(temp))
    time, outputs, _, _, supply_voltage, sgood, _ = records(sim.workdir() / "ramp.txt")
    ramped = startup(time, outputs, supply_reached(time, supply_voltage), temp)
    print(f"startup_us = {ramped:.4g}")

    # supply_good must stay low while the ramp is below 0.8 V, where the zero-TC branch starts starved
    low = (supply_voltage > 0.2) & (supply_voltage < HELD_LOW)
    if not low.any():
        raise ValueError("the ramp holds no samples below 0.8 V")
    print(f"sgood_ramp_low_max_v = {sgood[low].max():.4g}")
    rise = measure.crossing_time(time, sgood / np.maximum(supply_voltage, 1e-3), 0.5, rising=True)
    if rise is None:
        print("supply_good never rises on the ramp")
    else:
        print(f"supply_good rises on the ramp at VDD = {np.interp(rise, time, supply_voltage):.3f} V")

    # hold the supply at 0.8 V and at 1.08 V
    print(f"sgood_at_0v8_v = {held_level('held_0v8', HELD_LOW, temp).max():.4g}")
    print(f"sgood_at_1v08_v = {held_level('held_1v08', HELD_LEGAL, temp).min():.4g}")

    # find the VCM levels at which supply_good rises and falls at 1.08 V
    sim.run("sweep", sweep_deck())
    time, _, _, _, _, sgood, vcm = records(sim.workdir() / "sweep.txt")
    rise = measure.crossing_time(time, sgood, HELD_LEGAL / 2, rising=True, after=PD_STOP)
    fall = measure.crossing_time(time, sgood, HELD_LEGAL / 2, rising=False, after=PD_STOP + SWEEP)
    if rise is None or fall is None:
        raise ValueError("supply_good did not both rise and fall on the VCM sweep")
    print(f"sgood_rise_vcm_v = {np.interp(rise, time, vcm):.4g}")
    print(f"sgood_fall_vcm_v = {np.interp(fall, time, vcm):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"ref bench failed: {error}", file=sys.stderr)
        sys.exit(1)
