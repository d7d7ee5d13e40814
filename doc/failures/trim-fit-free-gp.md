# Trim fit overstates G_p

A fit of G_net = G_p - g0 q^code with G_p free to the 16 leaks gave G_p of 36.96 nS at tt, while G_p measured with the heads held off was 31.41 nS (schematic, int1 bench). The head's step falls from about 9.6% at code 0 to 7.5% at code 15 as it leaves weak inversion, and the free fit absorbs that bend into G_p, which overstates r by about 18%.

The rule now takes G_p from a run with the heads held off (a netlist copy with int1's head gates on VDD) and r = 1 - G_net/G_p at each code, so no head law is assumed. The fit of g0 q^code to G_p - G_net is kept for the step and printed with its residual (0.28 nS rms at tt). Production cannot hold the heads off, so its rule needs either a test mode that does so or a head law that matches the bend.
