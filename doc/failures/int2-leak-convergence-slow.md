# int2 leak sweep fails to converge at the slow corner

After the int2 headroom changes, `signoff sim ... int2 --corner slow` exited with "Transient op failed, timestep too small" in the int2 leak sweep (int2_leaks.log). Every code of the sweep fell back to gmin stepping, and one operating point then failed. The int1 sweep in the same run needed gmin stepping 12 times but finished.

The cause is numerical. At -40 C the Newton iteration for a new code does not converge within the default limit of 100 iterations, and the gmin and source stepping that follow do not always recover.

The test circuit in drytrim/trim.py now sets itl1 and itl2 to 1000. The same deck then ran with no gmin stepping, and the int2 bench at slow finished. The option changes no device, so the trim decks and the measurement decks still hold the same circuit.
