import concurrent.futures
import math

import numpy as np
import pytest

from almsi import noise, noisesrc
from almsi.kits import corner_header, load_corners
from almsi.ngspice import run_deck
from benches import op, snr

SPACING_S = 40e-9              # between the read points, five sample-loop time constants at tt
POINTS = 2048
LEAD_S = 1e-6
STEP_S = 0.5e-9
FLICKER_LOW_HZ = 100e3         # 1/f sources start here, so the few slow bins do not set the spread
TOLERANCE = 0.20
HALVING_DB = 0.3


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    corner = next(corner for corner in load_corners(op.CONFIGURATION) if corner.name == "tt")
    header = corner_header(op.KIT, corner)
    work = tmp_path_factory.mktemp("held_static")
    result = noise.estimate(header, op.NETLIST, work / "estimate", "tt")
    return header, result, snr.sources(result), work


def band(frequency, density, low, high):
    """Integral of a density tabulated on a log grid, over [low, high]."""
    grid = np.geomspace(low, high, 4000)
    return noise.integrate(grid, np.interp(np.log(grid), np.log(frequency), density))


def static_run(typical, part, step, low, name):
    header, result, found, work = typical
    stop = LEAD_S + POINTS * SPACING_S
    count = math.ceil(stop / step) + 2
    columns = {source: noisesrc.waveform(fit, noisesrc.seed_key(1, "tt", key, 0), step, count, low, part)
               for source, key, _, fit, _, _ in found}
    table = work / f"{name}.txt"
    noisesrc.write_table(table, step, columns)
    gate = noise.labelled(noise.flatten(op.NETLIST.read_text()), "gate")
    run_deck(snr.static_deck(header, op.NETLIST, table, found, gate, stop, step), work, name, 1800, kit=op.KIT)
    names, data = noise.read_columns(work / name / "static.txt")
    times = LEAD_S + SPACING_S * np.arange(POINTS)
    points = np.interp(times, data[:, 0], data[:, 1])
    return float(np.var(points)), 1 / (count * step)


@pytest.fixture(scope="module")
def runs(typical):
    cases = {
        "thermal": ("thermal", STEP_S, 0.0),
        "flicker": ("flicker", STEP_S, FLICKER_LOW_HZ),
        "thermal_half": ("thermal", STEP_S / 2, 0.0),
    }
    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        futures = {name: pool.submit(static_run, typical, part, step, low, name) for name, (part, step, low) in cases.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("part", ["thermal", "flicker"])
def test_static_case_against_the_noise_integral(typical, runs, part):
    """Gate-voltage variance of the sources in .tran against .noise over all devices, each part on its own."""
    _, result, _, _ = typical
    simulated, lowest = runs[part]
    low = lowest if part == "thermal" else FLICKER_LOW_HZ
    expected = band(result.frequency, result.gate_psd[part].sum(axis=0), low, 1 / (2 * STEP_S))
    ratio = simulated / expected
    assert abs(ratio - 1) <= TOLERANCE, f"{part}: sources give {ratio:.3f} of the .noise integral"


def test_halving_the_source_step(runs):
    coarse, _ = runs["thermal"]
    fine, _ = runs["thermal_half"]
    moved = 10 * math.log10(fine / coarse)
    assert abs(moved) < HALVING_DB, f"halving the step moves the gate variance by {moved:.3f} dB"


def test_a_factor_of_two_in_either_part_fails(typical, runs):
    """The window of the static case is narrow enough that a source off by 2 in power fails it."""
    _, result, _, _ = typical
    for part, low in (("thermal", runs["thermal"][1]), ("flicker", FLICKER_LOW_HZ)):
        expected = band(result.frequency, result.gate_psd[part].sum(axis=0), low, 1 / (2 * STEP_S))
        for factor in (0.5, 2.0):
            assert abs(factor * runs[part][0] / expected - 1) > TOLERANCE
