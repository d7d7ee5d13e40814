# Simulation time of the whole-circuit benches

The whole-circuit benches (stair, wake and supply) simulate every analog block and the sequencer on transistors,
with every device of the macro in one matrix. Device evaluation takes most of each Newton iteration, and the 456
transistors of the sequencer take about half of that, so the staircase runs the sequencer in a digital simulator
while wake and supply keep it on transistors, where its supply current must flow in VDD.

## Settings of every whole-circuit run

Every whole-circuit deck prints every 0.5 ns and lets ngspice step up to 1 ns (`tran 0.5n T 0 1n uic`), with KLU
as the sparse solver (`.options klu`). A largest step of 4 ns, or a 2 ns print step, stops near 0.6 us as the
reference's supply_good comparator switches. With the folded int1 and the room-checking supply_good, a 2 ns largest
step stopped the wake and supply benches at slow and fast on the board supply node, 0.3 to 0.5 us after PD fell,
so the run times below, measured with 2 ns, are low. At slow, and at tt with the supply at 1.08 V, a 1 ns
largest step also stopped the wake bench in its supply ramp, so every whole-circuit bench reruns such a deck with 0.5 ns.

ngspice lowers the truncation-error tolerance trtol from its default of 7 to 1 once a deck holds XSPICE devices,
as the staircase's d_cosim sequencer does, unless the control variable xtrtol is set. Every whole-circuit deck now
sets xtrtol=7, so the staircase steps under the same tolerance as the wake and supply decks, which hold no XSPICE
device. The staircase deck of the clean-clone CI run of commit 2c234bf at slow was run twice by hand, side by side
on the eight-core machine with two to four other ngspice runs (schematic):

