* drytrim top level

.subckt drytrim VDD VSS INP INN CLK PD TRIM0 TRIM1 TRIM2 TRIM3 DOUT READY

* always-on power-down buffers
XPDI pd_n PD VDD VSS sg13g2_inv_1 ; smallest drive: three gate loads (XPDB and the two output clamps)
XPDB pd_a pd_n VDD VSS sg13g2_inv_2 ; drives six PD gates and the header

* clock gate, first cell on CLK
* Held low in power-down so that no gate behind it toggles, and inverted otherwise, so the comparator
* samples on the rising edge of CLK and DOUT is retimed on the falling edge.
XCKG clk_n CLK pd_a VDD VSS sg13g2_nor2_1 ; smallest drive: the sequencer's clock net is its only load

* comparator clock enable, always on
* The comparator precharges while the integrators are shorted and in power-down, so it never resolves the
* exactly balanced input of a shorted integrator. run changes only while CLK is low, so the gate cannot glitch.
XRUN run int_reset_s pd_a VDD VSS sg13g2_nor2_1 ; smallest drive: one gate load, and run moves only while CLK is low
XCKC clk_cmp_n CLK run VDD VSS sg13g2_nand2_1 ; smallest drive: the comparator's clock input is its only load

* sequencer supply header
XMH vdd_seq pd_a VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=1.2e-12 ad=1.2e-12 ps=10.4u pd=10.4u ; long L for low leakage at ff 105 C, about 1.2 kohm on
XCH vdd_seq VSS vdd_seq vdd_seq sg13_lv_pmos w=10u l=10u ng=2 as=3p ad=3p ps=20.6u pd=20.6u ; about 1 pF of gate holds the logic supply through each clock edge; PMOS, because the NMOS of this size stopped a mismatch run

* wake-up sequencer on the switched supply
XSEQ clk_n pd_a bias_good supply_good q int_reset_s ready_s dout_s vdd_seq VSS drytrim_seq

* always-on output clamps
* An input from the switched domain floats in power-down. With pd_n low the NAND stage has no path
* through its series NMOS, so the floating input draws no current.
XDOG DOUT dout_s pd_n VDD VSS sg13g2_and2_1 ; smallest drive: the bit stream changes at most once a 78 ns clock, and no pin load is specified
XRDG READY ready_s pd_n VDD VSS sg13g2_and2_1 ; as XDOG
XRST int_reset int_reset_s pd_a VDD VSS sg13g2_or2_1 ; integrators stay shorted in power-down

* analog core
XREF VDD VSS pd_a vcm ib1 ib2 idac ilad bias_good supply_good ref
XLAD VDD VSS ilad TRIM0 TRIM1 TRIM2 TRIM3 va ladder
XINT1 VDD VSS pd_a int_reset ib1 va vcm INP INN x1p x1n int1
XINT2 VDD VSS pd_a int_reset ib2 va vcm x1p x1n x2p x2n int2
XCMP VDD VSS clk_cmp_n x2p x2n q qb cmp
XDAC VDD VSS pd_a idac q qb x1p x1n x2p x2n dac

.include wires/drytrim.spice
.ends drytrim
