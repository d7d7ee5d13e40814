# wake: a settling bound that could not fail, then one that was too tight

The wake bench first counted x1 and x2 as settled within 0.15 V, twice the planned x1 peak, so an x1 still moving
well outside the running loop's swing when READY rose passed. The bound now comes from the loop's own swing: the
peak of x1 and x2 over the last 2 us of a record, with READY high, plus 10%.

Taken from the PD-release case alone, that bound failed at slow. The release case gave 47.2 mV of x1 and 26.6 mV
of x2, while the settled ramp case reached 50.3 mV and 34.0 mV in its own last microseconds, so the ramp case was
judged unsettled 5.6 us after the ramp (margin -3.09 us). With a 0.25 FS input the loop's swing changes by up to
a third from one microsecond to the next (x1 peaks of 33 to 54 mV per microsecond in the settled release case), so
2 us of one record does not hold the whole swing.

The bound is now the larger peak of the last 2 us of both cases, plus 10%. The same slow run's records then give
settling margins of 1.09 us (PD release) and 1.18 us (supply ramp), against 1.27 and 1.39 us with the 0.15 V
bound in the first cut's whole run. The figures are from the schematic, `signoff sim signoff/drytrim.toml wake --corner slow --samples 0`, the
second pair taken again from that run's saved waveforms with the revised bench.

Still open: in the clean-clone CI run of commit afd76b8 (schematic), the ramp case at tt was judged settled
2.845 us after the ramp ended, 0.64 us after READY (margin -0.64 us). The last state out of bounds was x2, which
reached 40.2 mV against a bound of 39.9 mV (1.1 times 36.3 mV, the larger x2 peak of the last 2 us of both cases);
x1, the common mode and the bias were inside theirs from 0.69 us on. The loop is running by then, so this is the
bound again: x2's running swing moves by more than 10% between the windows. No fix is made yet, and the bound
is not widened; wake_settled stays in signoff/pending.

With the folded int2, the retimed DAC and int1's bulk-on-VDD NRL, the clean-clone CI run of commit ac3df77
(schematic) met the row at tt (0.75 us) and fast, and missed it at slow in the PD-release case: the states were
judged settled 3.107 us after release, 0.199 us after READY. x2 reached 38.7 mV at 3.10 us against a bound of
35.8 mV (1.1 times 32.6 mV), and x1 53.2 mV at 3.03 us against 53.0 mV, while the common mode and the bias were
inside theirs from 1.66 us on. The loop runs normally at that time, with READY high. This is the third form of the
bound, and it still misses by the variation of the running swing, so the row stays in signoff/pending. A bound
taken from the state peaks of the running loop at the same input, which the real-number model gives, would not
depend on which 2 us of a record are kept.
