resistor divider at the operating point
V1 in 0 dc 1.8
R1 in mid 1k
R2 mid 0 2k
.op
.control
run
let imid = v(mid)/2k
print v(mid) imid
.endc
.end
