# Wake bench stopped at tt and 1.08 V during the supply ramp

A run of the wake bench at tt with the supply at 1.08 V (`signoff sim signoff/drytrim.toml wake --corner tt
--samples 0`, which also runs the row that the sign-off runs at fast and 1.08 V) stopped in the release case with
"Timestep too small" on the board supply node, 70 ns into the 100 ns supply ramp. The same case at fast and 1.08 V,
and at tt and 1.2 V, ran through.

The deck lets ngspice take steps of up to 1 ns. A copy of the release deck run with a largest step of 0.5 ns, and
one with 0.25 ns, both passed the ramp (plain ngspice runs of the bench's deck, schematic).

The whole-circuit benches (wake, supply and stair) now run their decks through one helper that reruns a deck with
half the largest step when ngspice stops with "Timestep too small", and says so in the output. The supply and stair
benches ramp the supply in the same way. A deck that runs through with 1 ns is not rerun, so its figures do not
change. In the clean-clone CI run of commit ac3df77 the ramp case of the wake bench at slow took the rerun too.
