# The tiny cell with a second bench that gives only an objective, so that a screen has three stages:
# tiny_op at the screening corners, tiny_op at the others, then tiny_sup at every corner.
name: tiny_screen
template: tiny.sp.j2
kit: sky130A
configuration: tiny.toml
fixed: tiny_fixed.yaml
benches:
  - {name: tiny_op, deck: tiny_op.sp}
  - {name: tiny_sup, deck: tiny_op.sp}
variables:
  w: {low: 1, high: 10, kind: linear, step: 0.5}
  r: {low: 2000, high: 20000, kind: integer, step: 1000}
targets:
  - {figure: tiny_op.vout, min: 1.06, scale: 0.1, row: level}
objectives: [tiny_sup.idd]
seed: 3
evaluations: 12
batch: 4
