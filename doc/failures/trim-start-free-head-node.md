# Start decks at the cold extremes under ngspice's own iteration limits

The start decks of the integrator benches solve the test circuit from zero under the test circuit's raised
iteration limits (itl1 and itl2 of 1000), which let every failing gmin step run 1000 Newton iterations. With
ngspice's own limits (itl1 100, itl2 50) the fifteen start decks at ss, tt and ff, each at 27 C and 1.2 V and at
the four temperature and supply extremes, took 3 to 11 s against 27 to 67 s (plain ngspice runs side by side,
schematic), so every start deck was moved to them.

In the next `signoff sim signoff/drytrim.toml int1 int2 cmfb` (extracted int1), the int1 and int2 decks at
-40 C and 1.32 V (int1_cross_m40_1p32, int2_cross_m40_1p32) at tt, and int2's in two of its mismatch samples, were
still in gmin stepping after three minutes, against 3 s from the earlier start, and the run was stopped. At -40 C and 1.32 V
int2's NRL head carries no current at the held code, so its head node is free within ngspice's tolerances. The
raised limits' path left it at 1.136 V and the quicker path, which ends in ngspice's transient operating point, at
0.934 V (tt, code 6), a start from which Newton no longer converges at the sweep's first point.

Only the trim search's start deck, at 27 C and 1.2 V, now runs under ngspice's own limits. There every head
conducts, and the two paths gave the same node voltages within 6 uV at ss, tt and ff. The starts at the corners and
extremes keep the raised limits. The rerun gave every int1, int2 and cmfb figure within 1e-4 of a `make signoff` of
6398e56 in a fresh clone, except the code steps, which moved with the start as before (doc/simulation-time.md).
