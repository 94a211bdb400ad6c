resistor divider with a bad card
V1 in 0 dc 1.8
R1 in mid 1k
R2 mid 0 2k 3k garbage
.op
.end
