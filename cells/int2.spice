* Integrator 2
.subckt int2 VDD VSS PD RST IB VA VCM INP INN OUTP OUTN

* control inverters
XMPDBN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic only, 0.5 um for low leakage
XMPDBP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; logic only, 0.5 um for low leakage
XMRSBN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic only, 0.5 um for low leakage
XMRSBP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; logic only, 0.5 um for low leakage

* bias diode and NMOS mirrors
XMB IB IB VSS VSS sg13_lv_nmos w=2.5u l=4u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; one N unit, 2.5 uA from the reference
XMT1 SP IB VSS VSS sg13_lv_nmos w=12.5u l=4u ng=5 as=2.25p ad=2.25p ps=16.8u pd=16.8u ; 12.5 uA, five N units
XMT2 SN IB VSS VSS sg13_lv_nmos w=12.5u l=4u ng=5 as=2.25p ad=2.25p ps=16.8u pd=16.8u ; as MT1
XMN0 PB IB VSS VSS sg13_lv_nmos w=10u l=4u ng=4 as=1.875p ad=1.875p ps=14u pd=14u ; 10 uA, four N units, so that PB and its 24 P-unit gates settle within about 1 us of PD falling
XMCT CT IB VSS VSS sg13_lv_nmos w=2.5u l=4u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; 2.5 uA CMFB tail

* input pair and cascodes
XM1 DN INP SP VSS sg13_lv_nmos w=5u l=1u ng=2 as=1.125p ad=1.125p ps=8.4u pd=8.4u ; two pair units at 5 uA each, low V_GS for the tails at the slow corner
XM2 DP INN SN VSS sg13_lv_nmos w=5u l=1u ng=2 as=1.125p ad=1.125p ps=8.4u pd=8.4u ; as M1
XMK1 OUTN CG DN VSS sg13_lv_nmos w=40u l=2u ng=8 as=6.75p ad=6.75p ps=47.7u pd=47.7u ; cascode, eight 5u/2u units, low V_DSAT for the fast corner
XMK2 OUTP CG DP VSS sg13_lv_nmos w=40u l=2u ng=8 as=6.75p ad=6.75p ps=47.7u pd=47.7u ; as MK1
XRD1 SP TAP VSS rppd w=2u l=320u b=0 ; twice int1's half, Gm2 = 10 uS
XRD2 TAP SN VSS rppd w=2u l=320u b=0 ; as XRD1

* cascode bias
XMPY CG PB VDD VDD sg13_lv_pmos w=30u l=14u ng=8 as=5.062p ad=5.062p ps=36.45u pd=36.45u ; 5 uA, four P units
XMKD CG CG KY VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; cascode replica, one 5u/2u unit at 5 uA
XRY KY TAP VSS rppd w=2u l=60u b=0 ; 39 mV at 5 uA, the pair drain sits this far above the tap

* PMOS loads
XMP0 PB PB VDD VDD sg13_lv_pmos w=60u l=14u ng=16 as=9.562p ad=9.562p ps=68.85u pd=68.85u ; bias diode, eight P units (7.5u/14u) at 1.25 uA each
XML1 OUTP PB VDD VDD sg13_lv_pmos w=45u l=14u ng=12 as=7.312p ad=7.312p ps=52.65u pd=52.65u ; 7.5 uA, six P units
XML2 OUTN PB VDD VDD sg13_lv_pmos w=45u l=14u ng=12 as=7.312p ad=7.312p ps=52.65u pd=52.65u ; as ML1

* CMFB
XMS1 VDD OUTP CT VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; sense, half of int1's
XMS2 VDD OUTN CT VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; as MS1
XMR PC VCM CT VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.5p ad=1.5p ps=11.5u pd=11.5u ; reference side, four times the sense pair, so the outputs sit about n U_T ln 4 above V_CM to give the cascode room at the fast corner
XMC0 PC PC VDD VDD sg13_lv_pmos w=2.5u l=4u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; CMFB diode, one C unit (2.5u/4u)
XMC1 OUTP PC VDD VDD sg13_lv_pmos w=5u l=4u ng=2 as=1.125p ad=1.125p ps=8.4u pd=8.4u ; 2.5 uA set by the CMFB, two C units
XMC2 OUTN PC VDD VDD sg13_lv_pmos w=5u l=4u ng=2 as=1.125p ad=1.125p ps=8.4u pd=8.4u ; as MC1

* negative-resistance load
XM9A1 H9A1 VA VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; head, one stack of four R units, half of int1's
XM9A2 H9A2 VA H9A1 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A1
XM9A3 H9A3 VA H9A2 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A1
XM9A4 H VA H9A3 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A1
XM5 OUTP OUTP H H sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; diode pair, one NRL unit of 1u/2u, weak inversion with V_SG above 4 U_T at ff and 105 C
XM6 OUTN OUTN H H sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; as M5
XM7 OUTP OUTN H H sg13_lv_pmos w=3u l=2u ng=3 as=0.9p ad=0.9p ps=7.8u pd=7.8u ; cross-coupled pair, three NRL units
XM8 OUTN OUTP H H sg13_lv_pmos w=3u l=2u ng=3 as=0.9p ad=0.9p ps=7.8u pd=7.8u ; as M7

* integration capacitor
XC1A OUTP OUTN cap_cmim w=16.4u l=16.4u ; 0.405 pF half, C2 of 1.56 pF with the common-mode pair
XC1B OUTN OUTP cap_cmim w=16.4u l=16.4u ; anti-parallel half
XCCP OUTP VSS cap_cmim w=31.6u l=31.6u ; 1.5 pF common-mode load for the CMFB loop
XCCN OUTN VSS cap_cmim w=31.6u l=31.6u ; as XCCP

* reset switch
XMRN OUTP RST OUTN VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; long channel keeps the off leak far below G_p
XMRP OUTP RSTB OUTN VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; PMOS half of the reset switch, twice the NMOS width for a flat on-resistance

* power-down switches
XMPD1 IB PD VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds the bias diode off in power-down, switch only
XMPD2 PB PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds the load bias off in power-down, switch only
XMPD3 PC PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; holds the CMFB bias off in power-down, switch only
XMPD4 OUTP PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; output to VSS in power-down, long for a low off leak
XMPD5 OUTN PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; as XMPD4
XMPD6 CG PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; cascode gate to VSS in power-down, long for a low off leak

.include wires/int2.spice
.ends int2
