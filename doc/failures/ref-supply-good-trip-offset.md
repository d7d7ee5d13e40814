# supply_good held low at ss, 105 C and 1.08 V

The room comparator first had one unit on the VCM side against one unit on each need (int2's tails and the
cascoded sinks). At ss and 105 C the two needs are within 20 mV of each other (0.529 and 0.509 V), so the
need side acted as nearly two units and tripped n U_T ln 2 above the higher need, and the hysteresis pull-down
added about 13 mV. The ref bench at slow with temp=105 printed sgood_rise_vcm_v = 0.576 against a VCM
stand-in of 0.56 V at 1.08 V, and supply_good never rose.

The VCM side now has two units. A lone need trips about n U_T ln 2 below its level and two equal needs trip at
their level, so the replica never asks for more than the higher need plus the hysteresis step. The same run
then gave a rising level of 0.536 V and supply_good high at 1.08 V.
