kit: sky130A
values:
  l: {value: 0.5, why: "one length for every candidate"}
  w: {value: 2, why: "searched, so this value is not used"}
