* Trim ladder
.subckt ladder VDD VSS ILAD TRIM0 TRIM1 TRIM2 TRIM3 VA

* binary segments, shorted while their bit is low
XR3 VDD L3 VSS rppd w=2u l=84.4u b=0 ; eight steps plus the switch on-resistance
XR2 L3 L2 VSS rppd w=2u l=42.2u b=0 ; four steps plus the switch on-resistance
XR1 L2 L1 VSS rppd w=2u l=21.1u b=0 ; two steps plus the switch on-resistance
XR0 L1 L0 VSS rppd w=2u l=10.5u b=0 ; one step, 1.37 kohm, 9 percent in head current
XMS3 L3 TRIM3 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=6.75p ad=6.75p ps=47.7u pd=47.7u ; wide so that its on-resistance is a small part of a step
XMS2 L2 TRIM2 L3 VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=6.75p ad=6.75p ps=47.7u pd=47.7u ; as XMS3
XMS1 L1 TRIM1 L2 VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=6.75p ad=6.75p ps=47.7u pd=47.7u ; as XMS3
XMS0 L0 TRIM0 L1 VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=6.75p ad=6.75p ps=47.7u pd=47.7u ; as XMS3
XRZ L0 RS VSS rppd w=2u l=4u b=0 ; offset R0

* head replica, forty R units in weak inversion
XMREP ILAD ILAD RS RS sg13_lv_pmos w=200u l=1u ng=40 as=30.75p ad=30.75p ps=217.3u pd=217.3u ; 50 nA a unit, matched to the NRL head units

* filter to the heads
XRF ILAD VA VSS rppd w=2u l=200u b=0 ; 26 kohm, keeps reference noise off the heads
XCF VA VDD cap_cmim w=36.5u l=36.5u ; 2 pF to the supply so that VDD - VA holds on supply steps

.include wires/ladder.spice
.ends ladder
