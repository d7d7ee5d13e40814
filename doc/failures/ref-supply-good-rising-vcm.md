# supply_good read a low supply as good

In the first whole-circuit wake run at tt, the supply was held at 0.8 V with PD low. bias_good and supply_good
both rose near 1 us, the sequencer released the integrator reset at 2.5 us, and supply_good fell again only at
4.5 us. The detector compared VDD - V(VCM) with its 0.31 V threshold, and int1's VCM was still rising from 0 V
(it took about 4 us at 0.8 V), so the difference looked large while the supply was far below its range.

The VCM input of the comparator now has a second device in parallel, whose gate is a floor of 0.6 V made from the
zero-TC current in rppd. The comparator judges VDD against the higher of VCM and the floor, so a supply below about
0.95 V is not good whatever VCM does. A dev deck of the reference alone, with VDD ramped from 0 to 1.4 V in 20 us,
shows supply_good low at 0.8 V at tt, ss (-40 C) and ff (105 C), with VCM held at 0 V or at 0.65 V, and rising at
0.95 to 1.0 V.

Below about 0.75 V the zero-TC branch is starved, and supply_good still glitches high there (0.35 to 0.6 V at tt,
0.6 to 0.75 V at ss). A supply that stalls in that band is not covered. Inverting the comparator's sense, so that a
starved comparator reads as not good, removed the glitch in the dev deck, but every whole-circuit transient then
stopped with "Timestep too small" while the comparator's output crossed its inverter, so that version was dropped.
