* ladder wire loads
XCW1 VA VSS cparasitic c=60f
XCW2 ILAD VSS cparasitic c=20f
XCW3 RS VSS cparasitic c=10f
