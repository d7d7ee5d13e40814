# int1 pair output conductance

With a plain degenerated NMOS pair (10u/1u a side) the pair's g_ds was 9 to 12 uS at 20 uA. Source degeneration of 21.5 kohm a side divides it by only about 7, which left about 1.3 uS a side, four times the long-channel PMOS load and far above the 0.6 uS a side that A_int of 36 dB allows.

The lv NMOS intrinsic gain near threshold is about 30 at every length tried (1 to 8 um), so a longer channel does not help. An NMOS cascode was added above each pair device, biased from a replica diode that sits 0.17 V (5 uA in 34 kohm rppd) above the degeneration tap. The dev trim sweep at tt then gave G_p of 288 nS differential and A_int of 36.7 dB.

The cascode costs headroom. At the top of the 0.5 FS step with the x1 peak forced, the pair and cascode margin in int1 is 21 mV at tt, and the int2 pair margin is -8 mV, so both are still short.
