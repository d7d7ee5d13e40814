# Integrator headroom

Both integrators are folded cascodes. The input pair's drains sit at the fold nodes near VDD, so the output common mode is set by two stacks that share the output node:

| Stack | Devices from the rail to the output |
|---|---|
| top | rppd degeneration (80 mV), PMOS fold source (XMF, with the CMFB share XMG beside it), PMOS cascode (XMC) |
| bottom | rppd degeneration (100 mV), long-L NMOS sink (XMS), NMOS cascode (XMK) |
| NRL | PMOS head stack (XM9A to XM9P) at Va, then the cross-coupled and diode NRL units (XM5 to XM8) down to the outputs |
| next stage | int1's output is int2's gate, so int2's pair V_GS and its tail must also fit below it |

Every stacked device must keep V_DS - V_DSAT of at least 25 mV with int1's gates at the top of the 0.5 FS step (0.75 V and 0.65 V) and the peaks forced on the outputs (x1 75 mV and x2 70 mV differential, so half of each per side). V_DSAT is the kit's own vdss. Note that the PSP model's vdss does not fall below about 4.5 U_T in weak inversion, so it grows from about 0.09 V at -40 C to about 0.15 V at 105 C whatever the size.

## Device V_DSAT

The figures below are single-device operating points with the kit's models, each device diode-connected at its own current, in volts. They are what the stack was sized from.

| Device (size, current) | ss -40 C | ss 105 C | tt -40 C | tt 105 C | ff -40 C | ff 105 C |
|---|---|---|---|---|---|---|
| fold source, vdss (200u/4u, 26 uA) | 0.119 | 0.173 | 0.118 | 0.171 | 0.118 | 0.170 |
| PMOS cascode, vdss (40u/1u, 6 uA) | 0.095 | 0.145 | 0.095 | 0.145 | 0.095 | 0.144 |
| NMOS sink, vdss (40u/4u, 6 uA) | 0.097 | 0.152 | 0.097 | 0.152 | 0.097 | 0.152 |
| NMOS cascode, vdss (40u/1u, 6 uA) | 0.088 | 0.139 | 0.089 | 0.140 | 0.090 | 0.140 |
| NRL unit, V_SG (0.5u/16u, 2.6 nA) | 0.421 | 0.321 | 0.370 | 0.268 | 0.313 | 0.210 |
| NRL unit, vdss | 0.087 | 0.136 | 0.087 | 0.136 | 0.086 | 0.135 |
| head unit, vdss (5u/4u, 21 nA) | 0.081 | 0.130 | 0.081 | 0.130 | 0.081 | 0.130 |
| int2 pair, V_GS (80u/2u, 5 uA) | 0.303 | 0.187 | 0.263 | 0.148 | 0.226 | 0.112 |
| int2 tail, vdss (40u/4u, 5 uA) | 0.095 | 0.149 | 0.095 | 0.149 | 0.095 | 0.150 |

## Output window at 1.08 V

Each edge is the output common-mode level at which the named stack has exactly 25 mV left on every device at the per-side peak (37.5 mV):

- fold edge: VDD - 0.08 - (vdss_F + 0.025) - (vdss_C + 0.025) - 0.0375
- NRL edge: VDD - V_SG,NRL - (vdss_head + 0.025) - 0.0375
- int1 bottom: 0.1 + (vdss_S + 0.025) + (vdss_K + 0.025) + 0.0375
- int2 bottom: 0.0375 + V_GS,int2 + vdss_T2 + 0.025

| Crossing at 1.08 V | fold edge | NRL edge | int1 bottom | int2 bottom | window |
|---|---|---|---|---|---|
| ss, -40 C | 0.699 | 0.516 | 0.373 | 0.461 | 0.461 to 0.516 |
| ss, 105 C | 0.595 | 0.567 | 0.479 | 0.399 | 0.479 to 0.567 |
| tt, -40 C | 0.700 | 0.567 | 0.373 | 0.421 | 0.421 to 0.567 |
| tt, 105 C | 0.597 | 0.620 | 0.479 | 0.360 | 0.479 to 0.597 |
| ff, -40 C | 0.700 | 0.624 | 0.373 | 0.384 | 0.384 to 0.624 |
| ff, 105 C | 0.599 | 0.678 | 0.479 | 0.324 | 0.479 to 0.599 |

