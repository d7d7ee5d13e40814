# Staircase of a mismatch sample stopped under reltol 1e-3

The staircase deck was moved from the reltol of 1e-4 that [spice] sets to 1e-3, after hand runs of the nominal decks
at tt, slow and fast ran 1.5 to 1.8 times faster with step means within 0.12 %FS (doc/simulation-time.md). In the
next clean-clone run of `.ci/run` (commit 2453783, on six cores beside a second run on two), the deck of tt's first
mismatch sample stopped with "Timestep too small" at 7.30537 us ("cause unrecorded"), both with the 1 ns largest step
and with the 0.5 ns rerun, so the bench failed and staircase_ideal_mismatch had no value. The nominal decks had been
tried with 1e-3, but no mismatch sample had.

Commit 3a33d18 then reran a stopped staircase deck with the tolerance of [spice] before halving its step. Its
clean-clone run on eight cores failed: tt's first and third samples stopped under 1e-3 (at 3.48 and 16.84 us) and
ran through on the rerun, but the deck at slow ended 1.876 us in with "time reversal in Icarus Shim VPI" (the d_cosim
sequencer behind a time point that ngspice withdrew), which no rerun catches, so staircase_line had no value at slow.
The hand run of the same slow deck under 1e-3 had run through. The staircase deck is back at the 1e-4 of [spice],
with which its decks ran through in the clean-clone runs of 690cb80, 39677f0 and 3451c3e; 1e-3 is not used.
