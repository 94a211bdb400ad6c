"""Benches of the mismatch Monte Carlo of si_cell, run by almsi montecarlo on the schematic.

Each function runs one sample of one bench as its own ngspice process, with the kit's mismatch models and
the sample's seed, and returns the figures of that run. The error, settle and supply decks are the signoff
decks, read by the same post-processing. The pairs bench reads the operating point in the sample state
(clock high, no input) and gives, for each matched pair, the current mismatch of one side against the other
at equal bias, together with the gm/ID, the area and the kit's threshold coefficient that eq. 57 and 58 of
the Combinational Mismatch Reduction need.

Every bench instantiates si_cell the same way and places no other kit device, so the kit draws the same
devices in the same order and every bench of a sample sees the same mismatch.
"""

import math
import re
from pathlib import Path

from almsi.kits import corner_header, get_kit, vt_matching
from almsi.ngspice import SimulationError, bench_deck, run_deck
from benches import error as error_bench
from benches import settle as settle_bench
from benches.held import HeldError, read_waves
from benches.op import flat_core

BENCHES = Path(__file__).resolve().parent
IBIAS_UA = 10
IOUT_V = 0.6


def sample_run(name, corner, netlist, folder, kit, timeout_s, seed, expect=()):
    deck = bench_deck(BENCHES / f"{name}.sp", corner, kit, netlist, seed=seed)
    return run_deck(deck, folder, name, timeout_s, kit=kit, expect=expect)


def waves_of(folder, name, columns):
    path = Path(folder) / name / f"{name}.txt"
    try:
        return read_waves(path, columns)
    except HeldError as error:
        raise SimulationError(f"{error}; log {path.with_suffix('.log')}") from None


# SIGNOFF DECKS

def error(corner, netlist, folder, kit, timeout_s, seed):
    sample_run("error", corner, netlist, folder, kit, timeout_s, seed)
    waves = waves_of(folder, "error", ("v(clk)", "i(vout)", "v(level)", "v(copy)"))
    try:
        return error_bench.figures(error_bench.levels(waves, corner.vdd))
    except HeldError as problem:
        raise SimulationError(f"error bench: {problem}; log {Path(folder) / 'error' / 'error.log'}") from None


def settle(corner, netlist, folder, kit, timeout_s, seed):
    sample_run("settle", corner, netlist, folder, kit, timeout_s, seed)
    waves = waves_of(folder, "settle", ("v(clk)", "i(vout)", "v(level)"))
    try:
        times, residuals = settle_bench.figures(settle_bench.errors(waves, corner.vdd))
    except HeldError as problem:
        raise SimulationError(f"settle bench: {problem}; log {Path(folder) / 'settle' / 'settle.log'}") from None
    return {"settle_ns": max(times.values()), "residual_ppm": max(residuals.values())}


def supply(corner, netlist, folder, kit, timeout_s, seed):
    found = sample_run("supply", corner, netlist, folder, kit, timeout_s, seed, expect=["idd_ua"])
    return {"idd_ua": found["idd_ua"]}


# MATCHED PAIRS

INSTANCE = re.compile(r"^(x\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_01v8)\b(.*)$")
# pair: (side a, side b, whether side a mirrors the diode of side b)
SIDES = {
    "j_ref": (r"xj_\d+", r"xmb1", True),
    "m1_replica": (r"xm1_\d+", r"xmr_\d+", False),
}


def core_devices(netlist):
    """{instance: (model, w, l)} of the transistors of si_core, sizes in um."""
    devices = {}
    for line in flat_core(netlist)[1].splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            sizes = dict(re.findall(r"\b([wl])\s*=\s*([\d.eE+-]+)", match[3]))
            if set(sizes) != {"w", "l"}:
                raise SimulationError(f"{netlist}: {match[1]} has no plain w and l")
            devices[match[1]] = (match[2], float(sizes["w"]), float(sizes["l"]))
    if not devices:
        raise SimulationError(f"{netlist}: no transistors in a .subckt si_core")
    return devices


