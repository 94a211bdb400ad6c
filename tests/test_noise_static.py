import math

import pytest

from almsi.kits import load_corners
from almsi.ngspice import SimulationError, run_deck
from benches import noise_static, op

SIGNAL_RMS_A = 50e-6 / math.sqrt(2)
SNR_DB = 56                   # the snr row, held noise over the whole sampled band
ROW = "almsi:noise:a1_and_reference"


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
    """Gate noise in the sample state times gm, with every device counted, against the 56 dB row."""
    raw, point = typical
    total, _, _ = noise_static.shares(raw)
    sampled_a = math.sqrt(total) * point["gm"] * 1e-3
    budget_a = SIGNAL_RMS_A / 10 ** (SNR_DB / 20)
    assert listed(ROW) == (sampled_a > budget_a), f"sampled {sampled_a * 1e9:.0f} nA rms against {budget_a * 1e9:.1f} nA"


def test_no_total_fails():
    with pytest.raises(SimulationError, match="onoise_total"):
        noise_static.shares({"onoise_total.m.xm1_0.msky130_fd_pr__pfet_01v8": 1e-6})


def test_an_unread_contribution_fails():
    with pytest.raises(SimulationError, match="unread"):
        noise_static.shares({"onoise_total": 1e-3, "onoise_total.r.xres": 1e-6})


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
