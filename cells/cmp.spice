* StrongARM comparator with NOR SR latch

.subckt cmp VDD VSS CLKN INP INN Q QB

* Local clock, high while evaluating
XMCN clk CLKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; drives tail and four precharge gates, about 15 fF
XMCP clk CLKN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice the NMOS for equal edges

* Tail
XM1 tail clk VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; wide, so the tail reaches VSS early in evaluation

* Input pair
XM2 xn INP tail VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; long channel for V_GS below 0.5 V at slow; offset sigma about 3.9 mV, kept small for kickback
XM3 xp INN tail VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matches XM2

* Regenerative latch
XM4 on op xn VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; regeneration gm against about 10 fF per side
XM5 op on xp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; matches XM4
XM6 on op VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; pulls the losing side back to VDD
XM7 op on VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u ; matches XM6

* Precharge, also clears the pair drains so no decision is remembered
XM8 on clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; recharges about 10 fF in well under half a period
XM9 op clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches XM8
XM10 xn clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; pair drain reset
XM11 xp clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches XM10

* Output buffers, so the latch's state-dependent input load never reaches on and op
XMBNS set on VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; small gate load on on, drives one NOR input
XMBPS set on VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; rising edge starts the latch
XMBNR reset op VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches XMBNS
XMBPR reset op VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; matches XMBPS

* SR latch, set when INP wins and held through precharge
XLQ Q reset QB VDD VSS cmp_nor2
XLQB QB set Q VDD VSS cmp_nor2

.include wires/cmp.spice
.ends

.subckt cmp_nor2 Y A B VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 30 fF of DAC switch gates, flip-flop and wire
XMNB Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; matches XMNA
XMPA mid A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; stack of two, wide for a fast rising output
XMPB Y B mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matches XMPA
.ends
