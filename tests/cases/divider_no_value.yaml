values:
  fingers: 2
  r_top: {why: "left open"}
  r_bottom: 2000
