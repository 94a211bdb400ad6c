# corners and rows of the tiny test cell
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "level"
figure = "tiny_op.vout"
min = 0.6

[[spec]]
name = "idd"
figure = "tiny_op.idd"
max = 200
