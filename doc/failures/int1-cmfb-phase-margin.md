# CMFB phase margin below 45 degrees

The first cmfb bench run at tt (Tian's probe between the CMFB diode and the gates of the CM load devices) printed int1_pm_deg = 40.1 and int2_pm_deg = 40.8. The loop crossed unity at about 4 MHz, and the non-dominant pole at the PC node (the CMFB diode's gm against the gate capacitance of the three C-unit devices) sits near 5 MHz.

The common-mode capacitors were raised from 1 pF to 3 pF a side in int1 and from 0.5 pF to 1.5 pF a side in int2, which moves the crossing to about 2 MHz. The integration capacitor halves were reduced so that the differential total stays at 10.4 pF (int1) and 1.56 pF (int2). Before this, int2's total was 1.81 pF, which put c2 14% below the loop's 0.5. The same run then gave 62.6 and 61.8 degrees.

Lengthening the CM load devices to L = 6 um to lower their g_ds was tried and backed out, because it moved the PC pole to about 3 MHz.