| trtol | Time points | Run time | Step means (-0.5 FS, 0, +0.5 FS) | READY after PD |
|---|---|---|---|---|
| 1 (ngspice's XSPICE default) | 132763 | 973 s | -0.45976, 0.00122, 0.45976 | 2.9385 us |
| 7 (xtrtol=7) | 80812 | 617 s | -0.45976, 0.00122, 0.46098 | 2.9385 us |

The +0.5 FS means differ by 0.00122, one flip of the end weight of the sinc2 window (0.061 %FS); the bit streams part from the 70th bit of
the staircase on, as two runs of a one-bit loop do once one decision moves.

The macro's pin current is taken through a 0 V source (VPIN) between the board's bypass capacitor and the VDD pin,
so that the capacitor's current is not counted. The supply bench feeds each block's VDD pins through a 0 V source
of its own in a copy of the netlist and checks that the shares add up to the pin current.

## Relative tolerance of the staircase, tried and not kept

[spice] sets reltol=1e-4 for every simulation, which the block benches need for their leak sweeps and which helped
the kit's MOS models past "Timestep too small". The staircase deck was tried with `option reltol=1e-3` in its
control block, after the netlist's .option card. Its decks, with the trim code of each corner, were run by hand with each
tolerance (plain ngspice runs of the bench's deck, schematic, four to seven runs at a time on eight cores; run time is
ngspice's total analysis time):

| Corner | reltol | Time points (rejected) | Run time | Step means (-0.5 FS, 0, +0.5 FS) | Largest line error | READY after PD |
|---|---|---|---|---|---|---|
| tt | 1e-4 | 102819 (22130) | 1436 s | -0.49756, 0.00122, 0.49878 | 0.020 %FS | 2.7820 us |
| tt | 1e-3 | 56679 (6731) | 943 s | -0.49756, -0.00122, 0.50000 | 0.081 %FS | 2.7820 us |
| slow | 1e-4 | 103641 (22828) | 1259 s | -0.45976, 0.00122, 0.46098 | 0.020 %FS | 2.9385 us |
| slow | 1e-3 | 54795 (6200) | 703 s | -0.45976, -0.00122, 0.45854 | 0.020 %FS | 2.9385 us |
| fast | 1e-4 | 98958 (20786) | 1151 s | -0.53049, 0.00000, 0.53049 | 0.000 %FS | 2.7037 us |
| fast | 1e-3 | 57748 (7736) | 714 s | -0.53171, 0.00000, 0.53171 | 0.000 %FS | 2.7038 us |

Each mean moved by at most 0.00244, twice the end weight of the sinc2 window (0.12 %FS), as two runs of a one-bit
loop differ once one decision moves, and the runs were 1.52, 1.79 and 1.61 times faster. `signoff sim
signoff/drytrim.toml stair --corner tt --samples 0` then gave the same figures as the hand run at 1e-3 (ideal error
up to 0.122 %FS, line error up to 0.081 %FS) in 13.4 minutes, with one other ngspice run on the machine.

The wake and supply decks keep 1e-4. The wake's ramp deck at slow with 1e-3 stopped with "Timestep too small" on
the board supply node 1.38 us in, while the supply was held at 0.8 V. In the first clean-clone run with 1e-3, the
staircase of tt's first mismatch sample stopped at 7.3 us with 0.5 ns after stopping with 1 ns (doc/failures,
stair-reltol-sample-stop). The next commit, 3a33d18, reran a stopped staircase deck with 1e-4 before halving its
step. Its clean-clone run on eight cores failed in 58 minutes 56 seconds: the staircases of tt's first and third
samples stopped under 1e-3 at 3.48 and 16.84 us and were rerun, and the staircase at slow ended 1.876 us in with
"time reversal in Icarus Shim VPI", d_cosim's Icarus falling behind a time point that ngspice withdrew, so
staircase_line had no value at slow. The staircase deck therefore keeps 1e-4, as in the green runs of 690cb80,
39677f0 and 3451c3e.

The truncation tolerance alone was tried next, on the first 8 us of the staircase deck (PD release, wake-up and
about 40 running clocks, nominal code of each corner, plain ngspice on the schematic, five to eight runs at a time
on eight cores),
with reltol at 1e-4:

| Setting | Newton iterations at tt, slow, fast | Run time at tt, slow, fast |
|---|---|---|
| xtrtol=7 (kept), 1 ns largest step | 87492, 90458, 84882 | 149, 157, 151 s |
| xtrtol=7, 2 ns largest step | 79855, 83237, 77079 | 143, 146, 139 s |
| xtrtol=20 | 70223, 70888, 70058 | 125, 125, 124 s |
| xtrtol=50 | 56935, stopped, 57841 | 99, -, 104 s |

At slow, xtrtol=50 ended 1.8756 us in with the same "time reversal in Icarus Shim VPI" that reltol 1e-3 gave at
1.876 us, so the d_cosim sequencer, not the analog solver, sets how far the step control can be loosened. A 2 ns
largest step saves about 5%, because the steps between clock edges converge in one or two iterations. Neither is
kept: each was run on 8 us of three nominal decks only, while the mismatch samples were where reltol 1e-3 failed.

## The wake's ramp at slow

The wake's ramp deck at slow stops at 6.102 us with a 1 ns largest step, while supply_good rises (doc/failures,
wake-tt-low-supply-timestep), and is rerun with 0.5 ns. Run by hand from the same deck (schematic), the stop stayed
at the same time point with itl4=40, with rshunt=1e12, with pivtol=1e-16 and pivrel=1e-5, and with SPARSE in place
of KLU; it passed that point with a largest step of 0.9 ns or 0.75 ns, and with 1 ns when the board's supply
resistance was 0.001 ohm in place of 0.5 ohm. The whole 12 us deck then ran through with 0.9 ns in 1026 s (37220
time points, one other ngspice run on the machine) and with 0.5 ns in 1015 s (46663 time points, alone): in this deck
the step is mostly set by the truncation error, not by the largest step, so a rerun with 0.9 ns would save nothing
over 0.5 ns. The rerun stays at 0.5 ns, and the stopped 1 ns run is what the stop costs: 6.8 minutes in a
run of `signoff sim signoff/drytrim.toml wake --corner slow --samples 0` on commit 61013ae, with four to seven
ngspice runs on the eight cores.

## Sequencer in Icarus during the staircase

`make seq` synthesises rtl/drytrim_seq.sv with Yosys into build/seq/drytrim_seq.v and compiles that gate netlist
with the kit's standard-cell Verilog models into build/seq/drytrim_seq.vvp. Icarus rejects the models' ifnone
edge paths, so the Makefile compiles a copy without them. Every path delay in those models is zero and Icarus
ignores specify blocks by default, so the cells' function is unchanged.

The stair bench replaces the sequencer's transistor subcircuit in its copy of the netlist by d_cosim (simulation
"ivlng"), with adc_bridge inputs and dac_bridge outputs switching at half the supply and delays of 0.1 ns, and says
so in its output. The bridges' pin order is checked against the gate netlist's port list. The header and its gate
capacitor stay on transistors, but nothing draws current from the switched supply then, so the staircase does not
show the logic's supply current. Set DRYTRIM_SEQUENCER=transistors to run the staircase with the transistor-level
sequencer.

