# int1 input-referred noise of the folded OTA

The int1 bench's .noise run gives 97.1 uV at tt (thermal 38.3 uV, flicker 89.2 uV, 1 Hz to 50 kHz), 89.3 uV at slow and 107.7 uV at fast (schematic, `signoff sim signoff/drytrim.toml int1 --corner C --samples 0`), against 28 uV. These figures did not move with the headroom changes described in the margin note.

## Where the noise comes from

A plain ngspice run of the bench's noise deck at tt, code 6 and the netlist before the headroom changes, with per-device output (`noise v(nsense) VIP dec 20 1 50k 1`, then `setplot noise2` and `print all`), integrated 95.7 uV over 1 Hz to 50 kHz. The same run with the present netlist at its code 6 gave 95.8 uV, with every part below within 0.1 uV. The per-device parts, referred to the input, add up by cell as follows:

| Cell | Total (uV) | Flicker (uV) | Share of the power |
|---|---|---|---|
| ref | 85.2 | 81.0 | 79% |
| int1 | 31.6 | 25.3 | 11% |
| dac | 30.0 | 25.3 | 10% |

The bench holds the DAC in one state, so the DAC's 4.1 uA of differential current flows into int1's shorted outputs all through the run. Any relative noise on that current appears at the output as I_dac1 times that noise, which is V_FS (0.2 V) times the relative noise when referred to the input. The reference's current mirrors that feed IDAC (XM1A, XM3A, XM4A, XM7A, XM9A and XM10A, 26 to 40 uV each) and the DAC's own bias devices (XMNB0 21 uV, XMNB1 15 uV) reach the input this way. In the running loop the DAC current changes sign with the bit stream, so this part is multiplied by the signal rather than added to it.

int1's own devices give 31.6 uV:

| Devices | Total (uV) | Flicker (uV) |
|---|---|---|
| CMFB share XMG1, XMG2 | 16.6 | 15.7 |
| fold sources XMF1, XMF2 | 15.4 | 13.4 |
| tails XMT1, XMT2 | 12.3 | 11.3 |
| fold degeneration XRF1, XRF2 | 8.9 | 0 |
| tail degeneration XRT1, XRT2 | 8.5 | 0 |
| input pair XM1, XM2 | 7.7 | 7.5 |
| pair degeneration XRD1, XRD2 | 5.8 | 0 |
| sinks XMS1, XMS2 | 5.8 | 5.1 |

## Attempts

Each attempt below changes the sizes named, at the same W/L wherever an area grows, and every copy of a mirror family follows its input so that the mirror ratios hold. None of them met the row, so every one is backed out and the cells are as they were.

Most figures come from plain ngspice runs of a copy of the bench's noise deck at tt (27 C, 1.2 V, code 6): the int1 bench's test circuit, its balanced input and its `noise v(nsense) VIP dec 20 1 100k`, split by the bench's own fit, plus an `op` and a second `noise ... dec 20 1 50k 1` for the per-device parts. These runs use the schematic of every cell, int1 included. The same deck with the present netlist gives 97.1 uV (thermal 38.3, flicker 89.2), and the bench run of the present netlist (`signoff sim signoff/drytrim.toml int1 --corner tt --samples 0 -j 1`, int1 extracted) gives 97.2 uV (thermal 38.4, flicker 89.3). Attempt 3 was also run through the int1 and ref benches.

| Attempt | Change | Total (uV) | Thermal (uV) | Flicker (uV) | ref (uV) | int1 (uV) | dac (uV) | IDAC (uA) |
|---|---|---|---|---|---|---|---|---|
| present netlist | none | 97.1 | 38.3 | 89.2 | 85.3 | 31.6 | 30.0 | 4.054 |
| 1, plain | reference mirror families at 9 times the area (W and L times 3) | 59.4 | 38.1 | 45.5 | 38.3 | 31.5 | 29.8 | 4.001 |
| 2, plain | attempt 1, and the DAC's bottom devices at 4 times the area (W and L times 2) | 55.9 | 38.6 | 40.5 | 39.1 | 31.5 | 20.6 | 4.002 |
| 3, plain | attempt 2, and 0.1 V of rppd source degeneration under the DAC's bottom devices and the reference's PMOS mirrors | 45.0 | 31.3 | 32.4 | 28.7 | 31.4 | 10.1 | 3.979 |
| 3, bench | as above, int1 extracted | 45.1 | 31.3 | 32.4 | | | | |
| 4, plain | attempt 3, and int1's current sources at 4 times the area (W and L times 2) | 40.4 | 31.6 | 25.1 | 28.9 | 23.9 | 10.2 | 3.979 |

