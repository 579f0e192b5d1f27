include = "limits.toml"

[[cell]]
name = "stage"
schematic = "stage.spice"
bench = "burst"
reason = "made-up leaf that stays a schematic"

[[cell]]
name = "core"
schematic = "core.spice"
layout = "core.gds"
bench = "burst"
reason = "made-up drawn block"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
parasitics = "c"
bench = "burst"
reason = "made-up kit cell taken from its layout"
