# Whole runs failed on a loaded machine by a deck's own time limit

Every ngspice run of the command benches had a wall-clock limit of its own (20 minutes for each wake and supply
deck, 40 for the staircase, 10 for the comparator's decks and 30 for the rest), inside the bench's time-out in its
signoff configuration. In a clean-clone run of `.ci/run` on commit ea1e385 on six of the eight cores, with a second
clean-clone run on the other two, the wake decks at tt and fast and the supply decks at tt and slow passed their 20
minutes while ngspice was still stepping ("ngspice did not finish"), and those bench runs failed. A limit by wall
time fails a bench that is only slow, and the bench's own time-out already bounds each run. The decks now have no
limit of their own; the bench's time-out in signoff/drytrim.toml or signoff/int1.toml bounds the whole run.
