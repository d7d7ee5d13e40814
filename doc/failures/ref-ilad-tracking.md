# ILAD did not track the PTAT outputs

A low-voltage cascode, with its gate on a separate long diode (about 0.45 V), put M1's cascode into triode at 105 C (its V_DS fell to 6 mV). The output mirrors' cascodes stayed saturated, so their bottom devices saw a higher V_DS than M1A. The ratio ILAD/IB1 then rose from 0.408 at -40 C to 0.494 at 105 C instead of staying at 0.4. The ladder needs I_lad R in proportion to U_T, so this would have moved the NRL strength with temperature. This was seen in an operating-point sweep of the reference over temperature at tt.

The fix is the stacked-diode cascode that is described in the note on supply sensitivity. Every NMOS mirror now has its bottom V_DS equal to M1A's. ILAD/IB1 is 0.402 at -40 C, 0.404 at 27 C and 0.407 at 105 C, and I R of the PTAT outputs follows absolute temperature within 0.4%.
