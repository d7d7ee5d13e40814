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
