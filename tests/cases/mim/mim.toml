include = "tests/cases/mim/mim.limits.toml"

[[cell]]
name = "mim_cell"
schematic = "tests/cases/mim/mim.spice"

[[bench]]
name = "mim_cap"
deck = "tests/cases/mim/mim_cap.sp"
