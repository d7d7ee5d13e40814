# Block benches at the crossings

The sign-off corners pair each process with one supply, temperature and set of passives: slow is ss at 1.08 V and
-40 C with worst-case passives, and fast is ff at 1.32 V and 105 C with best-case passives. The specification's
ranges also allow each process at the other end of the supply range, and typical transistors with corner passives. `make crossings` runs each block's
bench once at four such crossings, defined in benches/crossings.toml:

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_high | ss | 1.32 V | -40 C | wcs |
| fast_low | ff | 1.08 V | 105 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

CI does not run these. The figures below are from one run of each bench at each crossing on commit e6e7ab9,
the int1 with its NRL bulk on VDD and its matched layout (`signoff sim benches/crossings.toml BENCH --corner
CROSSING --samples 0 -j 1`, three runs at a time on eight cores). int1, int2 and cmfb simulate the extracted int1,
and every other cell is the schematic. The int1 and int2 benches choose the code at 27 C and 1.2 V of the
crossing's process and passives, and hold it over the four temperature and supply extremes, as at the sign-off
corners.

## Results

Every row that the sign-off judges at the three corners is met at the four crossings, except int1's input-referred
noise, which is unmet at every corner and stands in signoff/pending.

| Row | Limit | slow_high | fast_low | tt_wcs | tt_bcs |
|---|---|---|---|---|---|
| Reference start-up (us) | <= 2 | 1.137 | 0.434 | 0.834 | 0.537 |
| supply_good at 1.08 V with VCM following VDD (V) | >= 0.9 | 1.08 | 1.08 | 1.08 | 1.08 |
| DAC boost loops, phase margin (deg) | >= 45 | 88.3, 72.5 | 89.7, 74.5 | 89.5, 74.0 | 89.4, 73.4 |
| Reference V_GS/R loop, phase margin (deg) | >= 45 | 89.6 | 89.9 | 89.8 | 89.3 |
| DAC edge error floor, 0.1 to 100 mV (dB) | >= 67.9 | 91.3 | 85.8 | 87.4 | 88.7 |
| DAC edge after the clock, latest (ns) | <= 3.9 | 1.75 | 1.94 | 1.92 | 1.81 |
| CMFB phase margin, int1 / int2 (deg) | >= 45 | 52.9 / 65.3 | 49.4 / 63.8 | 51.9 / 66.5 | 47.5 / 61.8 |
| int1 trim code | | 6 | 5 | 5 | 6 |
| int1 DC gain after trim (dB) | >= 40 | 72.7 | 55.3 | 64.6 | 64.0 |
| int1 least gain over the extremes (dB) | >= 40 | 56.6 | 55.3 | 56.8 | 56.4 |
| int1 least G_net over the extremes (nS) | > 0 | 4.57 | 5.62 | 4.22 | 5.73 |
| int1 r over the extremes | 0.3 to 0.85 | 0.406 to 0.800 | 0.367 to 0.793 | 0.400 to 0.805 | 0.409 to 0.800 |
| int1 least stack margin over the extremes (mV) | >= 25 | 26.6 | 28.1 | 31.4 | 31.7 |
| int1 excess phase (deg, lag) | <= 3 | 0.045 | 0.337 | 0.140 | 0.216 |
| int1 largest code step in r (%) | <= 10 | 8.1 | 8.2 | 8.2 | 8.1 |
| int1 input-referred noise, 50 kHz (uV, .noise estimate) | <= 28 | 89.8 | 107.9 | 99.1 | 95.4 |
| V_FS = I_dac1/Gm1 (V) | | 0.218 | 0.187 | 0.198 | 0.204 |
| int2 least gain over the extremes (dB) | >= 30 | 50.2 | 50.8 | 50.8 | 50.8 |
| int2 least G_net over the extremes (nS) | > 0 | 13.5 | 12.9 | 11.8 | 14.8 |
| int2 largest r2 over the extremes | <= 0.6 | 0.375 | 0.424 | 0.398 | 0.401 |
| int2 least stack margin over the extremes (mV) | | 25.3 | 36.3 | 39.9 | 36.8 |

The own_int1_v_fs row centres V_FS within 1% of 0.2 V at the typical corner only. With typical transistors and
corner passives V_FS moves by -1.1% (wcs) and +2.2% (bcs), because the DAC current and Gm1 do not follow the
rppd sheet resistance exactly. The datasheet states V_FS for each corner.

slow_high and the sign-off corner slow share the ss process and worst-case passives, so the int1 and int2 benches
choose the same code and hold it over the same four extremes at both. Their crossing figures agree (int1's least
stack margin is 26.6 mV at both), and only the figures at the corner's own supply differ.
The wake bench was also run at tt with the supply at 1.08 V (`signoff sim signoff/drytrim.toml wake --corner tt
--samples 0 -j 1` on commit 79b14d7, schematic), where READY rose 2.83 us after PD fell. Its release case
ran with half the largest step, which the bench falls back to when the supply ramp stops the solver
(doc/failures/wake-tt-low-supply-timestep.md).
