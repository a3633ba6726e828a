# One IHP cell, the other left from an earlier run
[[cell]]
kit = "ihp-sg13g2"
name = "sg13g2_dfrbp_1"
