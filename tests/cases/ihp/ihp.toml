# corners and one row of the IHP test cell
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"

[[spec]]
name = "level"
figure = "ihp_op.vout"
min = 0.3