At 1.32 V the top edges rise by 0.24 V and the bottoms stay, so every window at 1.32 V is wider than its 1.08 V twin. The NRL edge binds when cold and the fold edge when hot.

The NRL's own devices are not in these edges. The cross pair's V_SD at the x1 peak is the diode's V_SG less the 75 mV differential peak, so it needs V_SG of at least its vdss plus 100 mV whatever the common mode. With the bulk on the head node, as in the rows above, V_SG at ff, 105 C is 0.210 V against 0.135 + 0.100 V. The NRL units therefore have their bulk on VDD. The body effect then raises V_SG by about (n - 1) times the head's drop, which is largest where V_SG is smallest (ff, 105 C) and smallest at ss, -40 C. The NRL replica keeps its bulk on its own source, so V(VCM) does not follow that rise and the head keeps its room when cold.

## How the common mode is chosen

int1 drives VCM with the level that its CMFB holds the outputs at. VCM is the lower of two replicas:

- NRL replica: a PMOS diode of 96 NRL units (XMAR, bulk on its source) at 0.625 uA under 128 kohm from VDD, so VCM = VDD - I R - V_SG,NRL. It runs at about twice the NRL's current density, which keeps it in the same region as the NRL units.
- fold-plus-cascode replica: the PMOS cascode bias string sets the fold nodes about 0.28 V below VDD through a cascode replica (XMCR). A further 36 kohm below its gate (GC) drives the clamp XMCL, a PMOS follower from VCM to VSS, which pulls VCM down wherever the fold edge less the margins is below the NRL replica.

The NMOS cascode gate comes from a replica at about 13 times the cascode's current density over 54.6 kohm, so the sink's V_DS rises with temperature as its vdss does.

## Margins in the schematic

The int1 bench prints the least margin of every stacked device with the peaks forced at its corner (margin_mv) and over the four temperature and supply extremes of the corner's process with the 27 C code held (margin_cross_mv). The bench runs of the schematic (`signoff sim signoff/drytrim.toml int1 --corner C --samples 0`) give:

| Corner | Code | margin_cross_mv | Where it binds | V(VCM) over the four extremes |
|---|---|---|---|---|
| tt | 6 | 31.7 | sink XMS1 at 105 C, 1.08 V | 0.539 to 0.779 V |
| slow | 6 | 26.5 | fold source XMF2 at 105 C, 1.08 V | 0.535 to 0.758 V |
| fast | 5 | 28.1 | sink XMS1 at 105 C, 1.08 V | 0.527 to 0.799 V |

At fast the PMOS cascode XMC1 has 33.5 mV at 105 C and 1.32 V, so V(VCM) at 105 C has little room left to move at either process corner. int2's margins are printed by its own bench and are not part of these figures.

# int2 headroom

int2 is int1's folded cascode at about a quarter of its current. Its gates sit at int1's outputs, at V(VCM), and its CMFB also takes VCM as its reference, so every edge below is an edge on V(VCM). The stacks are:

| Stack | Devices from the rail to the output |
|---|---|
| top | PMOS fold source (XMF, 5 uA, with the CMFB share XMG beside it) with no degeneration, PMOS cascode (XMC, 2.5 uA) |
| bottom | long-L NMOS sink (XMS, 2.5 uA) with no degeneration, NMOS cascode (XMK) |
| NRL | PMOS head stack of eleven R units (XM9A to XM9K) at Va, then the NRL units (XM5 to XM8, 0.3u/40u) down to the outputs |
| input | the pair (XM1, XM2) and its tails (XMT) below int1's output, and the CMFB reference device (XMR) and its tail (XMCT) below VCM |

