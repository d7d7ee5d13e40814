# CMFB phase margin below 45 degrees

The first cmfb bench run at tt (Tian's probe between the CMFB diode and the gates of the CM load devices) printed int1_pm_deg = 40.1 and int2_pm_deg = 40.8. The loop crossed unity at about 4 MHz, and the non-dominant pole at the PC node (the CMFB diode's gm against the gate capacitance of the three C-unit devices) sits near 5 MHz.

The common-mode capacitors were raised from 1 pF to 3 pF a side in int1 and from 0.5 pF to 1.5 pF a side in int2, which moves the crossing to about 2 MHz. The integration capacitor halves were reduced so that the differential total stays at 10.4 pF (int1) and 1.56 pF (int2). Before this, int2's total was 1.81 pF, which put c2 14% below the loop's 0.5. The same run then gave 62.6 and 61.8 degrees.

Lengthening the CM load devices to L = 6 um to lower their g_ds was tried and backed out, because it moved the PC pole to about 3 MHz.

When the NRL units' bulk moved from the head node to VDD (see the note on the margins at 105 C and 1.08 V), the cmfb bench at tt gave 43.4 deg for int1 (`signoff sim signoff/drytrim.toml cmfb --corner tt --samples 0`, schematic), against 49.7 deg with the bulk on the head node. The unity gain only moved from 2.39 to 2.49 MHz, so the loss is mostly phase from above the crossing. The common-mode capacitors went from 6 pF to 7.2 pF a side, with the C1 halves cut from 3.7 pF to 3.4 pF so that the differential total stays 10.4 pF. The same bench then gave 47.2 deg at tt, 57.6 deg at slow and 47.8 deg at fast for int1, and 58.3, 60.8 and 57.5 deg for int2.
