# Power-down current of 1 uA at the fast corner

In power-down the first complete reference drew 1.04 uA at ff, 1.32 V and 105 C, against a share of a few tens of nanoamps. The ref bench at fast printed ref_pd_na = 1040. Two paths caused it. The comparator tail of supply_good sat at 1.1 V of V_DS because the threshold node floated up to VDD and turned on one side of the pair. M2 (240 um of width in two stacked devices) also leaked 0.53 uA from the PMOS gate, which the power-down switch holds at VDD.

The fix adds series switches that open in power-down: a PMOS in M2's drain, a PMOS in the zero-TC follower's drain, a PMOS above the threshold resistor and an NMOS under the comparator tail. The reference's own current at that corner is now 0.15 uA. This is still above the intended share, as the reference's logic gates leak 4 to 8 nA each and the ILAD sink passes 71 nA from the ladder.