The cascode bias string sets the fold nodes 0.23 V below VDD (1.25 uA in 184 kohm through a replica at the cascode's density). The NMOS cascode gate comes from a replica at 16 times the cascode's density over 8 kohm, so the sink's V_DS is that excess V_GS plus 20 mV and rises with temperature as its vdss does. The NMOS mirrors have no degeneration, because 80 mV under the tails would not fit below int1's output level when cold.

The CMFB reference device is half a sense device at the sense current, so the outputs sit n U_T ln 2 below VCM (about 18 mV at -40 C and 29 mV at 105 C). That gives the NRL head the room that it lacks when cold, where int2's NRL units need more V_SG than int1's (see below), and it is still well above the bottom edge when hot.

## Device V_DSAT

Single-device operating points with the kit's models, each device diode-connected at its own current, in volts (decks in /work/runs/wt-int2/hr, `ngspice -b d_<process>_<temperature>.sp`):

| Device (size, current) | ss -40 C | ss 105 C | tt -40 C | tt 105 C | ff -40 C | ff 105 C |
|---|---|---|---|---|---|---|
| fold source, vdss (40u/4u, 5 uA) | 0.118 | 0.171 | 0.117 | 0.170 | 0.117 | 0.169 |
| CMFB share, vdss (15u/2u, 2.5 uA) | 0.108 | 0.160 | 0.107 | 0.159 | 0.107 | 0.158 |
| PMOS cascode, vdss (20u/1u, 2.5 uA) | 0.093 | 0.142 | 0.093 | 0.142 | 0.093 | 0.142 |
| NMOS sink, vdss (20u/4u, 2.5 uA) | 0.095 | 0.149 | 0.095 | 0.149 | 0.095 | 0.150 |
| NMOS cascode, vdss (20u/1u, 2.5 uA) | 0.088 | 0.138 | 0.089 | 0.139 | 0.089 | 0.140 |
| pair, V_GS (80u/2u, 5 uA) | 0.274 | 0.154 | 0.235 | 0.115 | 0.198 | 0.081 |
| tail, vdss (40u/4u, 5 uA) | 0.095 | 0.149 | 0.095 | 0.149 | 0.095 | 0.150 |
| CMFB sense, V_GS (10u/2u, 1.67 uA) | 0.303 | 0.200 | 0.264 | 0.160 | 0.226 | 0.124 |
| NRL unit, V_SG (0.3u/40u, 0.4 nA) | 0.410 | 0.303 | 0.355 | 0.246 | 0.292 | 0.182 |
| NRL unit, vdss | 0.084 | 0.133 | 0.084 | 0.133 | 0.083 | 0.132 |
| int1's NRL unit, V_SG (0.5u/16u, 0.4 nA) | 0.369 | 0.238 | 0.318 | 0.186 | 0.261 | 0.128 |
| head, vdss (5u/11u, 4 nA) | 0.080 | 0.129 | 0.080 | 0.129 | 0.080 | 0.129 |

An NRL unit of int1's size at int2's current has V_SG at its own vdss at ff, 105 C, so its cross pair would leave saturation at the x2 peak. int2's NRL is weak (r2 near 0.3 against int1's 0.62), and its strength is set by the difference between the cross and diode pairs, so each unit carries about int1's current. A third of the width and 2.5 times the length raise V_SG by 54 mV at ff, 105 C and by 41 mV at ss, -40 C, where that costs head room.

## Window at 1.08 V

Each edge is the output common mode at which the named stack keeps exactly 25 mV on every device at the x2 half-peak (35 mV):

- fold edge: VDD - 0.23 - (vdss_C + 0.025) - 0.035, with the fold source itself at 0.23 - vdss_F - 0.025
- NRL edge: VDD - V_SG,NRL - (vdss_head + 0.025) - 0.035
- bottom: (vdss_S + 0.025) + (vdss_K + 0.025) + 0.035, and at least 0.45 V for the comparator's input pair (the DAC's 0.35 V is lower)
- input: V(VCM) at least 0.0375 + V_GS,pair + vdss_T + 0.025, and at least V_GS,sense + vdss_CT + 0.025 for the CMFB tail

