* drytrim bias reference

.subckt ref VDD VSS PD VCM IB1 IB2 IDAC ILAD BGOOD SGOOD

* power-down inverter
XMI1 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic
XMI2 PDB PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic, 0.5 um for low leakage

* power-down footers
* A long lv NMOS leaks at V_GS = 0, so each branch whose drain is held high in power-down is opened by a
* minimum-length footer of its own. A footer shared with a diode would leak back through the diode, whose
* drain power-down holds low. A mirror input gets a matched footer at the same current density as its
* copies (1 um for each 2.5 uA in the core, 1 um for each 4 uA under RT), and no footer drops more than 4 mV.
XMF1 f1 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ M1A, matches XMF2
XMF2 f2 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ M2 and the start-up pull-down, whose drains pg holds high
XMF13 f13 PDB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ ILAD sink, the ladder pulls its drain up
XMF9 f9 PDB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ PTAT share, z is held high
XMFX fx PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ R2 and M6, wide so that R2 sees under 1 mV
XMFD fzd PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ MZD, matches XMFZ
XMFZ fz PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ threshold sinks under RT
XMFC fc PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ floor comparator tail
XMFR fr PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ room comparator tail and hysteresis

* beta multiplier, K = 8
XM1A ng ng f1 VSS sg13_lv_nmos w=20u l=1u ng=5 as=6p ad=6p ps=43u pd=43u $ 5 units of 4u/1u, weak inversion at 2.5 uA
XM1B nc nc ng VSS sg13_lv_nmos w=10u l=2u ng=5 as=3p ad=3p ps=23u pd=23u $ stacked diode, unit 2u/2u sets every cascode gate
XM2A m2 ng ns VSS sg13_lv_nmos w=160u l=1u ng=40 as=48p ad=48p ps=344u pd=344u $ K = 8 times M1A
XM2B pg nc m2 VSS sg13_lv_nmos w=80u l=2u ng=40 as=24p ad=24p ps=184u pd=184u $ also 8 times, so M2A's V_DS equals M1A's
XRS ns f2 VSS rppd w=2u l=193u b=0 $ 25 kohm, n U_T ln 8 at 2.5 uA
XM3A p3 pg VDD VDD sg13_lv_pmos w=5u l=2u ng=5 as=1.5p ad=1.5p ps=13u pd=13u $ PMOS unit 1u/2u under 2u/1u, 0.5 uA
XM3B pg pg p3 VDD sg13_lv_pmos w=10u l=1u ng=5 as=3p ad=3p ps=23u pd=23u $ self-cascode top
XM4A p4 pg VDD VDD sg13_lv_pmos w=5u l=2u ng=5 as=1.5p ad=1.5p ps=13u pd=13u $ 5 units
XM4B nc pg p4 VDD sg13_lv_pmos w=10u l=1u ng=5 as=3p ad=3p ps=23u pd=23u $ self-cascode top

* start-up injector
XMPU st PD VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak pull-up, about 0.1 uA
XMSS st ng VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ 1 uA once running, beats the pull-up
XMST pg st f2 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pulls the PMOS gates down
XMSP st PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ switch

* integrator and ladder outputs
XM11A p11 z VDD VDD sg13_lv_pmos w=10u l=2u ng=10 as=3p ad=3p ps=26u pd=26u $ 10 units of the zero-TC current, 5 uA, so that int1's G_p follows neither supply nor temperature
XM11B IB1 z p11 VDD sg13_lv_pmos w=20u l=1u ng=10 as=6p ad=6p ps=46u pd=46u $ self-cascode top
XM12A p12 z VDD VDD sg13_lv_pmos w=5u l=2u ng=5 as=1.5p ad=1.5p ps=13u pd=13u $ 5 units of the zero-TC current, 2.5 uA
XM12B IB2 z p12 VDD sg13_lv_pmos w=10u l=1u ng=5 as=3p ad=3p ps=23u pd=23u $ self-cascode top
XM13A m13 ng f13 VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u $ 4 of M1A's 5 units, 2 uA
XM13B ILAD nc m13 VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u $ cascode unit 2u/2u

