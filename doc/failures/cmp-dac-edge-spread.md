# cmp: the DAC edge moves with the regeneration time

The DAC's switches were driven straight from the comparator's SR latch, so each DAC edge came when the latch had
resolved, and a small input takes longer to regenerate than a large one. The cmp bench measures that instant (the
latch output Q crossing half the supply after the rising edge of CLK at the macro's pin, through the macro's clock
gate) with the DAC's switches, the DOUT flip-flop and the top-level wires as load, for inputs of 0.1 to 100 mV of
either sign at a common mode of 0.6 V.

| Corner | Q after CLK, 100 mV | Q after CLK, 0.1 mV | dac_edge_spread_ns | edge_error_db | Cost at 62 dB |
|---|---|---|---|---|---|
| tt | 0.74 to 0.92 ns | 1.16 to 1.34 ns | 0.604 | 54.3 | 8.4 dB |
| slow | 1.10 to 1.40 ns | 2.43 to 2.74 ns | 1.638 | 45.6 | 16.5 dB |
| fast | 0.59 to 0.70 ns | 0.88 to 1.00 ns | 0.413 | 57.6 | 5.8 dB |

The figures come from the schematic (`signoff sim signoff/drytrim.toml cmp --corner tt --samples 0`, and the same
with `--corner slow` and `--corner fast`). The comparator drew 1.21 uA at slow in that bench. The spread had two parts: about 0.4 ns
(tt) of regeneration over the three decades of input, and a fixed 0.18 ns (tt) to 0.30 ns (slow) between a rising
and a falling Q, because the NOR latch sets Q after QB falls and resets it before QB rises.

edge_error_db takes each clock's error charge as I_dac1 times the whole spread, against I_dac1 T, unshaped, with
1/128 of its power in band and a -6 dBFS sine as the signal. Any floor under 67.9 dB costs more than 1 dB at 62 dB
SNDR, so the spread must come down to about 0.13 ns, by a factor of 5 at tt and 13 at slow.

## Fix

The DAC drive is now retimed inside the cmp cell. The SR latch drives two retiming latches instead of Q and QB, one
for each output, and each is a clocked inverter with a clocked keeper followed by an output inverter that drives the
DAC switch gates. Both latches are opened by retime, a delayed copy of the comparator's local clock, so Q and QB
change a fixed time after CLK, whatever the input. The delay line is three inverters whose slow side is a stack of
eight minimum-size devices, then three plain inverters that sharpen the edge and give retimeb and retime. Stacks of
short devices slow down at cold ss and low supply much as the input pair does, while long-channel devices of the
same delay barely move between corners. In plain ngspice runs of a bare chain (schematic), stacks of minimum devices
were 1.7 times slower at slow than at tt, and inverters starved by a single 1 um device only 1.2 times. The
comparator's latest decision is 2.1 times later at slow than at tt. retime rises one gate after retimeb,
which gives the clocked PMOS its head start on the slower rising edge of the latch node.

| Corner | Latest SR latch decision | retime rises | Margin | Q after CLK, all inputs | dac_edge_spread_ns | edge_error_db | cmp_current_ua |
|---|---|---|---|---|---|---|---|
| tt | 1.19 ns | 1.71 ns | 0.52 ns | 1.853 to 1.865 ns | 0.0124 | 88.01 | 2.09 |
| slow | 2.48 ns | 2.79 ns | 0.31 ns | 3.013 to 3.040 ns | 0.0266 | 81.41 | 1.83 |
| fast | 0.90 ns | 1.31 ns | 0.40 ns | 1.405 to 1.413 ns | 0.0087 | 91.07 | 2.57 |

The last four columns come from the schematic (`signoff sim signoff/drytrim.toml cmp --corner tt --samples 0`, and
the same with `--corner slow` and `--corner fast`), and every decision from 0.1 to 100 mV of either sign had the
right sign. The internal instants come from plain ngspice runs of the same bench circuit on the schematic, outside
signoff, with the warm-up and the 0.1 mV and 100 mV cases only. The SR latch now decides earlier than before
(2.48 against 2.74 ns for 0.1 mV at slow) because it no longer drives the DAC switches and wires. What remains of the
spread is the difference between a rising and a falling Q, and dac_edge_late_ns is now the fixed edge plus the
latch and output inverter. The excess loop delay at tt rises from about 1.3 to 1.9 ns.

The staircase still holds with this extra fixed delay. The stair bench at tt (`signoff sim signoff/drytrim.toml
stair --corner tt --samples 0`, schematic, code 6) gave a staircase error of 0.122 %FS against the ideal and 0.020
%FS against the line, with step means of -0.49878, 0 and 0.49756 and state peaks of 64.5 mV (x1) and 46.7 mV (x2).
A run of the same bench on the first commit of the retimed cell, whose minimum-width devices had slightly larger
junction areas, gave 0.183 and 0.041 %FS. The stair bench was not run at slow or fast.

The comparator's supply current rose by about half (1.21 to 1.83 uA at slow). Most of the increase is the delay
line and the two retiming clocks, which switch every period, and the extra internal nodes that toggle with each
change of decision. With the clock held in precharge at fast (105 C, 1.32 V), the cell leaks 106 nA against 66 nA
before (plain ngspice run, schematic). In the supply bench at fast (`signoff sim signoff/drytrim.toml supply
--corner fast --samples 0`, schematic), the comparator drew 114 nA in power-down and the macro 0.620 uA, against
1 uA. The cell has 53 more transistors, which lengthens every whole-circuit run.

## Late and metastable decisions

A retiming latch is transparent while retime is high, so a decision that is still unresolved when retime rises
passes to Q as soon as the SR latch settles, with its sign. Such a clock gets a late DAC edge instead of a wrong
bit. In a plain ngspice run of the bench circuit at slow (schematic), 10 uV of either sign resolved in the SR latch
at 3.00 and 2.88 ns, after retime, and Q followed at 3.31 and 3.20 ns with the right sign. At 1 uV the comparator
kept its previous decision in both directions. The cell before retiming decided one of the two 1 uV cases wrong in
the same deck, so the dead band between 1 and 10 uV belongs to the comparator core, not to the retiming.

A flip-flop in place of the latch would sample an unresolved SR latch at the fixed edge and could settle either way.

## Not run

The mismatch samples of the cmp bench were not run. The delay line's own mismatch moves the fixed edge, and the
margin at slow is 0.31 ns. The wake bench was not run with the retimed cell.
