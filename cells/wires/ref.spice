* ref wire loads
XCW1 ng VSS cparasitic c=30f
XCW2 pg VDD cparasitic c=30f
XCW3 nc VSS cparasitic c=15f
XCW4 z VDD cparasitic c=15f
XCW5 IB1 VSS cparasitic c=40f
XCW6 IB2 VSS cparasitic c=40f
XCW7 IDAC VSS cparasitic c=60f
XCW8 ILAD VSS cparasitic c=40f
XCW9 vt VSS cparasitic c=10f
XCW10 BGOOD VSS cparasitic c=20f
XCW11 SGOOD VSS cparasitic c=20f
XCW12 co VSS cparasitic c=5f
XCW13 cob VSS cparasitic c=5f
XCW14 cobb VSS cparasitic c=5f
XCW15 da VDD cparasitic c=5f
XCW16 sgb VSS cparasitic c=5f
XCW17 cg VSS cparasitic c=5f
XCW18 cgb VSS cparasitic c=5f
XCW19 cr VSS cparasitic c=5f
XCW20 crb VSS cparasitic c=5f
XCW21 hr VSS cparasitic c=2f
XCW22 dr VDD cparasitic c=5f
XCW23 vq VSS cparasitic c=10f
XCW24 vk VSS cparasitic c=10f
XCW25 sx VSS cparasitic c=10f
XCW27 VCM VSS cparasitic c=10f
XCW28 dra VSS cparasitic c=2f
