* StrongARM comparator with NOR SR latch and DAC retiming latch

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
XLQ sr reset srb VDD VSS cmp_nor2
XLQB srb set sr VDD VSS cmp_nor2

* Retiming clock, rising a fixed time after clk
* Stacks of minimum devices set the delay, because they slow down with the input pair at cold ss and low
* supply, where long-channel devices of the same delay barely move.
XD1 delay1 clk VDD VSS cmp_delay_fall
XD2 delay2 delay1 VDD VSS cmp_delay_rise
XD3 delay3 delay2 VDD VSS cmp_delay_fall
XMSN delay4 delay3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; small, so little current flows through the slow edge
XMSP delay4 delay3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; twice the NMOS
XMRBN retimeb delay4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; drives two clocked PMOS, two keeper gates and the retime inverter
XMRBP retimeb delay4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS
XMRN retime retimeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; one gate behind retimeb, which gives the slower PMOS stacks a head start
XMRP retime retimeb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS

* Retiming latches, open while retime is high
* Each output follows its own side of the SR latch through a clocked inverter and an output inverter, so Q
* rises and falls on the same clock edge. A late decision passes once it resolves, with its sign.
XRQ Q sr retime retimeb VDD VSS cmp_retime
XRQB QB srb retime retimeb VDD VSS cmp_retime

.include wires/cmp.spice
.ends

.subckt cmp_nor2 Y A B VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 10 fF of NOR, clocked inverter and wire; wide for an early decision, which sets the retiming margin
XMNB Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; matches XMNA
XMPA mid A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; stack of two, wide for a fast rising output
XMPB Y B mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matches XMPA
.ends

.subckt cmp_delay_fall Y A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; quick reset while clk is low
XMN1 Y A s1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; stack of eight minimum devices, about 0.6 ns at slow
XMN2 s1 A s2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMN1, one device of the stack
XMN3 s2 A s3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMN1, one device of the stack
XMN4 s3 A s4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMN1, one device of the stack
XMN5 s4 A s5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMN1, one device of the stack
XMN6 s5 A s6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMN1, one device of the stack
XMN7 s6 A s7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMN1, one device of the stack
XMN8 s7 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMN1, one device of the stack
.ends

.subckt cmp_delay_rise Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; quick reset while clk is low
XMP1 Y A s1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; stack of eight minimum devices, as cmp_delay_fall
XMP2 s1 A s2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMP1, one device of the stack
XMP3 s2 A s3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMP1, one device of the stack
XMP4 s3 A s4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMP1, one device of the stack
XMP5 s4 A s5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMP1, one device of the stack
XMP6 s5 A s6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMP1, one device of the stack
XMP7 s6 A s7 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMP1, one device of the stack
XMP8 s7 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; as XMP1, one device of the stack
.ends

.subckt cmp_retime Y D CK CKB VDD VSS
XMPD up D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; clocked inverter, drives the output inverter's gates
XMPC drive CKB up VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; matches XMPD
XMNC drive CK down VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; half the PMOS stack
XMND down D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; matches XMNC
XMPK hold Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; keeper, only while the latch is shut
XMPKC drive CK hold VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; keeper clock
XMNKC drive CKB keep VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; keeper clock
XMNK keep Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; keeper
XMNO Y drive VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 35 fF of DAC switch gates, flip-flop and wire
XMPO Y drive VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; wide for a rising edge as quick as the falling one
.ends
