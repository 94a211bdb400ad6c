name: ihp
template: ihp.sp.j2
kit: ihp-sg13g2
configuration: ihp.toml
benches:
  - {name: ihp_op, deck: ihp_op.sp}
variables:
  w: {low: 0.5, high: 4, kind: linear, step: 0.5}
  r: {low: 2000, high: 20000, kind: log}
targets:
  - {figure: ihp_op.vout, min: 0.3, scale: 0.1, row: level}
objectives: [ihp_op.idd]
seed: 5
evaluations: 2
batch: 2
