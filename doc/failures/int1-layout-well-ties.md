# int1 layout PMOS units too far from their well ties

The first generated int1 layout gave each PMOS unit one 1 um ntap1 beside its drain strap, at the right end of the unit. The kit's DRC deck then reported 15 LU.a errors (P+ Activ inside NWell more than 20 um from an N+ well tie), all in the wide units such as the fold sources (32 fingers of 4 um, about 140 um long) and the NRL replica units (12 fingers of 16 um, about 197 um long).

Each PMOS unit now has an ntap1 strip, 1 um wide, along its whole length below the source bar, inside an NWell drawn over the unit and the strip. No point of a unit's P+ area is then more than a few um from its tie, and the deck reports no LU.a error.
