kit: sky130A
values:
  fingers: 2
  r_top:
    value: 1000
    why: "two fingers of 2 kohm give 1 kohm"
  r_bottom: {value: 2k, why: "sets the tap at two thirds of the supply"}
