# hand-written configuration test case: lvs of a layout drawn by tests/layout.test
# against the tool netlist of the same sizes file, both in the test's folder
kind = "analog"
kit = "sky130"
name = "layout-lvs-$case"

[vars]
case = "layout_doubletail_four_fingers"
cell = "comparator_doubletail"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_1v0_m40"
process = "ss"
vdd = 1.0
temp = -40

[[corner]]
name = "ff_1v4_125"
process = "ff"
vdd = 1.4
temp = 125

[library]
cells = ["$cell"]
layout = "build/tests/layout/$case/{cell}.gds"
schematic = "build/tests/layout/$case/{cell}.spice"
