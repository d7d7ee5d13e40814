# int2 NMOS cascode short of room when hot

After the common-mode offset of int2-nrl-head-cold, `signoff sim signoff/drytrim.toml int2 --corner tt --samples 0 --out /work/runs/wt-int2/int2_tt_d` (schematic) printed a least margin of 19.5 mV on the NMOS cascode XMK1 at 105 C and 1.08 V with int1's code held, and the slow run (/work/runs/wt-int2/int2_slow_d) printed 16.4 mV at the same temperature and supply. The sink below it had 122 mV to spare.

The cause is the cascode bias. The replica XMKR runs at 16 times the cascode's density, and its excess V_GS at 105 C already covers the sink's vdss. The 32 kohm under it added another 80 mV, so the sink sat near 0.27 V and the cascode took the loss of the lower output common mode.

XRKR is now 8 kohm (20 mV).
With it, the final runs printed 52.2 mV (XMS1) at tt and 53.5 mV (XMS1) at ss for 105 C and 1.08 V (/work/runs/wt-int2/int2_tt and int2_slow), and XMK is no longer the least margin at any crossing.
