# NRL devices out of saturation at the fast corner

With the real reference in place, the int1 bench at fast printed dc_gain_db = 30.2 and r_ratio = 0.50. The operating point showed the NRL pair M5 to M8 at V_SG = 53 mV with about 26 nA in M7. The NRL devices are diode-connected or cross-coupled, so their V_SD equals their V_SG at balance, and 53 mV is well under the 4 U_T (130 mV at 105 C) that weak-inversion saturation needs. The cross-coupled pair then added its own g_ds (0.2 uS) to the output and lost most of its negative conductance.

The NRL units were 5u/1u, sized for the tt corner. They are now 1u/2u (ten times less W/L), which raises V_SG by about n U_T ln 10. At fast, M7 now sits at V_SG = 125 mV with g_ds of 15 nS, and the head V_SD stays above 0.18 V at slow. The weak-inversion gm of the NRL does not depend on W/L, so the trim range did not move.
