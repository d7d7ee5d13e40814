# int1 output common mode off VCM by the CMFB's own split

The wake bench at fast (ff, 105 C, 1.32 V, schematic, `signoff sim signoff/drytrim.toml wake --corner fast`)
stopped with "still out of bounds at the end of the record": x1's common mode sat 35 to 37 mV above VCM through
the whole running record, against the bench's 20 mV bound. An operating point of int1 with its outputs forced
together gave the same 36.8 mV at fast and 18.3 mV at tt, so it is static.

Cause: the CMFB pair compares the two sense devices (four units of 5u/2u each) with XMR, which was as wide as both
together (eight units). The fold share (XMG1, XMG2) needs about 6 uA, which the 1:2 mirror takes from 3 uA in XMR,
about 30% of the 10 uA tail. A pair of equal sides only splits 30/70 with its inputs apart, so the outputs sat above
VCM by what that split needs: 6 to 37 mV over the 27 crossings of process, -40/27/105 C and 1.08/1.2/1.32 V.

Fix: XMR is five sense units (25u/2u). The currents in the loop stay as they were, since the fold share fixes them;
what moves is the input difference at which the pair gives that split. The CMFB margin moved from 45.8 to 47.9 deg
at tt (cmfb bench, schematic: the clean-clone CI run of commit 566818c before, `signoff sim signoff/drytrim.toml cmfb
--corner tt` after). Operating points of the same deck at the 27 crossings (code 6; plain ngspice runs of
the int1 bench's circuit on the schematic, outside signoff) gave the offset for four widths of XMR:

| XMR | least (mV) | at tt, 27 C, 1.2 V (mV) | most (mV) |
|---|---|---|---|
| 40u, eight units | +6.0 (ss, -40 C, 1.08 V) | +18.3 | +36.8 (ff, 105 C, 1.32 V) |
| 20u, four units | -18.8 (ss, 105 C, 1.08 V) | -7.9 | +4.4 (ff, 105 C, 1.32 V) |
| 25u, five units | -8.2 (ss, 27 C, 1.08 V) | +0.9 | +15.2 (ff, 105 C, 1.32 V) |
| 15u, three units | -34.1 (ss, 105 C, 1.08 V) | -19.8 | -10.4 (ff, 105 C, 1.32 V) |

The sense pair and XMR were later made three times as wide at the same 5:8 ratio, which lowers the sense V_GS and leaves the CMFB tail its room at ss, -40 C, 1.08 V (see the note on the margins at 105 C and 1.08 V).
