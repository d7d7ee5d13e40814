* Integrator 1
.subckt int1 VDD VSS PD RST IB VA VCM INP INN OUTP OUTN

* control inverters
XMPDBN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic only, 0.5 um for low leakage
XMPDBP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; logic only, 0.5 um for low leakage
XMRSBN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic only, 0.5 um for low leakage
XMRSBP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; logic only, 0.5 um for low leakage

* NMOS bias, N unit 10u/4u at 2.5 uA over 32 kohm
XMB IB IB SB VSS sg13_lv_nmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; two N units, 5 uA zero-TC from the reference
XRB SB VSS VSS rppd w=2u l=123u b=0 ; 16 kohm, 80 mV like every degenerated mirror device
XMT1 SP IB ST1 VSS sg13_lv_nmos w=80u l=4u ng=16 as=13.5p ad=13.5p ps=95.4u pd=95.4u ; pair tail, eight N units, 20 uA
XRT1 ST1 VSS VSS rppd w=2u l=31u b=0 ; 4 kohm, cuts the tail's noise and offset about four times
XMT2 SN IB ST2 VSS sg13_lv_nmos w=80u l=4u ng=16 as=13.5p ad=13.5p ps=95.4u pd=95.4u ; as MT1
XRT2 ST2 VSS VSS rppd w=2u l=31u b=0 ; as XRT1
XMS1 KP IB SS1 VSS sg13_lv_nmos w=40u l=4u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; output sink, four N units at half density for a low V_DSAT, about 6 uA
XRS1 SS1 VSS VSS rppd w=2u l=123u b=0 ; 16 kohm
XMS2 KN IB SS2 VSS sg13_lv_nmos w=40u l=4u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; as MS1
XRS2 SS2 VSS VSS rppd w=2u l=123u b=0 ; as XRS1
XMN0 PB IB SN0 VSS sg13_lv_nmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; feeds the PMOS bias diode, 5 uA
XRN0 SN0 FN0 VSS rppd w=2u l=123u b=0 ; 16 kohm
XMN1 GC NBU FN1 VSS sg13_lv_nmos w=80u l=4u ng=16 as=13.5p ad=13.5p ps=95.4u pd=95.4u ; clamp string sink, eight N units, 2.5 uA, not degenerated so that it fits under GC when cold
XMN2 VCM IB SN2 VSS sg13_lv_nmos w=2.5u l=4u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; NRL replica string, a quarter N unit, 0.625 uA
XRN2 SN2 FN2 VSS rppd w=2u l=985u b=0 ; 128 kohm
XMCT CT IB SCT VSS sg13_lv_nmos w=40u l=4u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; CMFB tail, four N units, 10 uA
XRCT SCT FCT VSS rppd w=2u l=54u b=0 ; 7 kohm, less than the mirror's 8 kohm so that the tail keeps its room under the sense pair at ss, -40 C

* PMOS bias, F unit 10u/4u at 1.25 uA over 64 kohm
XMP0 PB PB SP0 VDD sg13_lv_pmos w=40u l=4u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; bias diode, four F units at 5 uA
XRP0 VDD SP0 VSS rppd w=2u l=123u b=0 ; 16 kohm
XMP1 NCG PB SP1 VDD sg13_lv_pmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; NMOS cascode bias string, two F units, 2.5 uA
XRP1 VDD SP1 VSS rppd w=2u l=246u b=0 ; 32 kohm
XMP2 NBU PB SP2 VDD sg13_lv_pmos w=20u l=4u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; plain NMOS bias, two F units, 2.5 uA
XRP2 VDD SP2 VSS rppd w=2u l=246u b=0 ; 32 kohm
XMBU NBU NBU VSS VSS sg13_lv_nmos w=80u l=4u ng=16 as=13.5p ad=13.5p ps=95.4u pd=95.4u ; plain bias diode, eight N units at an eighth of the density for a low V_DSAT under GC

* input pair and degeneration
XM1 DN INP SP VSS sg13_lv_nmos w=40u l=2u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; wide and 2 um long for a low V_GS, so the tails keep their room with the gate at 0.65 V
XM2 DP INN SN VSS sg13_lv_nmos w=40u l=2u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; as M1
XRD1 SP TAP VSS rppd w=2u l=156u b=0 ; half of the degeneration, Gm1 = 20 uS with 2/gm
XRD2 TAP SN VSS rppd w=2u l=156u b=0 ; as XRD1

* fold sources
XMF1 DN PB SF1 VDD sg13_lv_pmos w=160u l=4u ng=32 as=25.5p ad=25.5p ps=180.2u pd=180.2u ; sixteen F units, 20 uA, about the pair current
XRF1 VDD SF1 VSS rppd w=2u l=31u b=0 ; 4 kohm, cuts the fold source's noise and offset
XMF2 DP PB SF2 VDD sg13_lv_pmos w=160u l=4u ng=32 as=25.5p ad=25.5p ps=180.2u pd=180.2u ; as MF1
XRF2 VDD SF2 VSS rppd w=2u l=31u b=0 ; as XRF1
XMG1 DN PC SG1 VDD sg13_lv_pmos w=40u l=2u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; CMFB share of the fold current, eight G units (5u/2u), about 7 uA with room for the PMOS to NMOS spread over process and temperature
XRG1 VDD SG1 VSS rppd w=2u l=62u b=0 ; 8 kohm
XMG2 DP PC SG2 VDD sg13_lv_pmos w=40u l=2u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; as MG1
XRG2 VDD SG2 VSS rppd w=2u l=62u b=0 ; as XRG1

