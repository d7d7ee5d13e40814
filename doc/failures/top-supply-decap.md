# MIM decoupling on the supply stopped the transient

A 3.75 pF cap_cmim was placed from VDD to VSS in the top level to take the comparator and logic edges off the supply
pin. Every whole-circuit transient at tt then stopped with "Timestep too small" at node vdd, 0.1 to 0.2 us after PD
fell (stair and wake benches). The kit's cap_cmim has a 55 mohm series resistor, so the capacitor adds an inner node
with a time constant of about 0.2 ps, which the supply current edges drive. The same 1.5 us deck ran cleanly with the
capacitor commented out. The decoupling capacitor was removed; the sequencer's own supply keeps its MIM capacitor,
which sits behind the header's 1.2 kohm and caused no trouble.

The sequencer's supply first had a 1.35 pF cap_cmim too. Its inner node stopped the transient in the same way at
the moment the sequencer's reset was released (1.117 us in the PD-release case at tt), and the deck ran past that
point with the capacitor removed. It is now an NMOS gate capacitor of about 1 pF, which has no series inner node and
leaks nothing in power-down because the header is then off.

## Bench supply and start

The whole-circuit runs still stopped with "Timestep too small" at node vdd whenever the sequencer's supply came up
or its reset was released, with VDD fed through 10 ohm and no capacitor. With 0.5 ohm, or with a 200 pF capacitor at
the pin, the same deck ran through. The benches now feed VDD through 0.5 ohm with a 100 pF bypass capacitor at the
pin, as a board would, and keep ngspice's largest step at 0.5 ns, because steps of 2 ns to 10 ns failed at the same
events. The operating point of the powered-down macro did not converge at slow (ss, 1.08 V, -40 C) by any of
ngspice's methods, so every whole-circuit run now starts from zero with uic and ramps the supply in 100 ns with PD
high.
