* dac wire loads
XCW1 IDAC VSS cparasitic c=20f
XCW2 nbg VSS cparasitic c=20f
XCW3 pbg VDD cparasitic c=20f
XCW4 pcg VDD cparasitic c=20f
XCW5 sw1 VSS cparasitic c=5f
XCW6 sw2 VSS cparasitic c=3f
XCW7 OUT1P VSS cparasitic c=20f
XCW8 OUT1N VSS cparasitic c=20f
XCW9 OUT2P VSS cparasitic c=20f
XCW10 OUT2N VSS cparasitic c=20f