* PMOS cascodes and their bias, C unit 5u/1u at 0.625 uA
XMC1 OUTN PCG DN VDD sg13_lv_pmos w=40u l=1u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; eight C units, 5 uA
XMC2 OUTP PCG DP VDD sg13_lv_pmos w=40u l=1u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; as MC1
XRFC VDD FC VSS rppd w=2u l=846u b=0 ; 110 kohm, sets the fold node about 0.28 V below VDD so that the PMOS cascode keeps its room at ff, 105 C
XMCR PCG PCG FC VDD sg13_lv_pmos w=20u l=1u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; cascode replica, four C units at 2.5 uA
XRGC PCG GC VSS rppd w=2u l=277u b=0 ; 36 kohm, fold-edge reference less the margins

* NMOS cascodes and their bias, K unit 5u/1u at 0.625 uA
XMK1 OUTP NCG KP VSS sg13_lv_nmos w=40u l=1u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; eight K units, 5 uA
XMK2 OUTN NCG KN VSS sg13_lv_nmos w=40u l=1u ng=8 as=7.5p ad=7.5p ps=53u pd=53u ; as MK1
XMKR NCG NCG KR VSS sg13_lv_nmos w=1.25u l=1u ng=1 as=0.375p ad=0.375p ps=3.1u pd=3.1u ; cascode replica, a quarter K unit at 2.5 uA; its excess V_GS over the cascode grows with temperature as the sink's V_DSAT does
XRKR KR VSS VSS rppd w=2u l=420u b=0 ; 54.6 kohm

* output common-mode reference, the lower of the NRL and fold edges
XRA VDD HA VSS rppd w=2u l=985u b=0 ; 128 kohm, head room and half-swing below VDD
XMAR VCM VCM HA HA sg13_lv_pmos w=48u l=16u ng=96 as=7.35p ad=7.35p ps=78.4u pd=78.4u ; NRL replica, 96 NRL units at about twice their current density, bulk on the source
XMCL VSS GC VCM VCM sg13_lv_pmos w=20u l=1u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; four C units, pulls VCM down to the fold edge where that edge is lower

* CMFB
XMSP VDD OUTP CT VSS sg13_lv_nmos w=60u l=2u ng=12 as=10.5p ad=10.5p ps=74.2u pd=74.2u ; sense, gate only on the output; wide for a low V_GS, which leaves the tail its room at ss, -40 C
XMSN VDD OUTN CT VSS sg13_lv_nmos w=60u l=2u ng=12 as=10.5p ad=10.5p ps=74.2u pd=74.2u ; as MSP
XMR PC VCM CT VSS sg13_lv_nmos w=75u l=2u ng=15 as=12.75p ad=12.75p ps=90.1u pd=90.1u ; reference side, fifteen 5u/2u units against the sense pair's twenty-four: the fold share needs about 30% of the CMFB tail, so the pair balances with the output common mode near VCM
XMPC PC PC SPC VDD sg13_lv_pmos w=20u l=2u ng=4 as=4.5p ad=4.5p ps=31.8u pd=31.8u ; CMFB diode, four G units; 2 um keeps the PC pole well above the loop's unity gain
XRPC VDD SPC VSS rppd w=2u l=123u b=0 ; 16 kohm

* negative-resistance load, NRL unit 0.5u/16u
XM9A H9A VA VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; head, stack of sixteen R units in weak inversion, so that the 16 codes bracket r0 with G_p near 30 nS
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
XM9L H9L VA H9K VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9M H9M VA H9L VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9N H9N VA H9M VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9O H9O VA H9N VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM9P H VA H9O VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A
XM5 OUTP OUTP H VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; diode, one NRL unit; bulk on VDD so that the body effect lifts V_SG, and with it the cross pair's V_SD at the x1 peak, most where the head drops most (ff, 105 C)
XM6 OUTN OUTN H VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; as M5
XM7 OUTP OUTN H VDD sg13_lv_pmos w=1.5u l=16u ng=3 as=0.3p ad=0.3p ps=3.2u pd=3.2u ; cross-coupled, three NRL units, bulk on VDD as M5
XM8 OUTN OUTP H VDD sg13_lv_pmos w=1.5u l=16u ng=3 as=0.3p ad=0.3p ps=3.2u pd=3.2u ; as M7

* integration capacitor
XC1A OUTP OUTN cap_cmim w=47.6u l=47.6u ; 3.4 pF half, C1 of 10.4 pF with the common-mode pair
XC1B OUTN OUTP cap_cmim w=47.6u l=47.6u ; anti-parallel half
XCCP OUTP VSS cap_cmim w=69.3u l=69.3u ; 7.2 pF common-mode load, holds the CMFB unity gain near 2 MHz, below the PC and fold-node poles
XCCN OUTN VSS cap_cmim w=69.3u l=69.3u ; as XCCP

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
XMFN0 FN0 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; footer, XMN0's drain sits at VDD in power-down
XMFN1 FN1 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; footer of the cascode bias string
XMFN2 FN2 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; footer of the replica string
XMFCT FCT PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; footer of the CMFB tail

.include wires/int1.spice
.ends int1
