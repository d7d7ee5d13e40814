# int1 layout tie-ring corners broke the Metal1 space rule

The substrate-tie ring of the generated int1 layout was first four ptap1 PCells, with a Metal1 square added at each corner to join them. The ptap1 PCell insets its Metal1 from its Activ, so each corner square left small notches against the segments' Metal1, and the kit's DRC deck reported four M1.b errors (Metal1 space or notch under 0.18 um), one at each corner.

The ring's Metal1 is now drawn as four full bars over the ptap1 segments, each covering the segment's Activ less the PCell's 0.08 um inset and running through the corners, so the ring is one Metal1 frame with no notch.

Once the rows were interleaved the cell grew by 6 um, and the deck reported 28 Cnt.b errors (contact space under 0.18 um) at a ring corner. The ptap1 PCell centres its contact array along its length, so at some lengths the last contacts of a side segment came within 0.18 um of the first contacts of the top segment that it abutted. The side segments now stop 0.4 um short of the top and bottom segments, and the Metal1 frame still joins them.
