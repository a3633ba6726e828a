[[cell]
kit = "sky130"
