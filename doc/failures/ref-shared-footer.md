# Shared power-down footer leaked back through the diodes

The first cut drew 208 nA in the reference at ff, 1.32 V and 105 C in power-down, most of it in long lv NMOS
mirrors whose drains the power-down switches hold at VDD (M2 62 nA, the ILAD sink 76 nA, the zero-TC follower
44 nA). The DAC's PMOS copy (XMNB3, XMNC3) drew 173 nA the same way. A long lv NMOS has a threshold near 0.2 V,
so a zero V_GS does not turn it off.

The first fix returned every NMOS mirror, rppd and comparator tail of the reference to one node with a
single minimum-length footer, and every DAC bottom device to another. A transient of the reference, the
ladder and the DAC alone with PD high at ff, 1.32 V and 105 C then read 647 nA in the reference and 147 nA
in the DAC, worse than before. The footer node floated up and the current returned to VSS through the
diodes whose gates and drains power-down holds low (M1A into ng, the bias_good replica into cg, the DAC's
input copy into nbg), so no branch was opened. The 0.5 um logic devices of the same attempt leaked more
than minimum-length ones, because the lv NMOS leaks 25 nA/um at L = 0.5 um and 3.7 nA/um at 0.13 um at
that corner (the lv PMOS is the other way round, 0.7 against 8.1 nA/um).

Each branch whose drain is held high now has a footer of its own, and each mirror input has a matched
footer of the same current density so that the copies still match. The logic uses minimum-length NMOS and
0.5 um PMOS devices. The same transient now reads 40 nA in the reference, 25 nA in the DAC and 14 nA in the
ladder.
