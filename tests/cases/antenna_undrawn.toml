[library]
cells = ["lerpot_unit", "lerpot_opamp"]
schematic = "build/netlist/{cell}.spice"
