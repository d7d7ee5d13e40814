# int1 bench operating point at slow after the CMFB resize

After XMR was cut to five sense units, the clean-clone CI run stopped the int1 and int2 benches at slow (ss,
-40 C, 1.08 V) in their first deck: the plain `op` with the input balanced (VIP = VIN = 0.7 V, outputs forced
together) failed in Newton, in dynamic and true gmin stepping and in source stepping, and the transient operating
point then stopped with "Timestep too small" on node inp. The DC sweeps of the same deck, which start from an
operating point at 0.699 V, converged, and so did a one-point DC sweep at 0.7 V. The AC and .noise decks, whose
operating point is the same balanced point, failed in the same way.

Fix: the bench reads VCM and the supply current from a one-point DC sweep at 0.7 V, and the phase and noise decks
add `.option rshunt=1e14` (1e-14 S from every node to ground, about a millionth of the least G_net). KLU also
converged on the phase deck, but ngspice's .noise does not run with KLU. With both, int1 and int2 run at slow, and
single runs of int1 at tt and fast and of int2 at fast (`signoff sim ... --samples 0`, schematic) print the same
row figures as the clean-clone CI run of commit afd76b8.