V(VCM) is int1's, from the int1 bench's held-code runs at each process (/work/runs/int1_ns_tt, int1_ns_slow, int1_ns_fast, schematic). The output common mode is V(VCM) less n U_T ln 2.

| Crossing at 1.08 V | fold edge | NRL edge | bottom | output window | V(VCM) | output CM | input needs V(VCM) above | fold source margin (mV) | NRL cross pair at the peak (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 0.697 | 0.530 | 0.268 | 0.450 to 0.530 | 0.540 | 0.522 | 0.432 | 87 | 266 |
| ss, 105 C | 0.648 | 0.588 | 0.372 | 0.450 to 0.588 | 0.500 | 0.471 | 0.374 | 34 | 111 |
| tt, -40 C | 0.697 | 0.586 | 0.269 | 0.450 to 0.586 | 0.567 | 0.549 | 0.393 | 88 | 211 |
| tt, 105 C | 0.648 | 0.645 | 0.374 | 0.450 to 0.645 | 0.500 | 0.471 | 0.335 | 35 | 54 |
| ff, -40 C | 0.697 | 0.649 | 0.270 | 0.450 to 0.649 | 0.584 | 0.566 | 0.355 | 88 | 148 |
| ff, 105 C | 0.648 | 0.709 | 0.374 | 0.450 to 0.648 | 0.484 | 0.455 | 0.298 | 36 | -10 |

At 1.32 V the top edges rise by 0.24 V, the bottom edges stay and V(VCM) rises by 0.16 to 0.19 V, so the 1.32 V crossings have more room than their 1.08 V twins. Two cells of the table are short on paper. At ss, -40 C the output common mode is 8 mV above the NRL edge, and at ff, 105 C the NRL cross pair is 10 mV short. The paper takes the head as one saturated device and the NRL at balance with a guessed 0.4 nA a unit, and the int2 bench, which solves the whole test circuit with the peaks forced, shows both with room (see below).

## Margins in the schematic

The int2 bench prints the least margin of every stacked device (the STACKED list of the int1 bench) at its corner with int1's gates at the top of the 0.5 FS step and the x1 and x2 peaks forced (margin_mv), and over the four temperature and supply extremes of the corner's process (margin_cross_mv).

The runs below are `signoff sim signoff/drytrim.toml int2 --corner <corner> --samples 0` on the schematic, with int1's code from its own trim search (6 at tt, 7 at slow, 5 at fast), in /work/runs/wt-int2/int2_tt, int2_slow and int2_fast. Together they cover the 12 crossings. Each cell gives the least margin in mV and the device that sets it.

| Process | -40 C, 1.08 V | -40 C, 1.32 V | 105 C, 1.08 V | 105 C, 1.32 V |
|---|---|---|---|---|
| ss | 29.2 (XM9L) | 68.4 (XMS1) | 53.5 (XMS1) | 69.6 (XMS1) |
| tt | 53.3 (XMS2) | 66.0 (XMS1) | 52.2 (XMS1) | 67.5 (XMS1) |
| ff | 51.3 (XMS1) | 63.0 (XMS1) | 36.4 (XM7) | 37.3 (XM7) |

At tt, 27 C and 1.2 V the least margin is 59.6 mV (XMS1). The two cells that were short on paper have the least room in the schematic as well: the last head device when cold at ss, and the NRL cross pair when hot at ff.

These int2 runs were made before int1's NRL units took their bulk on VDD, which moved V(VCM) (0.548 V at ss, -40 C, 1.08 V and 0.527 V at ff, 105 C, 1.08 V in the int1 bench). With that int1, the clean-clone CI run of commit ac3df77 (int2 schematic, int1 extracted) gave int2 a least gain over the extremes of 50.9, 50.2 and 50.8 dB and a largest r2 of 0.414, 0.375 and 0.424 at tt, slow and fast, and the int2 bench at the slow_high crossing a least margin of 25.3 mV over the four extremes of ss (doc/crossings.md).