d_cosim needs ivlng.so, ivlng.vpi and libvvp.so in ngspice's library folder, which .ci/run checks.

## Measured run times

Each time is the wall time of one `signoff sim signoff/drytrim.toml BENCH --corner CORNER --samples 0`, trim
search included, on one thread of an eight-core machine that the other work loaded to a load average of 2 to 3
(schematic). Wall times on these machines vary by up to a factor of two with load.

| Bench | Corner | Sequencer | Run time | Trim search in it |
|---|---|---|---|---|
| stair | slow | gate netlist in Icarus | 10.3 min | 2.6 min |
| stair | tt | transistors | 16.7 min | |
| supply | slow | transistors | 8.8 min | 3.2 min |
| wake (two cases in parallel) | slow | transistors | 10.6 min | 3.5 min |
| cmp | slow | | 2.3 min | |
| stair, tt and five samples in parallel | tt | gate netlist in Icarus | 13.2 min | |

Later single runs on the schematic, with a largest step of 1 ns and up to four such runs at a time on the eight
cores (`signoff sim signoff/drytrim.toml BENCH --corner CORNER`, mismatch samples included where the bench has any):

| Bench | Corner | Run time | Time-out set |
|---|---|---|---|
| int1, nominal and five samples in parallel | fast | 48.8 min | 100 min |
| int2, nominal and its samples in parallel | tt | 34.5 min | 70 min |
| wake | fast at 1.08 V | 31.9 min | 65 min |
| wake | fast | 28.2 min, then 15.7 min with XMR resized | 65 min |
| cmfb | tt | 6.4 min | 30 min |
| loops | tt | 0.7 min | 2 min |

## Mismatch samples of the block benches

Only three rows read a mismatch sample: int1's G_net (int1_gnet_mismatch), int2's G_net at -40 C and 1.32 V
(own_int2_gnet_cold_mismatch) and the staircase's step errors (staircase_ideal_mismatch). In a sample the int1 bench
therefore runs the trim, the corner's operating point and leak, and the phase deck that gives the offset, but not
.noise nor the four temperature and supply extremes, and the int2 bench runs int1's trim and the cold, high-supply
case alone; each says so in its output. Most of a sample's time went into the start decks of the extremes. The
start decks are also shared by header text now, so that the corner's own header and its copy at 27 C and 1.2 V,
which are equal at tt, make one start deck, not two.

`signoff sim signoff/drytrim.toml int1 --corner tt -j 4` (schematic start decks, extracted int1, with a two-core CI
run beside it) then took 31 to 37 s a sample and 103 s for the nominal run, against 2.3 to 4.9 minutes a run in
the CI run of 690cb80, and gave the same figures: G_net in the samples 11.152 to 12.112 nS (11.152 to 12.111 in
CI), and the offsets -1.099, +1.381, -1.346, +1.180 and -0.985 mV, as in CI. The int2 bench at tt with its samples
gave own_int2_gnet_cold_mismatch 12.692 to 13.293 nS, as in CI.

## Staircase against the transistor sequencer

The staircase at tt was run once with each sequencer (schematic, `signoff sim signoff/drytrim.toml stair --corner
tt`). The transistor run was made with the bench as it stood before the Icarus sequencer was added, which is what
DRYTRIM_SEQUENCER=transistors runs now, and the Icarus run was the nominal run of the five mismatch samples. The transistor run had the first cut's NMOS gate capacitor
on the sequencer supply, the Icarus run the PMOS one that replaced it; the capacitor sits on a node that the
Icarus sequencer does not load.

| Step | Transistor sequencer | Gate netlist in Icarus | Difference (%FS) |
|---|---|---|---|
| -0.5 FS | -0.47805 | -0.47805 | 0 |
| 0 | 0.00000 | 0.00000 | 0 |
| +0.5 FS | 0.47927 | 0.47927 | 0 |

READY came 2.8606 us after PD fell with transistors and 2.8601 us in Icarus, and the state peaks over the
staircase differ (x1 63.97 and 71.04 mV, x2 44.54 and 54.22 mV), so the runs are not identical clock by clock. At slow the Icarus run gave the
step means -0.42683, 0.00000 and 0.42561, an ideal error of up to 3.72 %FS and a line error of up to 0.020 %FS,
the figures of the first cut's whole transistor run.

## Block benches on the extracted int1

