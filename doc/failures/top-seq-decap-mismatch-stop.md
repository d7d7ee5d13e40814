# NMOS gate capacitor on the sequencer supply stopped a mismatch run

Mismatch sample 4 of the staircase at tt stopped with "Timestep too small, trouble with node vdd" at 0.5615 us,
while the nominal run and the other samples ran through. The stop was reproduced in a deck of the first 0.8 us of
the staircase (schematic, sample 4 of the tt mismatch models, code 4, `tran 0.5n 0.8u uic`), where it comes at
the same instant.

## What the run shows

The stop is not at the moment the header turns on. PD falls at 0.5 us, and vdd_seq is within 1 mV of VDD by
0.515 us. At 0.5615 us the reference's supply_good comparator is switching (its output node cobb overshoots VDD by
3 mV), 45 ns before supply_good reaches the sequencer. The same deck was then run with the gate capacitor XCH on
vdd_seq changed and nothing else.

| XCH | Capacitance on vdd_seq | Sample 4 |
|---|---|---|
| NMOS 10u/10u, 2 fingers (first cut) | about 1 pF | stops at 0.5615 us |
| NMOS 50u/2u, 10 fingers | about 1 pF | stops at 0.5615 us |
| two NMOS 10u/5u | about 1 pF | stops at 0.5599 us |
| NMOS 10u/5u | about 0.5 pF | runs |
| NMOS 10u/2u | about 0.2 pF | runs |
| removed | | runs |
| PMOS 10u/10u, gate to VSS, source, drain and well on vdd_seq | about 1 pF | runs |

With the NMOS of the first cut, seeds 2, 3 and 5 to 8 of the same deck run through, and sample 4 also runs with
the whole-circuit step settings of the benches (`tran 0.5n T 0 2n`). With the PMOS capacitor, samples 1 to 6 run
through the old settings.

## Cause

The stop follows about 1 pF of NMOS gate capacitance between vdd_seq and VSS, whatever its geometry, and it needs
the event on VDD from the supply_good comparator. A PMOS of the same gate area on the same node passes, so the
capacitance alone is not the cause. In the last stored points vdd_seq stays 60 uV below VDD, so the header does not
reverse. Which term of the NMOS model fails to converge there was not isolated, and the stop is sensitive to the
step sequence (other seeds and the benches' 2 ns largest step run through), so the fix below is shown only by the
runs in the table and by the five staircase samples.

## Fix

XCH is now a PMOS gate capacitor of the same size, with its gate on VSS and its source, drain and n-well on
vdd_seq. It gives the same capacitance in inversion, adds the well's junction capacitance, and still draws nothing
in power-down, because the header is then off and vdd_seq falls to VSS.

With the PMOS capacitor, the staircase at tt and its five mismatch samples all ran through
(`signoff sim signoff/drytrim.toml stair --corner tt`, schematic, sequencer in Icarus). Sample 4 now reaches the end
with an ideal error of 3.78 %FS at the -0.5 FS step, over the 2 %FS limit as before (the other samples reach
1.77 to 2.68 %FS).