def pair_sides(devices):
    """{pair: ([instances of one side], [instances of the other])}, each side of one model."""
    found = {}
    for pair, (*patterns, _) in SIDES.items():
        sides = [sorted(name for name in devices if re.fullmatch(pattern, name)) for pattern in patterns]
        if not all(sides):
            raise SimulationError(f"pair {pair}: no instance matches {patterns[sides.index([])]}")
        models = {devices[name][0] for side in sides for name in side}
        if len(models) != 1:
            raise SimulationError(f"pair {pair} mixes the models {' '.join(sorted(models))}")
        found[pair] = sides
    return found


QUANTITIES = ("id", "gm", "vth")


def probe(instance, model, quantity):
    return f"@m.xdut.xcore.{instance}.m{model}[{quantity}]"


def pairs_deck(corner, netlist, kit, seed):
    devices = core_devices(netlist)
    lines = []
    for sides in pair_sides(devices).values():
        for name in sides[0] + sides[1]:
            for quantity in QUANTITIES:
                lines += [f"let {name}_{quantity} = {probe(name, devices[name][0], quantity)}", f"print {name}_{quantity}"]
    return f"""* si_cell matched pairs at the operating point, sample state, no input
{corner_header(kit, corner, mismatch=True, seed=seed)}
{Path(netlist).read_text()}
xdut vdd vss clk ibias iin iout si_cell
vsupply vdd 0 {{vdd}}
vground vss 0 0
vclk clk 0 {{vdd}}
ibias vdd ibias {IBIAS_UA}u
iin 0 iin dc 0
vout iout 0 {IOUT_V}
.control
op
{chr(10).join(lines)}
.endc
.end
"""


def pair_figures(devices, sides, mirrored, read, coefficient):
    """Figures of one pair from the quantities read of each instance ({'xm1_0_id': value})."""

    # mismatch_pct is the current of side a against side b at equal bias, less its nominal ratio: from the
    # drain currents where side a mirrors side b's diode, otherwise from the mean threshold difference
    # times gm/ID of side a. dvt_mv is the mean threshold magnitude of side a less that of side b.
    value = {name: {quantity: read[f"{name}_{quantity}"] for quantity in QUANTITIES}
             for side in sides for name in side}
    current = [sum(abs(value[name]["id"]) for name in side) for side in sides]
    if min(current) <= 0:
        raise SimulationError(f"a side of the pair {' '.join(sides[0][:1] + sides[1][:1])} carries no current")
    gm_id = sum(value[name]["gm"] / abs(value[name]["id"]) for name in sides[0]) / len(sides[0])
    threshold = [sum(abs(value[name]["vth"]) for name in side) / len(side) for side in sides]
    area = [sum(devices[name][1] * devices[name][2] for name in side) for side in sides]
    if mirrored:
        mismatch = (current[0] / (len(sides[0]) * current[1]) - 1) * 100
    else:
        mismatch = -gm_id * (threshold[0] - threshold[1]) * 100
    return {
        "mismatch_pct": mismatch,
        "dvt_mv": (threshold[0] - threshold[1]) * 1e3,
        "gm_id": gm_id,
        "area_a_um2": area[0],
        "area_b_um2": area[1],
        "a_vt_mvum": coefficient * math.sqrt(2) * 1e3,
    }


def pairs(corner, netlist, folder, kit, timeout_s, seed):
    devices = core_devices(netlist)
    sides_of = pair_sides(devices)
    wanted = [f"{name}_{quantity}" for sides in sides_of.values() for name in sides[0] + sides[1]
              for quantity in QUANTITIES]
    read = run_deck(pairs_deck(corner, netlist, kit, seed), folder, "pairs", timeout_s, kit=kit, expect=wanted)
    found = {}
    for pair, sides in sides_of.items():
        coefficient = vt_matching(get_kit(kit), devices[sides[0][0]][0])
        for name, value in pair_figures(devices, sides, SIDES[pair][2], read, coefficient).items():
            found[f"{pair}_{name}"] = value
    return found
