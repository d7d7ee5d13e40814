# int1 layout tie-ring corners broke the Metal1 space rule

The substrate-tie ring of the generated int1 layout was first four ptap1 PCells, with a Metal1 square added at each corner to join them. The ptap1 PCell insets its Metal1 from its Activ, so each corner square left small notches against the segments' Metal1, and the kit's DRC deck reported four M1.b errors (Metal1 space or notch under 0.18 um), one at each corner.

The ring's Metal1 is now drawn as four full bars over the ptap1 segments, each covering the segment's Activ less the PCell's 0.08 um inset and running through the corners, so the ring is one Metal1 frame with no notch.
