# V_CM too high for the loads at the fast corner

With the real reference (IB1 of about 7 uA at ff and 105 C), the int1 bench at fast printed vcm_v = 0.895 and the outputs sat at 0.938 V. The fixed PMOS loads had only 0.38 V of V_SD against a V_DSAT of 0.28 V, so each load showed 1.17 uS of g_ds and G_p at the corner was 0.79 uS. dc_gain_db was 30.2 against the specification's 40 dB.

The cause is that every offset in the stack (V_CM above the tap, the cascode replica offset, the tap above the pair sources) is a PTAT current times rppd, which grows by 1.77 from slow to fast, while the supply grows by only 1.22. The pair and cascode need the V_CM offset at slow, and the loads need it small at fast.

The following was changed:
- An NMOS soft clamp (1u/4u, gate and drain at VCM, source at the tap) is placed across the V_CM resistor. It conducts only where the threshold is low (ff, hot), so V_CM drops to 0.85 V at fast while the resistor was lengthened to lift V_CM to 0.60 V at slow.
- The fixed loads went from twelve to eleven P units, since the NMOS mirror error left the CMFB devices with too little current and the outputs 25 to 44 mV above V_CM.
- The cascodes were doubled in width and the cascode replica offset was cut from 0.17 V to 0.12 V, which moves V_DS from the pair to the cascode.
- The P units went from L = 12 um to 14 um.

With the dev netlist at fast, dc_gain_db rose to 39.6 dB with every headroom margin positive. The row is still about 0.4 dB short there.
