import math
from pathlib import Path

import pytest

from almsi.kits import Corner, corner_header, load_corners, row_bound
from almsi.ngspice import SimulationError, run_deck
from benches import noise_static, op

CASES = Path(__file__).parent / "cases"
SIGNAL_RMS_A = 50e-6 / math.sqrt(2)
ROW = "almsi:noise:a1_and_reference"
POLY_ROW = "almsi:noise:poly_body"
BOLTZMANN = 1.380649e-23


def listed(row):
    return any(line.split()[:1] == [row] for line in op.PENDING.read_text().splitlines())


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    corner = next(corner for corner in load_corners(op.LIMITS) if corner.name == "tt")
    work = tmp_path_factory.mktemp("noise")
    raw = run_deck(noise_static.deck(corner), work, "tt", op.TIMEOUT_S, kit=op.KIT)
    return raw, op.run_point(corner, 0, work)


def test_device_contributions_add_up_to_the_total(typical):
    raw, _ = typical
    total, groups, flicker = noise_static.shares(raw)
    assert sum(groups.values()) == pytest.approx(total, rel=0.01)
    assert all(flicker[group] <= groups[group] for group in groups)


def test_sampled_noise_of_every_device_against_the_snr_budget(typical):
    """Gate noise in the sample state times gm, with every device counted, against the snr row of the limits file."""
    raw, point = typical
    total, _, _ = noise_static.shares(raw)
    sampled_a = math.sqrt(total) * point["gm"] * 1e-3
    budget_a = SIGNAL_RMS_A / 10 ** (row_bound(op.LIMITS, "snr", "min") / 20)
    assert listed(ROW) == (sampled_a > budget_a), f"sampled {sampled_a * 1e9:.0f} nA rms against {budget_a * 1e9:.1f} nA"


def test_no_total_fails():
    with pytest.raises(SimulationError, match="onoise_total"):
        noise_static.shares({"onoise_total.m.xm1_0.msky130_fd_pr__pfet_01v8": 1e-6})


@pytest.mark.parametrize("name", ["onoise_total.r.xres", "onoise_total_d1", "onoise_total_r.q", "onoise_totalx"])
def test_an_unread_contribution_fails(name):
    with pytest.raises(SimulationError, match="unread"):
        noise_static.shares({"onoise_total": 1e-3, "onoise_total.m.xm1_0.msky130_fd_pr__pfet_01v8": 1e-3, name: 1e-6})


def test_resistors_are_listed_with_their_1_over_f_part():
    total, groups, flicker = noise_static.shares({
        "onoise_total": 5e-6,
        "onoise_total.m.xm1_0.msky130_fd_pr__pfet_01v8": 3e-6,
        "onoise_total_r1": 2e-6,
        "onoise_total_r1_1overf": 1e-6,
        "onoise_total_r1_thermal": 1.7e-6,
        "onoise_total_r.xrf_0.x0.rend1": 1e-6,
        "onoise_total_r.xrf_1.x0.rend2": 2e-6,
        "onoise_total_r.xrf_1.x0.rend2_thermal": 2e-6,
    })
    assert groups["r1"] == pytest.approx(4e-12, rel=1e-9, abs=0)
    assert flicker["r1"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert groups["xrf"] == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert set(groups) == {"xm1", "r1", "xrf"}


def test_resistor_noise_of_a_real_run_adds_up(tmp_path):
    """A plain resistor, a kit poly resistor and a transistor on one node, as ngspice lists them."""
    corner = Corner("tt", "tt", 1.8, 27)
    text = "resistor noise names\n" + corner_header(op.KIT, corner) + (CASES / "noise_resistors.sp").read_text()
    total, groups, flicker = noise_static.shares(run_deck(text, tmp_path, "resistors", 60, kit=op.KIT))
    assert set(groups) == {"r1", "xr2", "xm1"}
    assert sum(groups.values()) == pytest.approx(total, rel=0.01)
    assert groups["r1"] > 0 and groups["xr2"] > 0


def test_no_device_contribution_fails():
    with pytest.raises(SimulationError, match="no device"):
        noise_static.shares({"onoise_total": 1e-3})


def test_groups_join_repeated_units():
    total, groups, flicker = noise_static.shares({
        "onoise_total": 5e-6,
        "onoise_total.m.xm1_0.msky130_fd_pr__pfet_01v8": 3e-6,
        "onoise_total.m.xm1_1.msky130_fd_pr__pfet_01v8": 4e-6,
        "onoise_total.m.xm1_1.msky130_fd_pr__pfet_01v8.1overf": 1e-6,
        "onoise_total.m.xm1_1.msky130_fd_pr__pfet_01v8.id": 3e-6,
    })
    assert groups["xm1"] == pytest.approx(25e-12, rel=1e-9, abs=0)
    assert flicker["xm1"] == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_kit_poly_resistor_noise_against_4ktr(tmp_path):
    """Thermal noise of sky130_fd_pr__res_xhigh_po_0p35 from .noise against 4kTR of its own resistance at the operating point."""
    corner = Corner("tt", "tt", 1.8, 27)
    text = "poly resistor noise\n" + corner_header(op.KIT, corner) + (CASES / "poly_noise.sp").read_text()
    raw = run_deck(text, tmp_path, "poly", 60, kit=op.KIT, expect=["rx", "onoise_total"])
    density = raw["onoise_total"] ** 2 / 10e3
    ratio = density / (4 * BOLTZMANN * (corner.temp + 273.15) * raw["rx"])
    assert 50e3 < raw["rx"] < 100e3
    assert listed(POLY_ROW) == (abs(ratio - 1) > 0.1), f".noise gives {ratio:.3f} of 4kTR"