The int1, int2 and cmfb benches simulate the extracted int1, whose 500 device instances (each drawn unit is one)
make a DC solution about four times slower than the schematic's 94 devices. Most of a bench's time went into the
start decks, one per header and supply, whose DC point needs dynamic gmin stepping from zero: about 95 s each on
the extracted cell, against about 26 s on the schematic. Those decks now solve int1's schematic (without its wire
loads, as LVS compares it) and give their node voltages to the extracted decks as .nodeset cards. Cards for nodes
that the extracted cell lacks are ignored with a warning, and Newton then converges in the extracted decks without
gmin stepping.

One int1 bench run at tt (`signoff sim signoff/drytrim.toml int1 --corner tt --samples 0 -j 1`, on an eight-core
machine loaded by a CI run) took 2.5 minutes with the schematic start, against 10.5 minutes with the extracted
start. Its figures moved by no more than the solution's sensitivity to its start (G_net 11.6278 against
11.6275 nS, least G_net over the extremes 4.048 against 4.045 nS, largest code step 8.15 against 8.11%).

## Start decks

After the start decks moved to int1's schematic, they still set most of each integrator bench's time: 4.7 of the
5.5 minutes of the int1 bench at fast in a `make signoff` of commit 6398e56 in a fresh clone on the eight-core
machine, with other runs beside it. A start deck solves the test circuit from zero, and the test circuit
raises itl1 and itl2 to 1000 for its leak sweeps, so every failing gmin step of a start ran 1000 Newton iterations.
Plain ngspice runs of the start deck, fifteen side by side on eight cores (schematic, code 0), at ss, tt and ff,
each at 27 C and 1.2 V and at the four temperature and supply extremes, gave:

| Iteration limits | Run time | Newton iterations |
|---|---|---|
| raised (itl1 and itl2 of 1000) | 27 to 67 s | 11438 to 42567 |
| ngspice's own (itl1 100, itl2 50) | 3 to 11 s | 1168 to 6776 |

At 27 C and 1.2 V the two starts agree within 6 uV at every node. At -40 C and 1.32 V int2's NRL head carries no
current and its head node is free within ngspice's tolerances, and the quicker start left it 0.2 V from where the
decks at the held code converge, which cost those decks minutes (doc/failures, trim-start-free-head-node). So the
trim search's start, at 27 C and 1.2 V in every bench run, and the die start of a staircase sample use ngspice's own
limits, and the starts at the corners and extremes keep the raised ones.

int1_alone solved the extracted int1 from zero in each of its decks (the coarse and fine VA sweeps, and the AC deck,
whose two AC runs each solve their own operating point), one to two minutes of gmin stepping each. Each deck now starts from cards solved on int1's schematic at its
own VA, about 2 s a deck; cards from the heads-off point did not start Newton near the target VA at tt and slow,
where the fine deck still took 3.5 minutes. `signoff sim signoff/int1.toml int1_alone --corner tt,slow,fast -j 3`
took 0.7 minutes a corner, against 3.3 to 9.5 minutes in that run of 6398e56, with the same figures to 1e-4
(extracted int1, excess phase 0.17664, 0.068924 and 0.31439 degrees against 0.176619, 0.0689456 and 0.314392).

`signoff sim signoff/drytrim.toml int1 int2 cmfb -j 8` (extracted int1, eight runs at a time) then took 2.9 minutes,
16.9 minutes of runs, against 38.9 minutes of runs for the same benches in that run of 6398e56. Every figure stayed
within 1e-4 of that run, except the largest and least code steps, which rest on differences of leaks and moved with
the start as before (largest step 8.18, 8.07 and 8.20% at tt, slow and fast, against 8.11, 8.12 and 8.21%).

## Whole CI run

A clean-clone run of `.ci/run` on commit ac3df77 took 45 minutes 26 seconds on eight cores, 44 minutes of it in
`signoff run signoff/drytrim.toml`. The run times of its bench runs, with up to eight runs sharing the cores, were:

| Bench | Runs | Run time each |
|---|---|---|
| stair (tt, five mismatch samples, slow, fast) | 8 | 19 to 22 min |
| wake (tt, slow, fast, fast at 1.08 V), two cases each in parallel | 4 | 10 to 19 min |
| supply (tt, slow, fast) | 3 | 11 min |
| int1 (tt, five mismatch samples, slow, fast) | 8 | 2 to 4 min |
| int2 (tt, five mismatch samples, slow, fast) | 8 | 2 to 5 min |
| cmfb, ref, cmp, loops | 12 | under 3 min |

