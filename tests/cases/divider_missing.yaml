values:
  fingers: 2
