* drytrim top-level wire loads

* integrator states, int1 to int2, DAC and comparator
XCW1 x1p VSS cparasitic c=25f
XCW2 x1n VSS cparasitic c=25f
XCW3 x2p VSS cparasitic c=20f
XCW4 x2n VSS cparasitic c=20f

* decision to DAC and sequencer
XCW5 q VSS cparasitic c=15f
XCW6 qb VSS cparasitic c=10f

* clock and control
XCW7 clk_n VSS cparasitic c=30f
XCW16 clk_cmp_n VSS cparasitic c=10f
XCW17 run VSS cparasitic c=5f
XCW8 pd_a VSS cparasitic c=40f
XCW9 int_reset VSS cparasitic c=20f

* bias lines across the macro
XCW10 ib1 VSS cparasitic c=15f
XCW11 ib2 VSS cparasitic c=15f
XCW12 idac VSS cparasitic c=15f
XCW13 ilad VSS cparasitic c=10f
XCW14 va VSS cparasitic c=20f
XCW15 vcm VSS cparasitic c=20f