The ref, int1 and dac columns are the per-device parts, referred to the input and added in power over 1 Hz to 50 kHz. The IDAC column is the drain current of XM10A in the same run's operating point.

The devices of each change are:

- Reference mirror families: the ng copies (XM1A, XM2A, XMSS, XM13A, XM9A, XMCA, XMRT, XMRH, XMT), the pg copies (XM3A, XM4A, XM8A, XMBPA, XMQA, XMKA with their self-cascode tops) and the z copies (XM7A, XM10A, XM11A, XM12A, XM14A, XM15A, XMQZA, XMKZA with their tops). The cascodes keep their size.
- DAC bottom devices: XMNB0, XMNB1, XMNB2, XMNB3 on nbg and XMPB0, XMPB1P, XMPB1N, XMPB2P, XMPB2N, XMA1PB, XMA2PB on pbg.
- Degeneration: one rppd of 0.1 V divided by the device's current under each of these DAC devices and under each PMOS of the reference's pg and z families. The gain-boost amplifiers XMA1 and XMA2 moved their sources onto the degenerated source of their sink, so that the sinks keep about 0.22 V of V_DS.
- int1's current sources: the N family on IB (XMB, XMT1, XMT2, XMS1, XMS2, XMN0, XMN2, XMCT), the F family on PB (XMP0, XMP1, XMP2, XMF1, XMF2) and the CMFB share with its diode (XMG1, XMG2, XMPC).

The bench runs of attempt 3 (`signoff sim signoff/drytrim.toml int1 --corner tt --samples 0 -j 1` and the same for ref, with int1 extracted) also missed two rows that the present netlist meets. V_FS fell to 0.1888 V against 0.198 to 0.202 V (0.2007 V now), because the DAC's degenerated copies, whose resistors were sized from the nominal sheet resistance and not trimmed, moved its differential current by about 5% (the reference's IDAC moved only from 4.053 to 4.009 uA in the ref bench), and the reference's start-up took 3.108 us against 2 us (0.680 us now), because of the extra gate capacitance on ng, pg and z. The other int1 rows at tt were met (margin_cross_mv 31.6, gain_cross_db 57.6). Attempt 4 changes int1, so it needs a new layout for a bench run. It was not run through the int1, cmfb or wake benches, so its headroom, CMFB phase margin and wake settling are not known. It puts four times the gate on PC, whose pole sets the CMFB phase margin (47.9 deg at tt against 45 deg), and on PB, which the wake-up bias settling depends on.

A bound was also run with the reference families at 25 times the area, the DAC's at 9 times, int1's at 4 times and 0.15 V of degeneration. It gave 35.6 uV (thermal 30.1, flicker 18.9), with reference sizes well beyond those of attempt 3, whose start-up already missed its row.

## Why the row cannot close by sizing

Thermal noise alone is 38.3 uV at tt, above the 28 uV row, and gate area takes only flicker. In the present netlist the per-device thermal parts add up to 26.6 uV from the reference, 18.7 uV from int1 and 16.0 uV from the DAC. Every mirror device in the IDAC chain runs in weak inversion at 0.5 to 8 uA, where its relative thermal current noise is about that of a resistor with 50 mV across it, and that relative noise reaches the input multiplied by V_FS. The DAC's output devices (XMNB1, XMPB1P and XMPB1N) give 11.9 uV of thermal noise even with an ideal reference.

Degeneration lowers both parts, but 0.1 V under a device brings its thermal noise power, resistor included, down only to 0.3 to 0.4 of what it was (XMNB0 from 10.3 to 6.4 uV, XM10A from 9.4 to 6.0 uV), and most of what is left is the resistor's. After attempt 4 the thermal floor is still 31.6 uV, made up of:

- the reference's beta-multiplier core and PTAT share (XM1A 10.2 uV, XRS 8.0 uV, XM9A 6.7 uV), which no area changes and which sets half of the zero-TC current. RS has only n U_T ln 8 (62 mV) across it;
- int1's own 18.9 uV, led by its degeneration resistors (XRF1, XRF2 6.1 uV each, XRT1, XRT2 5.8 uV each) and fold sources. Their drops of 56 to 108 mV are held by the 105 C, 1.08 V window;
- the DAC's degeneration resistors and output devices (9.6 uV).

To close the row, you need a DAC current whose relative noise is set by a resistor drop of several hundred millivolts (or a larger current), a PTAT core with more than 62 mV across its resistor or a larger current, and about half of int1's present noise power. These are architecture changes to the reference, the DAC and int1, and each of them moves V_FS, the start-up time, the loop phase margins and the headroom table.

This is not fixed.
