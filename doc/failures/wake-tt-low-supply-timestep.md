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

The ramp case at slow still takes the rerun. A copy of its deck from the clean-clone CI run of 690cb80, run by hand
with the 1 ns largest step, stopped at 6.102 us, 0.10 us after the supply reached 1.08 V, while supply_good rose
from 0.03 to 0.49 V within 2.3 ns; ngspice also warned of a singular matrix at the internal node of the DAC's XRBN
rppd. The cause inside that edge is not found, and the rerun costs about 5 minutes of one run.

