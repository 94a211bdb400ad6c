name: tiny_slow
template: tiny.sp.j2
kit: sky130A
configuration: tiny.toml
fixed: tiny_fixed.yaml
benches:
  - {name: tiny_op, python: "tiny_bench:slow", timeout_s: 600}
variables:
  w: {low: 1, high: 10, kind: linear, step: 0.5}
  r: {low: 2000, high: 20000, kind: integer, step: 1000}
targets:
  - {figure: tiny_op.vout, min: 1.06, scale: 0.1, row: level}
objectives: [tiny_op.idd]
seed: 3
evaluations: 12
batch: 4
