* Integrator 1
.subckt int1 VDD VSS PD RST IB VA VCM INP INN OUTP OUTN

* control inverters
XMPDBN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic only, 0.5 um for low leakage
XMPDBP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; logic only, 0.5 um for low leakage
XMRSBN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic only, 0.5 um for low leakage
XMRSBP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; logic only, 0.5 um for low leakage

* bias diode and NMOS mirrors
XMB IB IB VSS VSS sg13_lv_nmos w=5u l=4u ng=2 as=1.125p ad=1.125p ps=8.4u pd=8.4u ; two N units (2.5u/4u at 2.5 uA), 5 uA from the reference
XMT1 SP IB VSS VSS sg13_lv_nmos w=25u l=4u ng=10 as=4.125p ad=4.125p ps=30.8u pd=30.8u ; 25 uA, ten N units
XMT2 SN IB VSS VSS sg13_lv_nmos w=25u l=4u ng=10 as=4.125p ad=4.125p ps=30.8u pd=30.8u ; as MT1
XMN0 PB IB VSS VSS sg13_lv_nmos w=20u l=4u ng=8 as=3.375p ad=3.375p ps=25.2u pd=25.2u ; 20 uA, eight N units, so that PB and its 46 P-unit gates settle within about 1 us of PD falling
XMCT CT IB VSS VSS sg13_lv_nmos w=5u l=4u ng=2 as=1.125p ad=1.125p ps=8.4u pd=8.4u ; 5 uA CMFB tail

* input pair and cascodes
XM1 DN INP SP VSS sg13_lv_nmos w=5u l=1u ng=2 as=1.125p ad=1.125p ps=8.4u pd=8.4u ; two pair units at 10 uA each
XM2 DP INN SN VSS sg13_lv_nmos w=5u l=1u ng=2 as=1.125p ad=1.125p ps=8.4u pd=8.4u ; as M1
XMK1 OUTN CG DN VSS sg13_lv_nmos w=20u l=1u ng=8 as=3.375p ad=3.375p ps=25.2u pd=25.2u ; cascode, eight pair units, low V_DSAT for the fast corner
XMK2 OUTP CG DP VSS sg13_lv_nmos w=20u l=1u ng=8 as=3.375p ad=3.375p ps=25.2u pd=25.2u ; as MK1
XRD1 SP TAP VSS rppd w=2u l=160u b=0 ; half of the degeneration, Gm1 = 20 uS with 2/gm
XRD2 TAP SN VSS rppd w=2u l=160u b=0 ; as XRD1

* common-mode reference and cascode bias
XMPC VCM PB VDD VDD sg13_lv_pmos w=30u l=14u ng=8 as=5.062p ad=5.062p ps=36.45u pd=36.45u ; 5 uA, four P units
XRCM VCM TAP VSS rppd w=2u l=570u b=0 ; 0.43 V at 5 uA, less where the clamp conducts
XMCL VCM VCM TAP VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; soft clamp across XRCM, conducts only where the threshold is low (ff, hot) and keeps V_CM off the loads
XMPY CG PB VDD VDD sg13_lv_pmos w=30u l=14u ng=8 as=5.062p ad=5.062p ps=36.45u pd=36.45u ; 5 uA, four P units
XMKD CG CG KY VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; cascode replica, one pair unit at 5 uA
XRY KY TAP VSS rppd w=2u l=154u b=0 ; 0.12 V at 5 uA, the pair drain sits this far above the tap

* PMOS loads
XMP0 PB PB VDD VDD sg13_lv_pmos w=120u l=14u ng=32 as=18.56p ad=18.56p ps=133.6u pd=133.6u ; bias diode, sixteen P units (7.5u/14u) at 1.25 uA each
XML1 OUTP PB VDD VDD sg13_lv_pmos w=82.5u l=14u ng=22 as=12.94p ad=12.94p ps=93.15u pd=93.15u ; eleven P units, long channel for a low g_ds
XML2 OUTN PB VDD VDD sg13_lv_pmos w=82.5u l=14u ng=22 as=12.94p ad=12.94p ps=93.15u pd=93.15u ; as ML1

* CMFB
XMS1 VDD OUTP CT VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; sense, gate only on the output
XMS2 VDD OUTN CT VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; as MS1
XMR PC VCM CT VSS sg13_lv_nmos w=4u l=1u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u ; reference side, twice a sense device
XMC0 PC PC VDD VDD sg13_lv_pmos w=5u l=4u ng=2 as=1.125p ad=1.125p ps=8.4u pd=8.4u ; CMFB diode, two C units (2.5u/4u) at 1.25 uA each
XMC1 OUTP PC VDD VDD sg13_lv_pmos w=10u l=4u ng=4 as=1.875p ad=1.875p ps=14u pd=14u ; 5 uA set by the CMFB, four C units, covers the mirror errors
XMC2 OUTN PC VDD VDD sg13_lv_pmos w=10u l=4u ng=4 as=1.875p ad=1.875p ps=14u pd=14u ; as MC1

* negative-resistance load
XM9A1 H9A1 VA VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; head, stack of four R units in weak inversion
XM9A2 H9A2 VA H9A1 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A1
XM9A3 H9A3 VA H9A2 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A1
XM9A4 H VA H9A3 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9A1
XM9B1 H9B1 VA VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; second stack
XM9B2 H9B2 VA H9B1 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9B1
XM9B3 H9B3 VA H9B2 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9B1
XM9B4 H VA H9B3 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; as XM9B1
XM5 OUTP OUTP H H sg13_lv_pmos w=2u l=2u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u ; diode pair, two NRL units of 1u/2u, weak inversion with V_SG above 4 U_T at ff and 105 C
XM6 OUTN OUTN H H sg13_lv_pmos w=2u l=2u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u ; as M5
XM7 OUTP OUTN H H sg13_lv_pmos w=6u l=2u ng=6 as=1.8p ad=1.8p ps=15.6u pd=15.6u ; cross-coupled pair, six NRL units
XM8 OUTN OUTP H H sg13_lv_pmos w=6u l=2u ng=6 as=1.8p ad=1.8p ps=15.6u pd=15.6u ; as M7

* integration capacitor
XC1A OUTP OUTN cap_cmim w=54.5u l=54.5u ; 4.45 pF half, C1 of 10.4 pF with the common-mode pair
XC1B OUTN OUTP cap_cmim w=54.5u l=54.5u ; anti-parallel half
XCCP OUTP VSS cap_cmim w=44.7u l=44.7u ; 3 pF common-mode load, sets the CMFB unity gain below the PC pole
XCCN OUTN VSS cap_cmim w=44.7u l=44.7u ; as XCCP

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

.include wires/int1.spice
.ends int1
