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
| NRL unit, V_SG (0.3u/40u, 2.6 nA) | 0.478 | 0.405 | 0.422 | 0.347 | 0.358 | 0.282 |
| NRL unit, vdss | 0.104 | 0.156 | 0.103 | 0.155 | 0.103 | 0.154 |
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
| ss, -40 C | 0.699 | 0.459 | 0.373 | 0.461 | none (-2 mV) |
| ss, 105 C | 0.595 | 0.483 | 0.479 | 0.399 | 0.479 to 0.483 |
| tt, -40 C | 0.700 | 0.515 | 0.373 | 0.421 | 0.421 to 0.515 |
| tt, 105 C | 0.597 | 0.541 | 0.479 | 0.360 | 0.479 to 0.541 |
| ff, -40 C | 0.700 | 0.579 | 0.373 | 0.384 | 0.384 to 0.579 |
| ff, 105 C | 0.599 | 0.606 | 0.479 | 0.324 | 0.479 to 0.599 |

At 1.32 V the top edges rise by 0.24 V and the bottoms stay, so every window at 1.32 V is wider than its 1.08 V twin. The NRL edge binds at ss and when cold, and the fold edge at ff when hot.

The NRL unit was 0.5u/16u until the margins at the crossings were run on the schematic. Its V_SG at ff, 105 C was then 0.210 V, and since the cross pair's V_SD at the x1 peak is the diode's V_SG less the 75 mV differential peak, the cross pair sat 20 mV below its V_DSAT there whatever the common mode. The 0.3u/40u unit, about four times lower in W/L, raises V_SG by 57 mV when cold and 72 to 84 mV when hot (its narrow channel adds to the usual n U_T ln 4). That costs the NRL edge the same amount, so the ss windows above close on paper. The schematic runs of the 12 crossings keep every device at 25 mV or more at ss (see below), so this edge is a conservative bound at ss. The 2.6 nA a unit and the whole 37.5 mV peak taken off the head's room are what make it so.

## How the common mode is chosen

int1 drives VCM with the level that its CMFB holds the outputs at. VCM is the lower of two replicas:

- NRL replica: a PMOS diode of 96 NRL units (XMAR, bulk on its source like the NRL) at 0.625 uA under 93 kohm from VDD, so VCM = VDD - I R - V_SG,NRL. It runs at about twice the NRL's current density, which keeps it in the same region as the NRL units.
- fold-plus-cascode replica: the PMOS cascode bias string sets the fold nodes about 0.28 V below VDD through a cascode replica (XMCR). A further 28 kohm below its gate (GC) drives the clamp XMCL, a PMOS follower from VCM to VSS, which pulls VCM down wherever the fold edge less the margins is below the NRL replica.

The NMOS cascode gate comes from a replica at about 13 times the cascode's current density over 54.6 kohm, so the sink's V_DS rises with temperature as its vdss does.

## Margins in the schematic

The int1 bench prints the least margin of every stacked device with the peaks forced at its corner (margin_mv) and over the four temperature and supply extremes of the corner's process with the 27 C code held (margin_cross_mv). The bench runs of the schematic (`signoff sim signoff/drytrim.toml int1 --corner C --samples 0`) give:

| Corner | Code | margin_cross_mv | Where it binds | V(VCM) over the four extremes |
|---|---|---|---|---|
| tt | 8 | 31.1 | sink XMS1 at 105 C, 1.08 V | 0.528 to 0.768 V |
| slow | 9 | 25.1 | CMFB tail at -40 C, 1.08 V and cascode XMK2 at 105 C, 1.08 V | 0.499 to 0.730 V |
| fast | 8 | 27.9 | sink XMS1 at 105 C, 1.08 V | 0.524 to 0.798 V |

At slow the head (XM9P) at 105 C and 1.08 V is within about 1 mV of the same figure, and at fast the PMOS cascode XMC1 has 30.5 mV at 105 C and 1.32 V, so V(VCM) has almost no room left to move at either corner. int2's margins are printed by its own bench and are not part of these figures.
