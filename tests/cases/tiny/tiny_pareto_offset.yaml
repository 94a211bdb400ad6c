# The tiny_pareto spec with 0.1 V added to the measured output level.
name: tiny_pareto_offset
template: tiny.sp.j2
kit: sky130A
configuration: tiny.toml
fixed: tiny_fixed.yaml
benches:
  - {name: tiny_op, deck: tiny_op_offset.sp}
variables:
  w: {low: 1, high: 10, kind: linear, step: 0.5}
  r: {low: 2000, high: 20000, kind: integer, step: 1000}
targets:
  - {figure: tiny_op.idd, max: 300, scale: 50, row: idd}
objectives: [tiny_op.idd, tiny_op.vout]
start: {python: "tiny_start:points", count: 2}
seed: 3
evaluations: 12
batch: 4
