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

Run by hand from the ramp deck of `signoff sim signoff/drytrim.toml wake --corner slow --samples 0` on commit 61013ae
(schematic), the stop came at the same time point, 6.10225 us, and stayed there with itl4=40, with rshunt=1e12, with
pivtol=1e-16 and pivrel=1e-5, and with SPARSE in place of KLU. It passed that point with a largest step of 0.9 ns or
0.75 ns, and with 1 ns when the board's supply resistance was 0.001 ohm in place of 0.5 ohm, and the whole 12 us deck
ran through with 0.9 ns. So the stop is one time point at which Newton fails however far ngspice cuts the step, and
which a slightly different step pattern passes. The rerun stays at 0.5 ns: with 0.9 ns the whole deck took 1026 s
against 1015 s with 0.5 ns, since the truncation error, not the largest step, sets most steps in this deck
(doc/simulation-time.md).
