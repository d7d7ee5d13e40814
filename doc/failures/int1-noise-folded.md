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

## Why the row cannot close inside int1

With int1's own noise removed entirely, the same run would still give 90.3 uV from the reference and the DAC. With the reference and DAC parts removed, int1's own 31.6 uV is still above 28 uV. The row therefore needs both of these outside int1:

- a noise deck in which the reference's and DAC's current noise does not reach the input at full scale, or a reference and DAC whose current noise over the band is below about 6e-5 of the current (13 uV at V_FS of 0.2 V);
- about 40% less noise power from int1's own current sources.

For int1's part, each of the three leading groups carries its current noise straight into the outputs, where it is divided only by Gm1 of 20 uS. In weak inversion a source's flicker current noise goes as I^2/(WL), and its reduction by degeneration is (1 + gm R), which the 1.08 V window at 105 C limits to the present 56 to 108 mV of drop. Four times the gate area of the fold sources and the tails at the same density would take about 5 uV off each of their parts, and it would put about 1300 um2 more gate on PB, which the wake-up bias settling depends on. The CMFB share cannot grow in area without lowering the PC pole, which sets the CMFB phase margin (47.9 deg at tt against 45). Raising Gm1 divides every part, but C1 and the DAC current (another cell) would have to follow it to hold the loop coefficients and V_FS.

This is not fixed. No area change was simulated, because the reference and DAC parts alone keep the row above 90 uV.
