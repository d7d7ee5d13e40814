# int1 layout: a narrow resistor segment's top strap missed its head

Once the matched resistor pairs were interleaved, every segment of a pair is drawn as a resistor of its own,
with one strap at each end. A one-segment resistor's top strap stands 0.8 um right of the segment's centre, so
that it clears the Metal2 strap rising from the bottom end; only its own 0.39 um Metal1 square joined it to the
head. At the netlist's w = 2 um that square overlaps the head's Metal1, so the present cell passed DRC and LVS.

Drawn from a copy of the netlist with the degeneration halves at w = 1 um (l = 310 um, to check that the
generator works for other sizes), the square stood clear of the head: the kit's deck reported 8 M1.b errors
(Metal1 space or notch under 0.18 um) between the squares and the heads, and LVS found 28 rppd in the layout
against 21, with the segments' top ends open (SP and SN unmatched).

The top strap of a one-segment resistor now sits on a Metal1 bar that runs from the middle of the head to the
via, whatever the width. The same copy then passed DRC and LVS, and test_every_strap_lands_on_a_contact draws
1 um halves and checks that the Metal1 under every Via1 reaches a contact.
