[[cell]]
kit = "sky130"
name = 1
