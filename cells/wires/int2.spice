* int2 wire loads
XCW1 OUTP VSS cparasitic c=25f
XCW2 OUTN VSS cparasitic c=25f
XCW3 SP VSS cparasitic c=15f
XCW4 SN VSS cparasitic c=15f
XCW5 TAP VSS cparasitic c=10f
XCW6 VCM VSS cparasitic c=30f
XCW7 PB VSS cparasitic c=15f
XCW8 PC VSS cparasitic c=10f
XCW9 H VSS cparasitic c=10f
XCW10 CT VSS cparasitic c=5f
XCW11 IB VSS cparasitic c=10f
XCW12 DN VSS cparasitic c=10f
XCW13 DP VSS cparasitic c=10f
XCW14 PCG VSS cparasitic c=10f
XCW15 NCG VSS cparasitic c=10f
XCW16 KP VSS cparasitic c=5f
XCW17 KN VSS cparasitic c=5f
