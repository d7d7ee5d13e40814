* Integrator 2
.subckt int2 VDD VSS PD RST IB VA VCM INP INN OUTP OUTN

* control inverters
XMPDBN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic only, 0.5 um for low leakage
XMPDBP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; logic only, 0.5 um for low leakage
XMRSBN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic only, 0.5 um for low leakage
XMRSBP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; logic only, 0.5 um for low leakage

* NMOS bias, N unit 5u/4u at 0.625 uA
* The NMOS mirrors are not degenerated, because the tails must fit under a gate at int1's output level.
XMB IB IB VSS VSS sg13_lv_nmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; four N units, 2.5 uA zero-TC from the reference
XMT1 SP IB VSS VSS sg13_lv_nmos w=40u l=4u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; pair tail, eight N units, 5 uA
XMT2 SN IB VSS VSS sg13_lv_nmos w=40u l=4u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; as MT1
XMS1 KP IB VSS VSS sg13_lv_nmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; output sink, four N units, 2.5 uA
XMS2 KN IB VSS VSS sg13_lv_nmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; as MS1
XMN0 PB IB FN0 VSS sg13_lv_nmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; feeds the PMOS bias diode, 2.5 uA
XMN1 PCG IB FN1 VSS sg13_lv_nmos w=10u l=4u ng=2 as=3p ad=3p ps=21.2u pd=21.2u ; PMOS cascode replica string, two N units, 1.25 uA
XMCT CT IB FCT VSS sg13_lv_nmos w=40u l=4u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; CMFB tail, eight N units, 5 uA

* PMOS bias, F unit 10u/4u at 1.25 uA
XMP0 PB PB VDD VDD sg13_lv_pmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; bias diode, two F units at 2.5 uA
XMP1 NCG PB VDD VDD sg13_lv_pmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; NMOS cascode bias string, two F units, 2.5 uA

* input pair and degeneration
XM1 DN INP SP VSS sg13_lv_nmos w=80u l=2u ng=16 as=13.5p ad=13.5p ps=95.4u pd=95.4u ; wide and 2 um long for a low V_GS, so the tails keep their room under int1's output level
XM2 DP INN SN VSS sg13_lv_nmos w=80u l=2u ng=16 as=13.5p ad=13.5p ps=95.4u pd=95.4u ; as M1
XRD1 SP TAP VSS rppd w=2u l=324u b=0 ; half of the degeneration, Gm2 = 10 uS with 2/gm
XRD2 TAP SN VSS rppd w=2u l=324u b=0 ; as XRD1

* fold sources
XMF1 DN PB VDD VDD sg13_lv_pmos w=40u l=4u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; four F units, 5 uA, the pair current
XMF2 DP PB VDD VDD sg13_lv_pmos w=40u l=4u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; as MF1
XMG1 DN PC VDD VDD sg13_lv_pmos w=15u l=2u ng=3 as=3.75p ad=3.75p ps=26.5u pd=26.5u ; CMFB share of the fold current, three G units (5u/2u), 2.5 uA for the output branch
XMG2 DP PC VDD VDD sg13_lv_pmos w=15u l=2u ng=3 as=3.75p ad=3.75p ps=26.5u pd=26.5u ; as MG1

* PMOS cascodes and their bias, C unit 5u/1u at 0.625 uA
XMC1 OUTN PCG DN VDD sg13_lv_pmos w=20u l=1u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; four C units, 2.5 uA
XMC2 OUTP PCG DP VDD sg13_lv_pmos w=20u l=1u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; as MC1
XRFC VDD FC VSS rppd w=2u l=1414u b=0 ; 184 kohm, sets the fold nodes 0.23 V below VDD
XMCR PCG PCG FC VDD sg13_lv_pmos w=10u l=1u ng=2 as=3p ad=3p ps=21.2u pd=21.2u ; cascode replica, two C units at 1.25 uA

