"""Benches without ngspice for the tests of almsi.montecarlo: figures drawn from the sample's seed."""

import random

from almsi.ngspice import SimulationError


def error(corner, netlist, folder, kit, timeout_s, seed):
    draw = random.Random(seed)
    return {"error_pct": 0.3 + 0.3 * draw.random(), "offset_na": draw.gauss(0.0, 50.0)}


def supply(corner, netlist, folder, kit, timeout_s, seed):
    if seed % 3 == 0:
        raise SimulationError(f"ngspice failed on {folder}/supply/supply.sp; log {folder}/supply/supply.log")
    return {"idd_ua": 200.0 + seed % 7}
