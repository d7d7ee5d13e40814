# supply_good read good on a starved replica comparator

The first comparator of VCM against the NMOS-side replica held its output toward not good with an
always-on PMOS of 0.15u/40u, and added its hysteresis through an NMOS branch switched by supply_good. On the
ref bench's 100 us supply ramp at slow, supply_good rose to 0.5 V while VDD passed 0.47 to 0.52 V, with the
VCM stand-in at 0.07 V. That PMOS carries about 1 pA at a 0.3 V supply and -40 C, far less than the long
NMOS devices on the same node leak, and the hysteresis branch fed any rise of supply_good back into the
comparator.

The comparator's sense was turned round, so that the room reads good only while a PMOS mirror carries
current, which it cannot do before the reference runs. The hysteresis is a PTAT unit that pulls the output
down while the room reads not good. The ramp then kept supply_good below 0.07 V (slow), 0.02 V (tt) and
0.002 V (fast) until VDD passed 0.8 V.

A pull-down of two 0.15u/40u NMOS devices gated by the inverted output was tried on the way. It read
142 nA at ff, 1.32 V and 105 C in power-down, because the 12 um2 of thin gate oxide tunnels about 100 nA at
1.32 V, and its strong-inversion current of 0.5 uA at 1.08 V would have moved the rising threshold by
tens of mV with the supply.
