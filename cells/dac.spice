* drytrim feedback DAC

.subckt dac VDD VSS PD IDAC D DB OUT1P OUT1N OUT2P OUT2N

* power-down inverter
XMI1 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ logic
XMI2 PDB PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ logic, 0.5 um for low leakage

* power-down footers
* XMD4 holds the PMOS copy's drain at VDD in power-down, and a long lv NMOS leaks at V_GS = 0, so a
* minimum-length footer opens that branch. Every other bottom device gets a footer of the same current
* density, so that the copies still match.
XMF0 f0 PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ matches XMF3, 1 um a uA
XMF3 f3 PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ opens the PMOS copy, under 1 mV at 4 uA
XMF1 f1 PDB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=10.4u pd=10.4u $ 8 uA sink, as XMF3
XMF2 f2 PDB VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u $ 0.89 uA sink, as XMF3

* NMOS input, resistor-biased cascode
XRBN IDAC nbg VSS rppd w=2u l=385u b=0 $ 50 kohm, 0.2 V of V_DS for every NMOS bottom device
XMNC0 nbg IDAC xn0 VSS sg13_lv_nmos w=36u l=2u ng=9 as=10.8p ad=10.8p ps=77.4u pd=77.4u $ 9 fingers of 4u/2u
XMNB0 xn0 nbg f0 VSS sg13_lv_nmos w=36u l=4u ng=9 as=10.8p ad=10.8p ps=77.4u pd=77.4u $ 9 fingers of 4u/4u, 4 uA, 0.2 V of V_DS

* PMOS input, fed by a 1:1 NMOS copy
XMNB3 xn3 nbg f3 VSS sg13_lv_nmos w=36u l=4u ng=9 as=10.8p ad=10.8p ps=77.4u pd=77.4u $ 9 fingers, 4 uA
XMNC3 pcg IDAC xn3 VSS sg13_lv_nmos w=36u l=2u ng=9 as=10.8p ad=10.8p ps=77.4u pd=77.4u $ cascode
XRBP pbg pcg VSS rppd w=2u l=385u b=0 $ 0.2 V of V_SD for every PMOS bottom device
XMPC0 pbg pcg yp0 VDD sg13_lv_pmos w=72u l=2u ng=9 as=21.6p ad=21.6p ps=149.4u pd=149.4u $ 9 fingers of 8u/2u
XMPB0 yp0 pbg VDD VDD sg13_lv_pmos w=72u l=4u ng=9 as=21.6p ad=21.6p ps=149.4u pd=149.4u $ 9 fingers of 8u/4u, 4 uA

* first integrator, I_dac1 = 4 uA
* The sink's cascode is gain-boosted because a plain lv NMOS cascode leaves tens of nS.
XMPB1P yp1p pbg VDD VDD sg13_lv_pmos w=72u l=4u ng=9 as=21.6p ad=21.6p ps=149.4u pd=149.4u $ 9 fingers, 4 uA
XMPC1P OUT1P pcg yp1p VDD sg13_lv_pmos w=72u l=2u ng=9 as=21.6p ad=21.6p ps=149.4u pd=149.4u $ cascode
XMPB1N yp1n pbg VDD VDD sg13_lv_pmos w=72u l=4u ng=9 as=21.6p ad=21.6p ps=149.4u pd=149.4u $ 9 fingers, 4 uA
XMPC1N OUT1N pcg yp1n VDD sg13_lv_pmos w=72u l=2u ng=9 as=21.6p ad=21.6p ps=149.4u pd=149.4u $ cascode
XMNB1 xn1 nbg f1 VSS sg13_lv_nmos w=72u l=4u ng=18 as=21.6p ad=21.6p ps=154.8u pd=154.8u $ 18 fingers, 8 uA
XMNC1 sw1 ng1 xn1 VSS sg13_lv_nmos w=72u l=2u ng=18 as=21.6p ad=21.6p ps=154.8u pd=154.8u $ cascode
XMA1 ng1 xn1 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ gain boost, holds xn1 near 0.22 V
XMA1PB ya1 pbg VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 1 finger, 0.44 uA load
XMA1PC ng1 pcg ya1 VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ cascode
XMS1P OUT1P D sw1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ triode when on, about 10 mV drop
XMS1N OUT1N DB sw1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ triode when on

* second integrator, I_dac2 = I_dac1 / 9
XMPB2P yp2p pbg VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 1 finger, 0.44 uA
XMPC2P OUT2P pcg yp2p VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ cascode
XMPB2N yp2n pbg VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 1 finger, 0.44 uA
XMPC2N OUT2N pcg yp2n VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ cascode
XMNB2 xn2 nbg f2 VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ 2 fingers, 0.89 uA
XMNC2 sw2 ng2 xn2 VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ cascode
XMA2 ng2 xn2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ gain boost
XMA2PB ya2 pbg VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 1 finger, 0.44 uA load
XMA2PC ng2 pcg ya2 VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ cascode
XMS2P OUT2P D sw2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, little charge into int2
XMS2N OUT2N DB sw2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small

* power-down switches
XMD1 IDAC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ NMOS cascode gates off
XMD2 nbg PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ NMOS bottom gates off
XMD3 pbg PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ PMOS bottom gates off
XMD5 ng1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ boosted cascode gates off
XMD6 ng2 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ boosted cascode gates off
XMD4 pcg PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ PMOS cascode gates off

.include wires/dac.spice
.ends dac
