# Reference current followed the supply

The first beta multiplier had plain 1 um NMOS devices with M2's drain on the PMOS diode. At tt and 27 C its current moved by about 5% between 1.08 V and 1.32 V, because the lv NMOS has a strong drain-induced barrier lowering (a 4u/1u device at a fixed gate voltage carries 48% more current at 1.2 V of V_DS than at 0.3 V). M2's drain moves with the supply, so the effective K did too. This was seen in an operating-point sweep of the core over supply and temperature.

Self-cascoded NMOS devices cut the change to 2.5%, which was still too much for the ladder, whose trim ratio depends exponentially on I_lad R.

The fix is a cascoded core. M1 is a stack of two diodes, and M2's cascode is K times M1's cascode, so M2A's V_DS equals M1A's in weak inversion. The PMOS mirrors are self-cascoded. The current now moves by 1.0% from 1.08 V to 1.32 V at tt and 27 C.
