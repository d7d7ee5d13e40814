# int1 margins at 105 C and 1.08 V

The int1 bench's least margin over the four temperature and supply extremes (margin_cross_mv, schematic, `signoff sim signoff/drytrim.toml int1 --corner C --samples 0`) was 15.6 mV at tt, 6.1 mV at slow and -19.6 mV at fast, against 25 mV. At slow the NMOS cascode XMK1 was short at 105 C and 1.08 V with V(VCM) at 0.500 V. At fast the NRL cross pair XM7 was short at 105 C and 1.08 V with V(VCM) at 0.484 V, and by about the same at 1.32 V, so the common mode was not the cause there.

## Cause

The cross pair's V_SD at the x1 peak is the diode's V_SG less the 75 mV differential peak. With NRL units of 0.5u/16u the V_SG at ff and 105 C is 0.210 V, which leaves less than the cross pair's V_DSAT of about 0.135 V at any output level. A lower W/L raises V_SG, but the NRL replica follows it, so V(VCM) falls by the same amount at ss and when cold, where the CMFB tail, the NMOS cascodes and the head are already close to their edges, and where int2's CMFB takes the same V(VCM). The window at 105 C and 1.08 V is shared by the head and NRL, the fold source and PMOS cascode, and the sink and NMOS cascode, and the first two bind at opposite process corners (the head at ss, the PMOS cascode at ff).

## Attempts

Each row lists the change against the row above and the least margins that it gave. "Explored" rows are plain ngspice runs of the bench's test circuit and margin deck with the code of the corner's earlier trim (schematic), and the others are the bench.

| Attempt | Change | Result |
|---|---|---|
| 1, explored | NRL units 0.3u/32u, replica in the same units | XM7 at ff, 105 C, 1.08 V from -19.6 to +20.9 mV, but V(VCM) fell to 0.460 V and XMK1 went to -10.1 mV there (and -22.5 mV at ss, 105 C, 1.08 V) |
| 1b, explored | NRL units 0.3u/40u | XM7 at ff, 105 C, 1.08 V +29.9 mV |
| 1c, explored | sink degeneration 16 to 12 kohm, NCG 24 mV lower | G_p at ss, 105 C, 1.08 V rose from 43 to 58 nS, r fell to 0.27 and the output common mode sat 35 mV below V(VCM); backed out |
| 1d, explored | fold sources 160u/2u for a lower V_DSAT | they no longer mirror the 4 um bias diode, and the outputs sat 96 mV above V(VCM) at ss, 105 C; backed out |
| 2, bench | fold node raised (XRFC 124 to 110 kohm), fold clamp raised (XRGC 44 to 26 kohm), NRL replica head room 128 to 96 kohm, NCG 3 mV lower (XRKR 57 to 55.4 kohm), CMFB sense pair and XMR twice as wide | fast 28.2 mV (XMC1, 105 C, 1.32 V); slow 12.0 mV (CMFB tail, -40 C, 1.08 V, V(VCM) 0.498 V) and 17.9 mV (XMK2, 105 C, 1.08 V) |
| 3, bench | XRA 80 kohm, CMFB tail degeneration 8 to 7 kohm | tt 33.3 mV; slow 20.1 mV (head XM9P, 105 C, 1.08 V, V(VCM) 0.518 V) and 22.2 mV (CMFB tail, -40 C) |
| 4, bench | XRA 88 kohm, NCG 1 mV lower (54.6 kohm), sense pair and XMR three times the first width | slow 24.8 mV (XM9P, 105 C, 1.08 V); fast 22.9 mV (XMC1, 105 C, 1.32 V, V(VCM) 0.706 V) |
| 5, bench | XRA 93 kohm, fold node a further 6 mV up (XRFC 108 kohm) with the clamp level held (XRGC 28 kohm) | tt 31.1 mV, slow 25.1 mV, fast 27.9 mV, but V(VCM) at ss, -40 C, 1.08 V fell from 0.540 to 0.499 V, and int2's CMFB and gain failed there (see below) |
| 6, bench | NRL units back to 0.5u/16u with their bulk on VDD, NRL replica back to 96 units under 128 kohm with its bulk on its source, fold node at 110 kohm, fold clamp 36 kohm (the NCG, CMFB tail and sense changes of attempts 2 to 4 kept) | see below |

Attempt 6 is the netlist now. The body effect of the NRL units' bulk on VDD raises their V_SG by most where the head drops most, at ff and 105 C, and by least at ss and -40 C, which is what the window needs. The NRL replica keeps its bulk on its source, so V(VCM) stays near where it was when cold. Its bench runs gave:

| Corner | Code | margin_cross_mv | Where it binds | V(VCM) over the four extremes | r over the extremes |
|---|---|---|---|---|---|
| tt | 6 | 31.7 | sink XMS1 at 105 C, 1.08 V | 0.539 to 0.779 V | 0.421 to 0.834 |
| slow | 6 | 26.5 | fold source XMF2 at 105 C, 1.08 V | 0.535 to 0.758 V | 0.406 to 0.798 |
| fast | 5 | 28.1 | sink XMS1 at 105 C, 1.08 V (XMC1 33.5 mV at 105 C, 1.32 V) | 0.527 to 0.799 V | 0.367 to 0.790 |

The NRL cross pair now keeps 45 mV or more at ff and 105 C (plain ngspice runs of the bench's margin deck, schematic, 46.1 mV at 1.08 V and 54.8 mV at 1.32 V). The largest step of r between codes is 9.3% at tt, 9.2% at slow and 9.3% at fast.

The row is met at every corner. The fold source at ss and 105 C and the sink and PMOS cascode at ff and 105 C leave little room to move V(VCM) further, so a further cut in any V_DSAT of the stack (a lower-density fold source with its bias diode) is what would give margin back.

## READY at ff, 105 C, 1.08 V

The reference's supply_good compares V(VCM) against a trip of about 0.500 V, and V(VCM) was 0.484 V at ff, 105 C and 1.08 V, so READY never rose in the wake bench there. With V(VCM) now at 0.527 V at that crossing, the wake bench at fast (`signoff sim signoff/drytrim.toml wake --corner fast --samples 0 -j 1`, schematic, after `make seq`, run before the common-mode capacitors went to 7.2 pF) gave READY 2.673 us after PD fell at 1.08 V (own_wake_fast_low_supply) and 2.126 to 2.673 us at 1.32 V, with the states settled 1.18 us or more ahead of READY. Attempt 5 gave the same READY times.

## Attempt 5 and int2's CMFB

With the 0.3u/40u units of attempts 1 to 5 the NRL replica's level fell with their V_SG, by about 40 mV when cold, and the head at ss, 105 C, 1.08 V left no room to lift it back. V(VCM) at ss, -40 C, 1.08 V was 0.499 V, where it had been 0.540 V. int2 takes the same V(VCM) for its CMFB reference, and its first-cut CMFB tail (XMCT, 2.5u/4u with no degeneration, under XMR at V(VCM)) then had too little V_DS. The cmfb bench at slow (`signoff sim signoff/drytrim.toml cmfb --corner slow --samples 0`, schematic) gave 53.7 deg for int1 but stopped for int2, whose CM loop gain was about -117 dB at 100 Hz. The same cmfb2 deck with int1's XRA cut to 52 kohm, which lifts V(VCM) by about 25 mV (plain ngspice run, schematic, for the diagnosis only), gave int2 31 dB of loop gain and 68.7 deg. The int2 bench at slow gave own_int2_gain_cross of 9.9 dB (45.1 dB before). Attempt 6 was made for this, and it puts V(VCM) at ss, -40 C, 1.08 V at 0.548 V.

