# supply_good and the reference's power-down

supply_good is the NOR of PD, a supply floor and a room check. The room check compares int1's output
common-mode reference VCM with an NMOS-side replica of the room that the integrators need below their
outputs, so it tracks the headroom that it protects. Because VCM follows VDD, a supply held at 0.8 V leaves
VCM about 0.3 V below the need and supply_good stays low. The floor is the first cut's comparison of VDD less
0.31 V with 0.6 V, both from the zero-TC current in rppd, and requires VDD above about 0.9 to 0.95 V.

## Replicas

The comparator takes the higher of two needs.

| Need | Node | Made from | Stands for |
|---|---|---|---|
| int2's tails | vq | a diode of int2's pair unit (8u/1u at 2 uA, 0.25 uA a square) on 77.5 kohm carrying 2 uA PTAT and 1 uA zero-TC | V_GS2 plus the tail's V_DSAT, 25 mV and half the x1 swing (37.5 mV) |
| cascoded sinks | vk | 289 kohm carrying 1 uA PTAT and 0.5 uA zero-TC | two V_DSAT plus 25 mV each, plus half the x1 swing |

The drop under the replica diode is PTAT plus zero-TC because the kit's vdss of a weak-inversion NMOS grows
from 0.14 V at -40 C to 0.21 V at 105 C. vk gives 0.36 to 0.38 V at -40 C and 0.51 V at 105 C, within 5 mV
of two vdss plus 87.5 mV of a long sink device. If int2's input pair changes length or current density, you
must move XMRP with it.

The VCM side of the comparator has two units and each need one, so a lone need trips about n U_T ln 2 below
its level and two equal needs trip at their level. While the room reads not good, a PTAT unit of 0.15 of the
tail holds the output down, which gives 12 to 17 mV of hysteresis. The output can only rise through a PMOS
mirror that carries no current until the reference runs, so a starved comparator reads not good. This
covers the band where the zero-TC branch starts starved (0.35 to 0.6 V at tt, 0.6 to 0.75 V at ss), in which
the floor alone reads good.

## Thresholds

The figures below are from the schematic, on the ref bench (`signoff sim signoff/drytrim.toml ref --corner
CORNER --samples 0`, with `--at temp=...` for the other temperatures). The sweep holds VDD at 1.08 V and moves
VCM from 0.3 to 0.8 V and back. The held and ramp cases use a VCM stand-in at VDD less 0.43 V (-40 C), 0.47 V
(27 C) and 0.52 V (105 C).

| Process | T (C) | VCM rising (V) | VCM falling (V) | ramp rises at VDD (V) | supply_good, VDD held at 0.8 V | supply_good, VDD held at 1.08 V | highest supply_good below 0.8 V on the ramp (V) |
|---|---|---|---|---|---|---|---|
| ss | -40 | 0.528 | 0.515 | 0.978 | low | high | 0.068 |
| ss | 105 | 0.536 | 0.520 | 1.056 | low | high | 0.010 |
| tt | -40 | 0.482 | 0.470 | 0.911 | low | high | 0.054 |
| tt | 27 | 0.483 | 0.468 | 0.952 | low | high | 0.020 |
| tt | 105 | 0.514 | 0.497 | 1.033 | low | high | 0.002 |
| ff | -40 | 0.440 | 0.427 | 0.868 | low | high | 0.040 |
| ff | 105 | 0.500 | 0.483 | 1.019 | low | high | 0.001 |

At ff and -40 C the floor lets supply_good rise at 0.87 V, because the floor's I R follows rppd's corner. At
that supply VCM is already above the room's rising level. The smallest margin at 1.08 V is 24 mV, at ss and
105 C, against the stand-in. The real VCM there must clear 0.536 V.

## Headroom

Every device that must stay saturated keeps V_DS - vdss of at least 25 mV at the 12 crossings. The run is a
transient of the ref and the DAC alone (schematic, 8 us), with VCM held at the higher need, the comparator's
trip. Self-cascode bottom devices and switches run in triode and are left out.

| Process | VDD (V) | T (C) | vq (V) | vk (V) | XMRP | XMQB | XMQZB | XMKB | XMKZB | XMRT | XMRA | XMRL |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.08 | -40 | 0.536 | 0.374 | 247 | 379 | 699 | 541 | 526 | 132 | 175 | 399 |
| ss | 1.08 | 105 | 0.529 | 0.509 | 113 | 286 | 549 | 305 | 314 | 143 | 80 | 319 |
| ss | 1.32 | -40 | 0.539 | 0.379 | 248 | 615 | 936 | 776 | 761 | 139 | 389 | 401 |
| ss | 1.32 | 105 | 0.533 | 0.515 | 114 | 521 | 785 | 539 | 547 | 154 | 297 | 320 |
| tt | 1.08 | -40 | 0.493 | 0.369 | 205 | 419 | 702 | 543 | 532 | 125 | 222 | 358 |
| tt | 1.08 | 105 | 0.490 | 0.508 | 73 | 320 | 551 | 302 | 316 | 153 | 102 | 279 |
| tt | 1.32 | -40 | 0.495 | 0.373 | 205 | 656 | 939 | 778 | 767 | 131 | 437 | 359 |
| tt | 1.32 | 105 | 0.494 | 0.513 | 73 | 556 | 787 | 536 | 549 | 171 | 326 | 274 |
| ff | 1.08 | -40 | 0.450 | 0.362 | 165 | 458 | 707 | 547 | 539 | 117 | 272 | 314 |
| ff | 1.08 | 105 | 0.456 | 0.509 | 36 | 350 | 550 | 297 | 315 | 181 | 109 | 236 |
| ff | 1.32 | -40 | 0.453 | 0.365 | 166 | 695 | 944 | 783 | 775 | 124 | 489 | 315 |
| ff | 1.32 | 105 | 0.460 | 0.515 | 37 | 584 | 786 | 529 | 547 | 193 | 327 | 239 |

Margins are in mV. The DAC's sinks at 0.35 V and sources at 0.3 V are unchanged by the footers below, which
drop at most 3.7 mV (ss, -40 C, 1.08 V).

## Power-down

A long lv NMOS leaks at V_GS = 0, so every NMOS branch whose drain power-down holds high is opened by a
minimum-length footer driven by PD's inverse. Each footer serves its own branch, because a footer node shared
with a diode leaks back through the diode, whose drain power-down holds low. Mirror inputs get matched
footers of the same current density (1 um per 2.5 uA in the reference, 1 um per uA in the DAC).

| Branch | Footer |
|---|---|
| M2 and the start-up pull-down, drains on pg | XMF2, matched by XMF1 under M1A |
| ILAD sink, drain on the ladder | XMF13 |
| PTAT share of the zero-TC current, drain on z | XMF9 |
| R2 and the follower M6, drain on z | XMFX |
| supply floor sinks under RT | XMFZ, matched by XMFD under MZD |
| floor and room comparator tails | XMFC, XMFR |
| DAC's PMOS copy, drain on pcg | XMF3, matched by XMF0, XMF1 and XMF2 under the other bottom devices |

The logic uses minimum-length NMOS and 0.5 um PMOS devices, which leak least at ff and 105 C (3.7 and
0.7 nA/um). A transient of each cell alone with PD high at ff, 1.32 V and 105 C draws 40 nA in the
reference, 25 nA in the DAC (16 nA of it the PMOS sources into outputs held at VSS) and 14 nA in the ladder.
