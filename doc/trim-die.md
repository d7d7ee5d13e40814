# Trimming the die that the staircase simulates

The trim code is chosen from int1's leak at all 16 codes and its G_p with the NRL heads held off, at 27 C and
1.2 V (README, Design notes). The block benches take both from a test circuit of the reference, the ladder, both
integrators and the DAC. In a mismatch sample that circuit is a different die from the macro in the staircase deck,
because ngspice draws each device's mismatch as it expands the instances, in their order, and the macro holds
other instances (the PD gates, the clock gates, the sequencer's header) before the reference and int1.

## How the staircase trims its own die

When the model header selects a kit library section ending in _mismatch, the staircase bench runs its trim decks
on the macro in the netlist file of its own transient deck (with the d_cosim sequencer), so that every device
takes the same draw as in the transient. Voltage sources reach the macro's internal nets by their hierarchical
names: int_reset is held low, the DAC's drive q and qb are held at 0 and VDD, and int1's and int2's outputs are
shorted through 0 V sources, of which the first is swept by plus and minus 5 mV at each code, as in the test
circuit. A source on a name that the macro lacks would sit on a new, open node without a word from ngspice, so the
bench first checks that every such net is in the macro's subcircuit (tests/test_trim.py). The start of the macro's
solution comes from the test circuit's solution under the macro's names, solved once on the macro.

Without mismatch every instance of int1 is the same, and the bench keeps the test circuit, which solves in about
half the time.

## Runs that check it

These were run by hand on the run folders of the clean-clone CI run of commit 2c234bf (schematic), with the bench
code of commit 690cb80.

- Same draws: in sample 2 at tt, the mismatch threshold shift (delvto) of int1's input devices XM1 and XM2 printed
  by ngspice was -0.5907 mV and -0.3544 mV both in the trim deck on the macro and in the staircase deck itself,
  and -0.7659 mV and +0.0364 mV in the separate test circuit.
- Same leaks without mismatch: at tt, the 16 leaks from the macro and from the test circuit differ by at most
  3.4 pS (at 19 to -6 nS).
- The trim search on the macro took 59 s in sample 2, against 26 s on the test circuit.

The codes that the two circuits pick in the five samples at tt are:

| Sample | Test circuit (CI run of 2c234bf) | Macro of the sample |
|---|---|---|
| 1 | 4 (r 0.597) | 6 (r 0.632) |
| 2 | 5 (r 0.609) | 5 (r 0.633) |
| 3 | 6 (r 0.621) | 7 (r 0.639) |
| 4 | 5 (r 0.613) | 5 (r 0.600) |
| 5 | 6 (r 0.609) | 6 (r 0.603) |

With its own die's code, the staircase of `signoff sim signoff/drytrim.toml stair --corner tt` (schematic, the
code of commit 690cb80) gave a worst step error against ideal of 1.04 %FS over the five samples (sample 2, at -0.5 FS), against
0.91 %FS with the test circuit's codes in the CI run of 2c234bf, within the 2 %FS of staircase_ideal_mismatch.
The two runs differ also in the truncation tolerance of the staircase deck (doc/simulation-time.md).