* NMOS cascodes and their bias, K unit 5u/1u at 0.625 uA
XMK1 OUTP NCG KP VSS sg13_lv_nmos w=20u l=1u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; four K units, 2.5 uA
XMK2 OUTN NCG KN VSS sg13_lv_nmos w=20u l=1u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; as MK1
XMKR NCG NCG KR VSS sg13_lv_nmos w=1.25u l=1u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u ; cascode replica, a quarter K unit at 2.5 uA; its excess V_GS grows with temperature as the sink's V_DSAT does
XRKR KR VSS VSS rppd w=2u l=62u b=0 ; 8 kohm, 20 mV; the replica's excess V_GS alone nearly fills the sink's V_DSAT

* CMFB
XMSP VDD OUTP CT VSS sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=21.2u pd=21.2u ; sense, gate only on the output
XMSN VDD OUTN CT VSS sg13_lv_nmos w=10u l=2u ng=2 as=3p ad=3p ps=21.2u pd=21.2u ; as MSP
XMR PC VCM CT VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; reference side, half a sense device at the sense current, so the outputs sit n U_T ln 2 below VCM (18 mV at -40 C) to give the NRL head room when cold
XMPC PC PC VDD VDD sg13_lv_pmos w=10u l=2u ng=2 as=3p ad=3p ps=21.2u pd=21.2u ; CMFB diode, two G units at 1.67 uA

* negative-resistance load, NRL unit 0.3u/40u
XM9A H9A VA VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; head, stack of twelve R units in weak inversion, sets r2 near 0.3 at int1's code
XM9B H9B VA H9A VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9C H9C VA H9B VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9D H9D VA H9C VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9E H9E VA H9D VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9F H9F VA H9E VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9G H9G VA H9F VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9H H9H VA H9G VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9I H9I VA H9H VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9J H9J VA H9I VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9K H9K VA H9J VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9L H VA H9K VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM5 OUTP OUTP H H sg13_lv_pmos w=0.6u l=40u ng=2 as=0.18p ad=0.18p ps=2.4u pd=2.4u ; diode, two NRL units against the cross pair's three, so that a weak NRL still runs each unit at int1's current
XM6 OUTN OUTN H H sg13_lv_pmos w=0.6u l=40u ng=2 as=0.18p ad=0.18p ps=2.4u pd=2.4u ; as M5
XM7 OUTP OUTN H H sg13_lv_pmos w=0.9u l=40u ng=3 as=0.27p ad=0.27p ps=3.6u pd=3.6u ; cross-coupled, three NRL units; a fifth of int1's W/L keeps V_SD above V_DSAT at the x2 peak at ff, 105 C
XM8 OUTN OUTP H H sg13_lv_pmos w=0.9u l=40u ng=3 as=0.27p ad=0.27p ps=3.6u pd=3.6u ; as M7

* integration capacitor
XC1A OUTP OUTN cap_cmim w=13.8u l=13.8u ; 0.29 pF half; with the common-mode pair, the devices on the outputs (0.22 pF) and the comparator, C2 is 1.56 pF
XC1B OUTN OUTP cap_cmim w=13.8u l=13.8u ; anti-parallel half
XCCP OUTP VSS cap_cmim w=31.6u l=31.6u ; 1.5 pF common-mode load for the CMFB loop
XCCN OUTN VSS cap_cmim w=31.6u l=31.6u ; as XCCP

* reset switch
XMRN OUTP RST OUTN VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; long channel keeps the off leak far below G_p
XMRP OUTP RSTB OUTN VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; PMOS half of the reset switch, twice the NMOS width for a flat on-resistance

* power-down switches and footers
XMPD1 IB PD VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds the bias diode off, switch only
XMPD2 PB PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; fold sources off, switch only
XMPD3 PC PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; CMFB share off, switch only
XMPD4 OUTP PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; output to VSS, long for a low off leak
XMPD5 OUTN PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; as XMPD4
XMPD6 NCG PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; NMOS cascodes off
XMPD7 PCG PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; PMOS cascodes off
XMFN0 FN0 PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; footer, XMN0's drain sits at VDD in power-down; wide, so the unfooted copies still match within a few percent
XMFN1 FN1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; footer of the cascode replica string
XMFCT FCT PDB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.2p ad=1.2p ps=10.4u pd=10.4u ; footer of the CMFB tail

.include wires/int2.spice
.ends int2
