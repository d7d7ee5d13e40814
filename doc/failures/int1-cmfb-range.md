# int1 CMFB out of range at ff and 105 C

With sixteen F units fixed in each fold source (20 uA) and four in the CMFB share, the outputs sat at 0.79 V against a V(VCM) of 0.667 V at ff, 105 C, 1.32 V (schematic, single operating point with the step level and the x1 peak forced). The CMFB share carried only 0.44 uA, so it could not lower the fold current any further. The PMOS fold sources grow against the NMOS tails and sinks at the fast corner when hot, and with twenty fixed units the fixed part alone was more than the pair and sink currents.

The fixed part is now sixteen units (about the pair current) and the CMFB share is eight G units of 5u/2u beside it, mirrored 1:2 from the CMFB diode, so the share runs near 7 uA and can move both ways at every crossing. The 2 um length keeps the PC node's pole well above the loop's unity gain.
