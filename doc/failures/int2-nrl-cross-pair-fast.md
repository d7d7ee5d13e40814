# int2 NRL cross pair out of saturation at the fast corner

The first folded int2 used int1's NRL unit (0.5u/16u) with a diode pair of two units and a cross pair of three. `signoff sim signoff/drytrim.toml int2 --corner fast --samples 0 --out /work/runs/wt-int2/int2_fast_b` (schematic, ff, 105 C, 1.32 V) printed a least margin of -18.3 mV on XM7 and XM8 and -14.7 mV on the diode pair with the x2 peak forced (the run was stopped after its corner point). int1 at the same corner misses by about the same amount on its own cross pair.

The cause is the unit's low V_SG. Each unit carries about 0.4 nA there, and a 0.5u/16u PMOS at that current has V_SG of 0.128 V against a vdss of 0.129 V (single-device operating point, ff, 105 C), so half the x2 peak takes the cross pair out of saturation. The NRL's strength is set by the W/L difference between the cross and diode pairs, so a weaker NRL does not raise the current of a unit.

The NRL units are now 0.3u/40u, which raises V_SG by 54 mV at ff, 105 C without changing the weak-inversion gm. The same command then printed 31.2 mV on XM7 and XM8 (/work/runs/wt-int2/int2_fast_c). The higher V_SG lowers the cold top edge, which is the subject of int2-nrl-head-cold.