* zero-TC current, V_GS/R plus PTAT
XM8A p8 pg VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 0.5 uA into M5
XM8B y pg p8 VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ self-cascode top
XM5 y x VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ its V_GS lies across R2
XM6 z y x VSS sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=21.2u pd=21.2u $ follower, carries V_GS/R2
XR2 x fx VSS rppd w=2u l=723u b=0 $ 94 kohm
XCY y VSS cap_cmim w=26u l=26u $ 1 pF, M5 and M6 loop compensation
XM9A m9 ng f9 VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u $ PTAT share, 4 units, sets the zero TC
XM9B z nc m9 VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u $ cascode unit 2u/2u
XM7A p7 z VDD VDD sg13_lv_pmos w=8u l=2u ng=8 as=2.4p ad=2.4p ps=20.8u pd=20.8u $ 8 units, 4 uA
XM7B z z p7 VDD sg13_lv_pmos w=16u l=1u ng=8 as=4.8p ad=4.8p ps=36.8u pd=36.8u $ self-cascode top
XM10A p10 z VDD VDD sg13_lv_pmos w=8u l=2u ng=8 as=2.4p ad=2.4p ps=20.8u pd=20.8u $ IDAC, 1:1
XM10B IDAC z p10 VDD sg13_lv_pmos w=16u l=1u ng=8 as=4.8p ad=4.8p ps=36.8u pd=36.8u $ self-cascode top

* bias_good, half-scale replica of M2A and RS
XMBPA pb pg VDD VDD sg13_lv_pmos w=4u l=2u ng=4 as=1.2p ad=1.2p ps=10.4u pd=10.4u $ 4 units, 1.6 times the replica current
XMBPB cg pg pb VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u $ self-cascode top
XMCA mc ng nb VSS sg13_lv_nmos w=80u l=1u ng=20 as=24p ad=24p ps=172u pd=172u $ half of M2A
XMCB cg nc mc VSS sg13_lv_nmos w=40u l=2u ng=20 as=12p ad=12p ps=92u pd=92u $ half of M2B
XRC nb VSS VSS rppd w=2u l=386u b=0 $ twice RS
XMBI1 cgb cg VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic
XMBI2 cgb cg VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic, 0.5 um for low leakage
XMBI3 BGOOD cgb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic
XMBI4 BGOOD cgb VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic, 0.5 um for low leakage

* supply_good, room for int2's tails
* A diode of int2's pair unit sits on a drop that stands for the tail's V_DSAT, 25 mV and half the x1 swing.
* The drop is PTAT plus zero-TC, so it follows the kit's V_DSAT over temperature.
XMQA pq pg VDD VDD sg13_lv_pmos w=4u l=2u ng=4 as=1.2p ad=1.2p ps=10.4u pd=10.4u $ 4 PTAT units, 2 uA
XMQB vq pg pq VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u $ self-cascode top
XMRP vq vq sx VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ int2 pair unit, 1u long, 0.25 uA a square
XMQZA pqz z VDD VDD sg13_lv_pmos w=2u l=2u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u $ 2 zero-TC units, 1 uA
XMQZB sx z pqz VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u $ self-cascode top
XRX sx VSS VSS rppd w=2u l=596u b=0 $ 77.5 kohm, 0.23 V at 27 C from 3 uA

* supply_good, room for the cascoded sinks
* Two V_DSAT plus 25 mV each and half the x1 swing, as a PTAT plus zero-TC drop: 0.37 V at -40 C, 0.52 V at 105 C.
XMKA pk pg VDD VDD sg13_lv_pmos w=2u l=2u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u $ 2 PTAT units, 1 uA
XMKB vk pg pk VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u $ self-cascode top
XMKZA pkz z VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 1 zero-TC unit, 0.5 uA
XMKZB vk z pkz VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ self-cascode top
XRK vk VSS VSS rppd w=2u l=2223u b=0 $ 289 kohm, 0.43 V at 27 C from 1.5 uA

