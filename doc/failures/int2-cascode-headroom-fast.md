# int2 cascode in triode at the fast corner

The int2 bench at fast printed pair_margin_v = -0.105 with the x1 and x2 peaks forced, and r2_r1 = 0.641. At slow it printed tail_margin_v = -0.028 and the CMFB devices of int2 carried only 0.6 uA.

int2's gates and outputs both sit at V_CM, so the pair and its cascode share exactly V_GS1 of room above the pair sources. At ff and 105 C, V_GS1 is 0.43 V, while the two V_DSAT values and the x1 and x2 half-peaks add up to about 0.48 V. Most of that room was also given to the pair, because the cascode bias current flows from the tap through the degeneration resistors, which lifts the tap 0.12 V above the sources before the 0.17 V of the replica offset is added. At slow, V_CM is 0.60 V and V_GS1 is 0.45 V, which left the tails at their V_DSAT.

The following was changed in int2:
- The CMFB reference device is four times the sense pair (it was twice), so the outputs settle about n U_T ln 4 above V_CM (59 mV at fast, measured with the outputs forced).
- The cascodes are eight 5u/2u units, and the replica is one 5u/2u unit, for a lower V_DSAT.
- The replica offset resistor went from 225 um to 60 um (39 mV at 5 uA).
- The pair is two units, as in int1, so V_GS1 at slow is 20 mV lower.

With these changes the int2 bench gave the figures below (schematic, real reference and DAC, signoff runs at each corner).

| figure | tt | slow | fast |
|---|---|---|---|
| pair_margin_v | 0.040 | 0.023 | -0.047 |
| tail_margin_v | 0.134 | 0.001 | 0.227 |
| load_margin_v | 0.138 | 0.206 | 0.070 |
| r2_r1 | 0.789 | 1.025 | 0.517 |
| gnet_ns | 95.4 | 41.4 | 338.3 |

The fast corner is still short by about 50 mV. A reference device eight times the sense pair gave -0.020 V there, but it left the loads 0.041 V from triode, and r2_r1 fell to 0.34, so it was backed out. The stack at fast has only about 40 mV to spare in total, so the remaining fix is a lower V_DSAT for the int2 loads, which needs a bias diode of its own size and was not done.

The cost is in r2_r1, which was 0.951 (tt) and 0.641 (fast) before. At fast the cascode is still near triode, so G_p2 is high and int2's gain is low there. int2's gnet_cross_ns at fast is -0.035 nS, against -4.8 nS before, so the held-code case at -40 C and 1.32 V is still marginally unstable at the ff process.

The folded int2 replaced this telescopic stack, so the figures above describe a cell that no longer exists.
