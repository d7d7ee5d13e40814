# Held code turns the integrators unstable at -40 C and 1.32 V

With the 27 C code held over the temperature and supply extremes of the corner's process, the first int1 runs (ideal 2 uA ladder current) gave a least G_net of -14 nS at -40 C and 1.32 V for the tt and ss processes. At 105 C and 1.08 V, G_net reached 424 to 514 nS, because V_CM is high where V_GS is low and the loads leave saturation there.

With the real reference and ladder, and after the NRL and headroom changes described in the other int1 notes, the signoff runs gave gnet_cross_ns of +9.9 (tt), +11.6 (slow) and -8.8 nS (fast) for int1. For int2 the figures were +2.1, -0.07 and -4.8 nS. The least gain over the four cases (gain_cross_db) is 22.9 to 30.4 dB, which is set by the 105 C and 1.08 V case, where the loads have less than 0.3 V of V_SD.

This is not fixed. A lower r0 would help the cold case, and loads whose G_p moves less with V_SD would help the hot case.

After the wake-up and int2 headroom changes, gnet_cross_ns is +9.9 (tt), +11.6 (slow) and -8.8 nS (fast) for int1, and +5.3, +1.8 and -0.035 nS for int2. gain_cross_db is 26.3, 30.3 and 22.2 dB.
