values:
  fingers: 2
  r_top: yes
  r_bottom: 2000
