# Integrator bias slow to settle after power-down

In the whole-circuit wake bench at tt, int1's output common mode stayed 0.24 to 0.29 V below V(VCM) from about 3 to 4 us and came within 20 mV only at about 6 us, while READY rose 2.7 us after PD fell at 1 us.

A deck with the real reference, ladder, int1, int2 and DAC (PD falling at 1 us, the integrators held in reset) showed the cause. PB, the gate node of every P unit in each integrator, is pulled to VDD in power-down and was pulled down only by the 2.5 uA bias leg. In int1 that node carries about 4800 um2 of gate, so PB took 5.5 us to come within 5 mV at tt. Until PB settles, the cascode bias (fed from PB) holds the pair off, the tap and V_CM stay near 0 V, and the CMFB has no reference. int2 has the same bias leg and took 5.9 us.

A pull-down that helps only while a load replica carries less than two thirds of its current was tried first. The reference's bias outputs overshoot by about 2 times during start-up, so the pull-down and the bias leg drove PB 0.2 V below its final level at slow, and PB then took 2.1 us to recover. It was backed out.

The bias leg now carries 20 uA in int1 (eight N units into sixteen P units) and 10 uA in int2 (four N units into eight P units), at the same ratio to the loads. This costs 25 uA at tt. The same deck then gave the settling times below, measured from PD falling. The common mode is judged against its own final value, because with the integrators in reset the DAC drives its differential current through the reset switch and leaves a static offset.

| node | tt | slow | fast |
|---|---|---|---|
| int1 PB within 5 mV | 0.65 us | 1.03 us | 0.95 us |
| int2 PB within 5 mV | 0.77 us | 1.14 us | 0.92 us |
| V(VCM) within 5 mV | 0.93 us | 1.41 us | 1.19 us |
| int1 output CM within 20 mV | 0.77 us | 1.45 us | 0.95 us |
| int2 output CM within 20 mV | 0.66 us | 1.15 us | 0.92 us |
| int1 CMFB gate within 5 mV | 1.05 us | 1.55 us | 1.36 us |
| int2 CMFB gate within 5 mV | 1.17 us | 1.75 us | 1.30 us |

Before the change the same deck gave 5.5 us (int1 PB), 6.3 us (V(VCM)) and 6.5 us (int1 output CM) at tt.
