# Whole-circuit step with the folded int1

With the folded int1 and the room-checking supply_good, the wake and supply benches stopped at slow and fast with
"Timestep too small" on the board supply node (vdd_board), at 1.28 us in the wake release case at slow and at
2.46 us in the supply run at fast, 0.3 to 0.5 us after PD fell, while the reference and the integrators start up.
Both ran with a largest step of 2 ns.

The supply deck at fast ran through that instant with a largest step of 1 ns and with no separate largest step at
all (0.5 ns), so every whole-circuit run now lets ngspice step up to 1 ns. The bench time-outs were raised with it.
