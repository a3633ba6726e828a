# Both IHP cells of the first release
[[cell]]
kit = "ihp-sg13g2"
name = "sg13g2_dfrbp_1"

[[cell]]
kit = "ihp-sg13g2"
name = "sg13g2_dfrbp_2"
