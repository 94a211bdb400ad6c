kit: nokit
values:
  fingers: 2
  r_top: 1000
  r_bottom: 2000
