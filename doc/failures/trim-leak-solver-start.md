# Trim leaks at the solver's start

At fast the trim search gave r of 0.465, 0.560 and 0.551 for codes 2 to 4, a step of 20.5% and a fall of 1.7%
(`signoff sim signoff/drytrim.toml int1 --corner fast`, schematic, in a clean-clone run of commit 4290249). That was read
as a ladder whose binary segments do not add up. The ladder was not the cause.

Each leak is the slope of int1's forced output current over a 5 mV sweep, about 80 pA on top of the DAC's 4.2 uA that
flows in the same source, so it rests on differences of 2e-5 of the current. Every DC solution started from zero, and
at most corners Newton, gmin stepping and source stepping failed in turn before a transient operating point or the
last stepping method succeeded. Each code's sweep therefore ended at a slightly different converged point, and the
solutions of two such runs differed by up to 6e-7 of the current, which moved single leaks by a few tenths of a nS and
the heads-off G_p from 34.07 to 32.65 nS.

Every integrator deck now starts from nodesets taken from one DC point of the same test circuit under the same
header and supply (drytrim/trim.py). The same run then gives r of 0.485, 0.521 and 0.570 for codes 2 to 4, steps
of 6.7% to 9.3% at tt, slow and fast, and a heads-off G_p of 34.07 nS at fast that stays the same to five digits with
reltol at 1e-5, 1e-6 or 1e-7 (plain ngspice on the run's own decks, schematic). The int1 deck of five DC solutions
that took 3.4 minutes at fast now takes about a second, and its sweep moved by under 0.05 nS.
