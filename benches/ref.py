#!/usr/bin/env python3
"""Reference start-up testbench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drytrim import sim
from drytrim.startup import NEVER, crossing, settle_time

PD_EDGE = 1e-6
PD_STOP = 5e-6
RAMP = 100e-6
RAMP_STOP = 104e-6

# Loads: int1's and int2's tail diodes, the real DAC with its outputs held at V_CM,
# a ladder stand-in (replica PMOS diode and rppd), and a VCM stand-in.
LOADS = """
VREF vdd vddr 0
VCMS vcms 0 0.65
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

PROBES = "i(vm1) i(vm2) i(vm3) i(vm4) i(vref) v(pd) v(vdd)"


def release_deck():
    # PD falls at 1 us with a 1 ns edge through 1 kohm
    return f"""VDD vdd 0 {{vdd}}
VPD pdin 0 pwl(0 {{vdd}} {PD_EDGE} {{vdd}} {PD_EDGE + 1e-9} 0)
RPD pdin pd 1k
{LOADS}
.control
tran 2n {PD_STOP}
wrdata release.txt {PROBES}
.endc
"""


def ramp_deck():
    # supply ramps from 0 over 100 us with PD held low
    return f"""VDD vdd 0 pwl(0 0 {RAMP} {{vdd}})
VPD pdin 0 0
RPD pdin pd 1k
{LOADS}
.control
tran 5n {RAMP_STOP} uic
wrdata ramp.txt {PROBES}
.endc
"""


def currents(path):
    time, columns = sim.table(path, 7)
    time = np.array(time)
    ib1, ib2, idac, ilad, supply, pd, vdd = (np.array(column) for column in columns)
    # ammeters read the current into their + node, which is the output current for IB1, IB2 and IDAC
    return time, {"ib1": ib1, "ib2": ib2, "idac": idac, "ilad": ilad}, supply, pd, vdd


def expected(temp):
    ptat = (temp + 273.15) / 300.15
    return {"ib1": 5e-6 * ptat, "ib2": 2.5e-6 * ptat, "idac": 4e-6, "ilad": 2e-6 * ptat}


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


def main():
    corner, vdd, temp = sim.corner()
    print(f"ref start-up at {corner}, {vdd} V, {temp} C")

    # run the PD release
    sim.run("release", release_deck())
    time, outputs, supply, pd, _ = currents(sim.workdir() / "release.txt")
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

    # run the supply ramp, timed from VDD reaching its final value
    sim.run("ramp", ramp_deck())
    time, outputs, _, _, _ = currents(sim.workdir() / "ramp.txt")
    ramped = startup(time, outputs, RAMP, temp)
    print(f"startup_us = {ramped:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"ref bench failed: {error}", file=sys.stderr)
        sys.exit(1)
