# Operating point of the loaded loop deck

In the loops bench, the case with the DAC outputs loaded holds each output's DC level through a 1e9 H inductor
from a source at int1's common mode. At tt the operating point of that deck failed: every node of the reference
went to NaN in the Newton start, gmin stepping failed and source stepping gave no solution, while slow and fast
converged. The same deck with 1e6 to 1e8 H failed in the transient operating point instead, and with 1e3 H it
converged, but then the inductor loads the output below a few kHz.

Fix: the inductor shorts each output to its level at DC, so that level is the output's operating point; a
`.nodeset` at that level now starts Newton there. With it the bench runs at tt, slow and fast (single
`signoff sim` runs of the loops bench on the schematic): the least margins are 89.4 / 88.5 / 89.6 deg (boost1),
73.7 / 73.6 / 73.7 deg (boost2) and 89.6 / 89.6 / 89.8 deg (reference loop, held outputs only); at fast the
loaded boost margins are within 0.4 deg of the held ones.
