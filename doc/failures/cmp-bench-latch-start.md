# cmp bench: no operating point for the retimed latches at ss, -40 C, 1.32 V

With the retiming latches in the comparator, the cmp bench found no operating point at ss, -40 C, 1.32 V with wcs
passives (`signoff sim benches/crossings.toml cmp --corner slow_high --samples 0`, schematic). Newton, gmin and
source stepping failed, and the transient operating point stopped with "timestep too small" at the comparator's
local clock. The cell before retiming ran at the same crossing.

The SR latch and the two retiming latches are bistable, and at rest every node of the comparator sits at a rail
or at a weak keeper, so Newton from zero has no path to either state. The bench now starts the SR latch and the
outputs in one state with nodesets. The warm-up clocks decide both ways before any measured clock, so the start
state does not reach a figure: at tt the bench prints the same figures to the last digit (edge_error_db 88.01,
dac_edge_late_ns 1.8651), and at the crossing it runs with edge_error_db 91.25 and dac_edge_late_ns 1.750.
The whole-circuit benches start from zero with uic and were not affected.