* supply_good comparator, VCM against the higher need
* cr rises when VCM wins. Every pull-up of cr is a PMOS mirror that carries no current until the
* reference runs, while NMOS devices leak down, so a starved comparator reads not good.
XMRA dra VCM tr VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ two units, so a lone need trips n U_T ln 2 low and two equal needs trip at their level
XMRS dr PDB dra VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ opens MRA in power-down, where VCM may still be up and XMD10 holds dr high
XMRB cr vq tr VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ one unit of MRA, long for offset
XMRC cr vk tr VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ as MRB, so this side follows the higher need
XMRT tr ng fr VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u $ 2 uA tail
XMRL dr dr VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ mirror load
XMRM cr dr VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ mirror load
* Hold cr down with a PTAT unit while the room reads not good, for about 10 mV of hysteresis. Before
* the reference runs, the long NMOS pair leaks far more than the PMOS mirror, so cr stays low.
XMRH hr ng fr VSS sg13_lv_nmos w=2.4u l=1u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u $ 0.3 uA, 0.15 of the tail
XMRW cr crb hr VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ on while the room reads not good
XMRI1 crb cr VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic
XMRI2 crb cr VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic, 0.5 um for low leakage

* supply floor, VDD less a zero-TC current times RT against a zero-TC current into rppd
XM14A p14 z VDD VDD sg13_lv_pmos w=4u l=2u ng=4 as=1.2p ad=1.2p ps=10.4u pd=10.4u $ 2 uA copy of the zero-TC current
XM14B zd z p14 VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u $ self-cascode top
XMZD zd zd fzd VSS sg13_lv_nmos w=8u l=4u ng=8 as=2.4p ad=2.4p ps=20.8u pd=20.8u $ 8 fingers of 0.25 uA
XMZT mz zd fz VSS sg13_lv_nmos w=15u l=4u ng=15 as=4.5p ad=4.5p ps=39u pd=39u $ 15 fingers, 3.75 uA
XMZC vt nc mz VSS sg13_lv_nmos w=16u l=4u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u $ cascode against the supply
XMZH mh zd fz VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 1 finger, the hysteresis step
XMHS vt sgb mh VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ on until supply_good
XRT VDD vt VSS rppd w=2u l=630u b=0 $ 83 kohm, VDD less 0.31 V, 0.33 V until supply_good
XM15A p15 z VDD VDD sg13_lv_pmos w=4u l=2u ng=4 as=1.2p ad=1.2p ps=10.4u pd=10.4u $ 2 uA copy of the zero-TC current
XM15B vfl z p15 VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u $ self-cascode top
XRFL vfl VSS VSS rppd w=2u l=2300u b=0 $ 0.6 V at 2 uA, so VDD must pass about 0.95 V

* supply floor comparator
XMAF da vfl tc VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ long for offset
XMB co vt tc VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ long for offset
XMT tc ng fc VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ 1 uA tail
XMLA da da VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ mirror load
XMLB co da VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ mirror load
* Buffer the comparator output before the gate and the hysteresis switch. A bare mirror output crossed the
* gate threshold so slowly during a supply ramp that supply_good sat mid-rail on the sequencer's reset.
XMCB1 cob co VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic
XMCB2 cob co VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic, 0.5 um for low leakage
XMCB3 cobb cob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic
XMCB4 cobb cob VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic, 0.5 um for low leakage

* supply_good, NOR3 of the floor, the room and PD
XMG1 sn PD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ NOR3, PMOS at 0.5 um for low leakage
XMG2 sm cobb sn VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ NOR3
XMG7 SGOOD crb sm VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ NOR3
XMG3 SGOOD cobb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ NOR3
XMG4 SGOOD PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ NOR3
XMG8 SGOOD crb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ NOR3
XMG5 sgb SGOOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic
XMG6 sgb SGOOD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic, 0.5 um for low leakage

* power-down switches
XMD1 pg PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ every PTAT PMOS off
XMD2 ng PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ every PTAT NMOS off
XMD3 nc PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ cascodes off
XMD4 y PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ follower off
XMD5 z PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ zero-TC PMOS off
XMD6 zd PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ threshold sinks off
XMD7 cg PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ bias_good low
XMD8 da PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ comparator load off
XMD9 co PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ comparator output held
XMD10 dr PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ room comparator load off
XMD11 cr PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ room reads not good as PD falls

.include wires/ref.spice
.ends ref
