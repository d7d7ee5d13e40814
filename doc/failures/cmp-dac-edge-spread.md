# cmp: the DAC edge moves with the regeneration time

The DAC's switches are driven straight from the comparator's SR latch, so each DAC edge comes when the latch has
resolved, and a small input takes longer to regenerate than a large one. The cmp bench measures that instant (the
latch output Q crossing half the supply after the rising edge of CLK at the macro's pin, through the macro's clock
gate) with the DAC's switches, the DOUT flip-flop and the top-level wires as load, for inputs of 0.1 to 100 mV of
either sign at a common mode of 0.6 V.

| Corner | Q after CLK, 100 mV | Q after CLK, 0.1 mV | dac_edge_spread_ns | edge_error_db | Cost at 62 dB |
|---|---|---|---|---|---|
| tt | 0.74 to 0.92 ns | 1.16 to 1.34 ns | 0.604 | 54.3 | 8.4 dB |
| slow | 1.10 to 1.40 ns | 2.43 to 2.74 ns | 1.638 | 45.6 | 16.5 dB |

The figures come from the schematic (`signoff sim signoff/drytrim.toml cmp --corner tt --samples 0`, and the same
with `--corner slow`). The comparator draws 1.21 uA at slow in that bench. The spread has two parts: about 0.4 ns
(tt) of regeneration over the three decades of input, and a fixed 0.18 ns (tt) to 0.30 ns (slow) between a rising
and a falling Q, because the NOR latch sets Q after QB falls and resets it before QB rises.

edge_error_db takes each clock's error charge as I_dac1 times the whole spread, against I_dac1 T, unshaped, with
1/128 of its power in band and a -6 dBFS sine as the signal. Any floor under 67.9 dB costs more than 1 dB at 62 dB
SNDR, so the spread must come down to about 0.13 ns, by a factor of 5 at tt and 13 at slow.

## Fix

Not made yet. The DAC drive must change on a fixed edge: a latch after the SR latch, opened by a delayed copy of
the comparator clock, with separate drivers for D and DB so that both DAC switches change together. At slow the
latest decision is 2.74 ns after CLK, so the fixed edge must sit near 3 ns, which leaves under 0.9 ns of the
3.9 ns excess-delay budget for the latch and the switch drive. The rise and fall mismatch of the drive then
remains as the spread.
