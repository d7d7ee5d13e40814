# Wake bench stopped at tt and 1.08 V during the supply ramp

A run of the wake bench at tt with the supply at 1.08 V (`signoff sim signoff/drytrim.toml wake --corner tt
--samples 0`, which also runs the row that the sign-off runs at fast and 1.08 V) stopped in the release case with
"Timestep too small" on the board supply node, 70 ns into the 100 ns supply ramp. The same case at fast and 1.08 V,
and at tt and 1.2 V, ran through.

The deck lets ngspice take steps of up to 1 ns. A copy of the release deck run with a largest step of 0.5 ns, and
one with 0.25 ns, both passed the ramp (plain ngspice runs of the bench's deck, schematic).

The wake bench now reruns a case with half the largest step when ngspice stops with "Timestep too small", and says
so in its output. A case that runs through with 1 ns is not rerun, so its figures do not change.
