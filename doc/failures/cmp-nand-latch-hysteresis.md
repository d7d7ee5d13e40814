# cmp: NAND latch on the StrongARM outputs gave hysteresis

## What failed

The first comparator drove a NAND SR latch directly from the StrongARM outputs (on, op). In the typical-corner delay deck, with the input stepped +100 mV, -100 mV and then plus and minus 1 mV, 100 uV, 10 uV and 1 uV on successive clocks, every small input after a decision of 1 was decided as 1 again. The comparator kept its previous decision for inputs of at least 1 mV.

## Cause

The input capacitance of a NAND input depends on the level of its other input, which is the latch output. The two StrongARM outputs therefore saw loads that differed with the stored state. In the first part of evaluation both outputs fall together by about a PMOS threshold, so a few percent of load imbalance becomes a differential signal of several millivolts at the latch input. That acts as an offset that follows the last decision.

## Fix

Each StrongARM output now drives one small inverter, whose load does not depend on the latch state. The inverted outputs (set, reset) are low in precharge, so the latch is a NOR SR latch. With this change, the same deck resolves 10 uV in both directions at tt, slow and fast. The delay for 100 mV at tt did not grow (0.66 ns against 0.68 ns before), because the inverters unload the StrongARM outputs.