The staircase runs set the run's length. The next clean-clone run, on commit c216ddb, which differs only in its
documents and its list of open items, took 47 minutes 42 seconds, including `signoff run signoff/int1.toml`, and the run of commit 2c234bf 49 minutes
0 seconds.

signoff starts the runs in a fixed order, up to eight at a time: int1, int2, cmfb, ref, wake, supply, stair, then
the int2 samples, loops and cmp. In the run of 2c234bf the last staircase run started 24.5 minutes in, and
`signoff run signoff/int1.toml` ran only after drytrim's had ended. Commit 690cb80 kept trtol at 7 in the staircase
deck (above), and `make signoff` now runs the two configurations side by side. Its clean-clone run took 30 minutes
26 seconds on eight otherwise idle cores, drytrim's spec check 29 minutes 11 seconds, with these run times:

| Bench | Runs | Run time each |
|---|---|---|
| stair (tt, five mismatch samples, slow, fast) | 8 | 10.1 to 11.9 min |
| wake (tt, slow, fast, fast at 1.08 V), two cases each in parallel | 4 | 7.8 to 14.6 min (slow reran its ramp case with 0.5 ns) |
| supply (tt, slow, fast) | 3 | 7.8 to 9.0 min |
| int1 (tt, five mismatch samples, slow, fast) | 8 | 2.7 to 4.9 min |
| int2 (tt, five mismatch samples, slow, fast) | 8 | 1.9 to 5.2 min |
| cmp | 3 | 2.7 to 2.9 min |
| cmfb, ref, loops | 9 | under 2 min |

The cmp runs came last and held the run's last 1.7 minutes alone. The cmp bench now runs its seven magnitudes in
three decks side by side, each after its own two warm-up clocks, so each decision still follows a large one of the
other sign. At slow (`signoff sim signoff/drytrim.toml cmp --corner slow --samples 0 -j 1`, idle machine, schematic)
it took 84 s against about 140 s, with every decision delay, the spread (26.6 ps), the latest edge (3.0395 ns) and
the error floor (81.41 dB) as in the single deck of the CI run, and the comparator current 1.8270 against 1.8271 uA.
A largest step of 100 ps in place of 20 ps took 50 s but moved the delays by up to 5 ps and the spread to 32.5 ps,
so the 20 ps step stays.

A clean-clone run of commit 39677f0, which adds the cmp split and the lighter mismatch samples below, was green in
41 minutes 58 seconds on eight cores, drytrim's spec check 40 minutes 21 seconds, with every figure as in the run of
690cb80. The machine ran slower that hour: the three supply runs, whose decks had not changed, took 41.7
minutes together against 25.6, and the eight staircase runs 136.0 against 88.1, so that run did not show the 30
minutes aimed at.

A clean-clone run of `.ci/run` on commit ec22301, whose benches are those of 86dad9c (two cores, below), was green
on eight idle cores in 26 minutes 46 seconds, drytrim's spec check 25.6 minutes and int1's 20 s, with every figure
as in the two-core run. The staircase runs started 3.2 to 14.7 minutes in, as the wake and supply runs freed their
places, and took 10.8 to 11.8 minutes each:

| Bench | Runs | Sum of run times | Longest run |
|---|---|---|---|
| stair | 8 | 90.5 min | 11.8 min |
| wake (two cases in parallel in each run) | 4 | 45.6 min | 15.7 min (slow) |
| supply | 3 | 24.6 min | 8.6 min |
| int1, int2 | 16 | 17.0 min | 3.2 min |
| cmp | 3 | 6.1 min | 2.2 min |
| ref, cmfb, loops | 9 | 5.8 min | 1.2 min |

Two later clean-clone runs on the same idle eight cores, of commit 912179c (records only) and of bdb6606 (the start
decks solved through one helper, with the same figures), were green in 27 minutes 59 seconds and 30 minutes 24
seconds, so the 30 minutes aimed at is met in two of the three runs and missed by 24 seconds in the third.

## Two cores

signoff runs as many benches at a time as the cores it may use. A clean-clone run of `.ci/run` on commit 3451c3e
under `taskset -c 0,1` (two of the eight cores, the other six idle) passed, SIGNOFF OPEN drytrim and SIGNOFF PASS
int1, in 131 minutes 1 second, over the 120 minutes allowed. drytrim's spec check took 128.5 minutes, as long as
its runs end to end on two cores:

