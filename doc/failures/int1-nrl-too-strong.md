# int1 NRL too strong after folding

Folding and cascoding the sinks brought int1's G_p down to about 31 nS with the heads held off (tt, 27 C, 1.2 V). The first cut's head (two stacks of four R units) with the new NRL units then gave a negative leak at every code, from -13 nS at code 0 to -86 nS at code 15 (schematic, 16-code sweep), so the trim rule found no code.

The head is now one stack of sixteen R units, about a quarter of the current. The 16 codes then span r of about 0.38 to 1.19 at tt and reach 0.62 near the middle (code 6 at tt, 7 at slow). The ladder cell is unchanged.
