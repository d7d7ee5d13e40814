# int1 DC gain at the fast corner

The int1 bench at fast prints dc_gain_db = 39.15 (schematic), against the specification's 40 dB. A_int at the corner is 33.0 dB, with Gm = 21.5 uS and G_p = 480 nS, and r falls from 0.62 at 27 C to 0.505 at 105 C (r_ratio 0.81).

The gain after trim depends on how much G_p grows from 27 C to 105 C at the corner's process, because the code is held. At ff, G_p grows from 360 nS to 480 nS (1.33 times), while the NRL follows 1/T (0.79 times). Most of G_p is the g_ds of the loads, which at 105 C sit only 0.17 V above their V_DSAT of 0.295 V.

Two changes were tried and backed out:
- Cascodes of 40u/2u instead of 20u/1u, for a higher output resistance on the pair side. dc_gain_db fell to 39.0 and the chosen code moved from 6 to 5.
- Every P unit lengthened from 14 um to 16 um. dc_gain_db fell to 38.5 and r_ratio to 0.767, because the longer loads have a higher V_DSAT and their g_ds grows faster with temperature.

The row is not met. A load with a lower V_DSAT (wider P units) would hold its g_ds at 105 C, at the cost of PB capacitance and wake-up time. A V_CM that falls further at 105 C would do the same, but int1's pair and cascode have only 5 mV of margin there.