| Bench | Runs | Sum of run times |
|---|---|---|
| stair | 8 | 100.0 min |
| wake (two cases in parallel in each run) | 4 | 62.2 min (slow 22.3 min, with its ramp case rerun at 0.5 ns) |
| int1 | 8 | 30.7 min |
| int2 | 8 | 24.4 min |
| supply | 3 | 18.9 min |
| cmp (three decks in parallel in each run) | 3 | 12.6 min |
| ref, cmfb, loops | 9 | 7.0 min |

The next commit, dc05e36, runs in each mismatch sample of int1 and int2 only what a sample's rows read. The samples
of those benches took 14.9 and 11.6 minutes in this run, and 31 to 37 s (int1) and 42 to 55 s (int2) a sample at
tt with four cores in the runs above; at about a minute a sample for both benches, the two-core run would shorten by about 12 minutes, to about 119
minutes. That is an estimate, not a run, and it left no room under 120 minutes. The staircase's eight runs (100 minutes) and the wake's four (62 minutes) are most of what is
left.

The cmp bench took up to 4.9 minutes a run on two cores, so its time-out is 12 minutes (it was 8). The largest
runs on two cores were otherwise within half their time-outs: wake 22.4 of 65, stair 16.8 of 50, int1 7.4 of 100,
supply 6.5 of 40 and int2 4.3 of 70 minutes.

A clean-clone run of `.ci/run` on commit 86dad9c, which starts int1_alone's decks and the trim search's start
deck as above, passed under `taskset -c 0,1` (the other six cores idle), SIGNOFF OPEN drytrim with every failure
in signoff/pending and SIGNOFF PASS int1, in 102 minutes 36 seconds. drytrim's spec check took 100.5 minutes and
int1's 55 s. Its run times:

| Bench | Runs | Sum of run times | Longest run |
|---|---|---|---|
| stair | 8 | 84.9 min | 12.0 min |
| wake (two cases in parallel in each run) | 4 | 63.1 min | 23.7 min (slow, with its ramp case rerun at 0.5 ns) |
| supply | 3 | 19.8 min | 7.0 min |
| cmp (three decks in parallel in each run) | 3 | 9.5 min | 3.8 min |
| int1 | 8 | 8.7 min | 2.8 min |
| int2 | 8 | 8.6 min | 3.0 min |
| ref, cmfb, loops | 9 | 6.0 min | 1.2 min |
| int1_alone | 3 | 1.4 min | 0.5 min |

The integrator benches took 17.3 minutes against 55.1, and every run stayed within half its time-out. That leaves
17 minutes of the 120 on two idle cores, and wall times on these machines vary by up to a factor of two with load.
The whole-circuit benches are now more than four fifths of the run: the staircase's eight runs, about 10.6 minutes
each, and the wake's four, whose slow run spent 6.1 minutes on the 1 ns ramp deck that stops before its 0.5 ns rerun.

## Runs of commit 2453783 side by side, stopped

Two clean-clone runs of `.ci/run` on commit 2453783 (the staircase under reltol 1e-3, no wall-clock limit of a deck)
were started together, one under `taskset -c 2-7` (six cores) and one under `taskset -c 0,1` (two cores), so that
both times could be read on the same commit. Both were stopped about 44 minutes in, once tt's first
mismatch sample had stopped with reltol 1e-3 (doc/failures, stair-reltol-sample-stop), which would have failed
both. The runs slowed each other: on six cores the three supply runs took 18.8 to 20.7 minutes against 7.8 to 9.0
in the run of 690cb80, the wake runs at tt and fast 24.2 and 24.5 minutes, and int1_alone at tt 14.9 minutes,
within its 15-minute time-out, which is now 40 minutes. On two cores the int1 bench's nominal runs took 8.5, 9.7
and 12.4 minutes, 30.6 together against about 15.8 in the two-core run of 3451c3e (30.7 minutes for the bench less
14.9 for its samples), and its five samples 10.1 minutes together against 14.9. The six-core run of commit ea1e385
before them had failed wake and supply runs at the decks' own 20-minute limits (doc/failures,
deck-wall-clock-limit). No two-core time of the current benches was measured.

Tried and not kept: starting each start deck from the previous one's solution in place of zero. On the int1 deck
at 105 C and 1.32 V of the CI run of 690cb80 (tt sample 3, by hand), Newton still fell back to gmin and source
stepping, and the deck took 40 to 42 s against 35 s from zero.
