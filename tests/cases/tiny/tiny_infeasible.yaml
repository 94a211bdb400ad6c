name: tiny_infeasible
template: tiny.sp.j2
kit: sky130A
configuration: tiny.toml
fixed: tiny_fixed.yaml
benches:
  - {name: tiny_op, deck: tiny_op.sp}
variables:
  w: {low: 1, high: 10, kind: linear, step: 0.5}
  r: {low: 2000, high: 20000, kind: integer, step: 1000}
# No divider of this range draws 1 uA or less, so no point can be feasible.
targets:
  - {figure: tiny_op.vout, min: 1.06, scale: 0.1, row: level}
  - {figure: tiny_op.idd, max: 1, scale: 50, row: idd}
objectives: [tiny_op.idd]
seed: 3
evaluations: 8
batch: 4
