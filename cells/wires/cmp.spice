* cmp wire loads
XCW1 INP VSS cparasitic c=10f
XCW2 INN VSS cparasitic c=10f
XCW3 on VSS cparasitic c=3f
XCW4 op VSS cparasitic c=3f
XCW5 xn VSS cparasitic c=2f
XCW6 xp VSS cparasitic c=2f
XCW7 clk VSS cparasitic c=5f
XCW8 CLKN VSS cparasitic c=5f
XCW9 Q VSS cparasitic c=15f
XCW10 QB VSS cparasitic c=15f
XCW11 set VSS cparasitic c=2f
XCW12 reset VSS cparasitic c=2f
XCW13 sr VSS cparasitic c=3f
XCW14 srb VSS cparasitic c=3f
XCW15 delay1 VSS cparasitic c=1f
XCW16 delay2 VSS cparasitic c=1f
XCW17 delay3 VSS cparasitic c=1f
XCW18 delay4 VSS cparasitic c=1f
XCW19 retimeb VSS cparasitic c=3f
XCW20 retime VSS cparasitic c=3f
