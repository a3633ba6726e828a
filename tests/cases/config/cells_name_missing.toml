[[cell]]
kit = "sky130"
