[library]
cells = ["lerpot_unit", "lerpot_opamp"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "lerpot_opamp"
layout = "build/gds/{cell}.gds"

[[cell]]
name = "lerpot_foot"
layout = "build/gds/foot_drawn.gds"
