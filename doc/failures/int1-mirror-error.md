# int1 CMFB railed by mirror error

The first int1 netlist put the whole 20 uA of each load under a long-channel PMOS mirror and left only a small CMFB-steered device beside it. At tt and 27 C the outputs sat at 0.98 V against V_CM of 0.85 V, the loads were in triode, and the forced-output leak was 6.4 uS.

The cause was the NMOS mirror. Near threshold the lv NMOS has an Early voltage of only 2 to 4 V, even at L = 8 um, so the 2.5 uA leg that feeds the PMOS bias diode ran 20% high at its 0.62 V drain. The fixed loads then carried more than the pair sank, beyond what the CMFB device could take back.

The mirror units were moved to 2.5u/4u, and the CMFB-steered share was raised to 5 uA of the 20 uA (four C units a side at 2.5u/4u, fixed loads of twelve P units). The dev deck op2.sp at tt then showed the CMFB device at 2.9 uA, inside its 0 to 10 uA range, and the output common mode 25 mV above V_CM.
