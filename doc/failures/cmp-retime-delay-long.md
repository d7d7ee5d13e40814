# cmp: the first retiming delay line was too slow

## What failed

The first delay line for the retiming clock had four inverters with stacks of eight minimum-size devices, and
retimeb was driven straight from the last of them by an inverter of 0.5 um NMOS and 1 um PMOS. In a plain ngspice run
of the cmp bench circuit at slow (schematic, warm-up with the 0.1 mV and 100 mV cases only), retime rose 4.02 ns after
CLK and Q crossed half the supply 4.26 to 4.29 ns after CLK, against 3.9 ns for dac_edge_late_ns. The spread was
already 0.027 ns.

## Cause

Four stacked stages took 3.0 ns from the comparator's local clock, which itself rises 0.37 ns after CLK at slow.
The last stack's slow edge then took another 0.46 ns to switch the retimeb inverter, because a wide inverter fed by
a slow ramp conducts from both sides for most of the edge.

## Fix

The line now has three stacked stages and a minimum-size inverter after the last one, which turns the slow ramp into
a sharp edge before the wider retimeb and retime inverters. retime rises 2.79 ns after CLK at slow, 0.31 ns after the
latest decision of the SR latch. The figures at every corner are in "cmp: the DAC edge moves with the regeneration
time", section Fix.
