# almsi

almsi is a sizing tool for current-mode sampled circuits, such as switched-current (SI) memory cells, built on batch ngspice runs at the corners of a locked specification. Netlists are rendered from Jinja2 SPICE templates and a YAML sizing file, and each simulation runs as its own `ngspice -b` process with one thread. The sizer itself (spec file, optimizers, worst-corner selection, Pareto table and Monte Carlo report) is not built yet, and each missing part stands in `signoff/pending`. What exists is rendering, the kit and corner handling, the analytic and yield layers, and the operating-point, noise, phases and supply benches.

The tool is proven on `si_cell`, a PMOS SI memory cell on SKY130 at 1.8 V that is laid out in full with our own generator. It is not signed off yet: `signoff run` passes DRC, LVS and extraction of both cells and the idd, area and gap rows, and ends with SIGNOFF OPEN because the error, settle, THD and SNR rows have no bench yet (CI of commit 8e01600).

## The cell

`si_cell` follows Fig. 3.1 of the Dynamic Current Mirror Library turned upside down. The memory transistor M1 is a pfet_01v8 in triode, its drain-source voltage held by the folded-cascode amplifier A1 through the cascode M2 at the voltage of a replica of M1. J is a 100 uA nfet_01v8 source, mirrored 1:10 from `ibias`, behind a plain long cascode. The gate switch MS and its half-width dummy MSD are nfet_01v8, CM is a MIM capacitor, and transmission gates connect `iin` and `iout` to the node `x`. The core `si_core`, the driver and the top cell are rendered into `cells/si_cell.spice` from `templates/si_cell.sp.j2` and `designs/si_cell_sky130/sizing.yaml`, which records how each size was chosen. The core has these ports.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V, ground and substrate |
| `ibias` | input | 10 uA reference current sunk by the cell |
| `iin` | input | signal current, -50 to +50 uA, during the sample phase |
| `iout` | output | held current during the hold phase |
| `phi1`, `phi1_b` | input | input switch, on when `phi1` is high |
| `phi1_gate`, `phi1_dummy` | input | gate switch and its dummy |
| `phi2`, `phi2_b` | input | output switch, on when `phi2` is high |

The top cell `si_cell` adds the switch driver `si_driver` of section 3.3 of the Dynamic Current Mirror Library, fed by the single clock `clk` (high is the sample phase): one NAND, two NOR gates and inverters, with wide NMOS devices in the NOR that drives MS and a delay pair between the gate-switch and dummy drives. Its ports are `vdd`, `vss`, `clk`, `ibias`, `iin` and `iout`, and the six switch signals become internal nets. The driver outputs and the nets `gate`, `x` and `drain` are labelled in the layout for the benches. `python3 -m benches.op --write doc/operating_point.md` prints the operating-point budget at the five locked corners, and `python3 -m benches.noise_static tt` lists the share of each device in the gate noise.

## Set-up and use

On a fresh machine, two commands do all the set-up:

```
make main
make test
```

`make main` installs the package, renders the netlists, builds the layout and prints the operating-point table of the cell at the five locked corners; it fails when a budget line of that table fails. Until the sizer exists, this table is the main job, and the sizing file records how each value was chosen against it. `make test` installs the package, builds every netlist and layout from source and runs pytest. CI (`.ci/run`) runs `make test`, fails when the build changes a committed file, and then runs `signoff run signoff/si_cell.toml`.

Each generated netlist names the command that made it in its first line. Rendering fails before any simulation when the sizing file lacks a variable of the template, and every value in a sizing file can carry a `why` that records how it was chosen.

## Tools

The kits are read from `$PDK_ROOT`: sky130A (1.8 V) and ihp-sg13g2 (1.2 V). The tools below come with the machine and must be on `PATH`.

| Tool | Use |
|---|---|
| ngspice | every simulation, in batch mode |
| Magic | layout from the generator's Tcl script, extraction |
| Netgen | LVS |
| KLayout | the kit's DRC deck and our own layout checks |
| `signoff` | the project's sign-off tool (`make signoff`) |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `almsi/` | the sizing tool |
| `templates/` | Jinja2 SPICE topology templates |
| `designs/` | committed sizing results, each with the command and seed that made it |
| `cells/` | LVS schematics, rendered from a template and a sizing |
| `layout/` | layout generators |
| `benches/` | ngspice testbenches and their post-processing scripts |
| `signoff/` | sign-off configurations, the copy of the locked limits, `pending` |
| `doc/` | design review and the operating-point table |
| `tests/` | pytest, with inputs written here in `tests/cases/` and the planted faults in `tests/faults/` |
