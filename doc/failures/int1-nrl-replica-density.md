# int1 common-mode reference too low when cold

The first NRL replica was 48 NRL units at 2.5 uA, about 20 times the NRL's own current density. At that density the 0.5u/16u units are in moderate inversion, so the replica's V_SG was 0.52 V against the NRL's 0.34 V at tt, and V(VCM) came out 0.404 V at ss, -40 C, 1.08 V. The NMOS cascode and the CMFB tail then had -75 mV and -97 mV of margin (schematic, 12 crossings, code 8).

The replica is now 96 units at 0.625 uA (about twice the NRL's density) under 128 kohm, and V(VCM) is 0.54 V there.
