import concurrent.futures
import math
import os
import subprocess
import sys
import types

import numpy as np
import pytest

from almsi import noise, noisesrc
from almsi.kits import corner_header, load_corners
from almsi.ngspice import SimulationError
from benches import op, snr

AGREEMENT_DB = 1.5
SHORT = 64                      # held samples of the determinism runs


# FIGURES

def sine(count=snr.SAMPLES, cycles=snr.CYCLES, peak=50.0):
    return peak * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def regression(values, count=snr.SAMPLES, cycles=snr.CYCLES, harmonics=snr.HARMONICS):
    """Signal power and noise power by least squares in time: DC, the sine and its harmonics fitted, the rest noise."""
    k = np.arange(count)
    columns = [np.ones(count)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * cycles * k / count), np.sin(2 * np.pi * order * cycles * k / count)]
    basis = np.array(columns).T
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return (coefficients[1] ** 2 + coefficients[2] ** 2) / 2, residual @ residual / (count - basis.shape[1])


def test_figures_against_a_least_squares_fit():
    rng = np.random.default_rng(7)
    values = sine() + 0.3 * rng.standard_normal(snr.SAMPLES) + 0.2 * sine(cycles=3 * snr.CYCLES % snr.SAMPLES)
    snr_db, noise_na, _ = snr.figures(values)
    signal, noise_power = regression(values)
    assert noise_na == pytest.approx(math.sqrt(noise_power) * 1e3, rel=1e-9)
    assert snr_db == pytest.approx(10 * math.log10(signal / noise_power), abs=1e-9)


def test_figures_of_a_known_noise():
    rng = np.random.default_rng(3)
    sigma_ua = 0.4
    snr_db, noise_na, interval = snr.figures(sine() + sigma_ua * rng.standard_normal(snr.SAMPLES))
    assert noise_na == pytest.approx(sigma_ua * 1e3, rel=0.15)
    assert snr_db == pytest.approx(20 * math.log10(50 / math.sqrt(2) / sigma_ua), abs=1.2)
    assert interval == pytest.approx(10 * math.log10(1 + math.sqrt(2 / 235)), rel=1e-9)


def test_harmonics_and_dc_are_not_noise_but_a_spur_is():
    clean = sine() + 3.0 + 0.5 * sine(cycles=2 * snr.CYCLES) + 0.5 * sine(cycles=10 * snr.CYCLES % snr.SAMPLES)
    rng = np.random.default_rng(5)
    floor = 1e-3 * rng.standard_normal(snr.SAMPLES)
    _, quiet_na, _ = snr.figures(clean + floor)
    _, spur_na, _ = snr.figures(clean + floor + 0.5 * sine(cycles=5))
    assert quiet_na < 2
    assert spur_na > 100


def test_noise_bins_leave_out_folded_harmonics():
    bins = snr.noise_bins(64, 13, 10)
    left_out = {0} | {order * 13 % 64 for order in range(1, 11)} | {-order * 13 % 64 for order in range(1, 11)}
    assert set(bins) == set(range(64)) - left_out
    assert len(snr.noise_bins()) == 235


@pytest.mark.parametrize("count, cycles", [(256, 16), (16, 13)])
def test_noise_bins_refuse_a_bad_record(count, cycles):
    with pytest.raises(SimulationError):
        snr.noise_bins(count, cycles)


def test_figures_refuse_a_wrong_count_or_no_noise():
    with pytest.raises(SimulationError, match="255 held samples"):
        snr.figures(sine()[:-1])
    with pytest.raises(SimulationError, match="no noise"):
        snr.figures(np.zeros(snr.SAMPLES))


# COMPLETENESS AND THE SHARE CUT

@pytest.mark.parametrize("gate, held, fails", [
    (1.1999, 1.0, False), (1.2001, 1.0, True), (1.0, 0.8001, False), (1.0, 0.7999, True),
    (0.7999, 1.0, True), (1.0, 1.2001, True), (float("nan"), 1.0, True),
])
def test_completeness_limit(gate, held, fails):
    if fails:
        with pytest.raises(SimulationError, match="of the .noise"):
            snr.check_complete(gate, held)
    else:
        snr.check_complete(gate, held)


def fake_estimate(held_shares, gate_shares):
    """An estimate of len(shares) groups with the given shares of the held and of the gate noise power."""
    frequency = np.geomspace(1e3, 1e9, 121)
    width = noise.integrate(frequency, np.ones(len(frequency)))
    gate = np.array([np.full(len(frequency), share / width) for share in gate_shares])
    parts = [{"thermal": {"held": share, "sampled": share, "hold": 0.0},
              "flicker": {"held": 0.0, "sampled": 0.0, "hold": 0.0}} for share in held_shares]
    groups = [noise.Group(f"key{index}", f"g{index}", (), (f"a{index}", f"b{index}")) for index in range(len(held_shares))]
    result = noise.Estimate("tt", groups, frequency, -4e-4, -1.0, gate.sum(axis=0),
                            {"thermal": gate, "flicker": np.zeros_like(gate)},
                            {"thermal": np.zeros_like(gate), "flicker": np.zeros_like(gate)},
                            np.ones((len(groups) + 1, len(frequency)), dtype=complex),
                            np.ones((len(groups) + 1, len(frequency)), dtype=complex), "xdut.xcore.x", parts)
    return result


@pytest.mark.parametrize("shares, picked", [
    ([0.0101, 0.9899], [0, 1]), ([0.0099, 0.9901], [1]), ([0.9899, 0.0101], [0, 1]), ([0.9901, 0.0099], [0]),
])
def test_share_cut_on_the_held_noise(shares, picked):
    gate = [0.0, 1.0] if shares[1] > shares[0] else [1.0, 0.0]
    assert snr.chosen(fake_estimate(shares, gate)) == picked


@pytest.mark.parametrize("shares, picked", [([0.0101, 0.9899], [0, 1]), ([0.0099, 0.9901], [1]), ([0.9901, 0.0099], [0])])
def test_share_cut_on_the_gate_noise(shares, picked):
    held = [0.0, 1.0] if picked == [1] else [1.0, 0.0]
    assert snr.chosen(fake_estimate(held, shares)) == picked


def test_lumped_source_keeps_the_gate_power_of_each_part():
    result = fake_estimate([0.5, 0.3, 0.2], [0.5, 0.3, 0.2])
    result.gate_psd["flicker"] = result.gate_psd["thermal"] * 1e4 / result.frequency
    reach = np.full(len(result.frequency), 2e3, dtype=complex)
    result.sample_gains[-1] = reach
    fit = snr.lumped(result, [1, 2])
    density = noisesrc.psd(fit, result.frequency, "thermal") * abs(reach[0]) ** 2
    expected = noise.integrate(result.frequency, result.gate_psd["thermal"][[1, 2]].sum(axis=0))
    assert noise.integrate(result.frequency, density) == pytest.approx(expected, rel=1e-9, abs=0)
    flicker = noisesrc.psd(fit, result.frequency, "flicker") * abs(reach[0]) ** 2
    expected = noise.integrate(result.frequency, result.gate_psd["flicker"][[1, 2]].sum(axis=0))
    assert noise.integrate(result.frequency, flicker) == pytest.approx(expected, rel=1e-9)


def filtered_estimate(spoiled_below):
    """Group 0 behind a 50 kHz pole, its density read three times too high where its reach is under spoiled_below."""
    result = fake_estimate([0.5, 0.5], [0.5, 0.5])
    frequency = result.frequency
    transfer = 1 / (1 + 1j * frequency / 5e4)
    reach = np.abs(transfer) ** 2
    density = 1e-24 * np.where(reach < spoiled_below, 3.0, 1.0)
    result.sample_gains[0] = transfer
    result.hold_gains[0] = transfer
    result.gate_psd["thermal"][0] = density * reach
    result.output_psd["thermal"][0] = density * reach
    return result


def test_density_far_behind_a_filter_is_not_fitted():
    fit = snr.sources(filtered_estimate(0.5 * snr.READ_RANGE))[0][3]
    assert fit.white == pytest.approx(1e-24, rel=1e-6, abs=0)


def test_density_within_the_read_range_is_fitted():
    with pytest.raises(SimulationError, match="no noise source for g0"):
        snr.sources(filtered_estimate(2 * snr.READ_RANGE))


def test_a_spectrum_that_no_fit_describes_writes_no_source(tmp_path, monkeypatch, capsys):
    result = fake_estimate([0.5, 0.5], [0.5, 0.5])
    rising = np.linspace(1.0, 2.0, len(result.frequency))
    result.gate_psd["thermal"] = result.gate_psd["thermal"] * rising
    monkeypatch.setattr(noise, "estimate", lambda *args, **kwargs: result)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", op.NETLIST)):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "header.spice").write_text("* header\n")
    assert snr.main(["--samples", str(SHORT)]) == 1
    assert "no noise source for g0" in capsys.readouterr().err
    assert not (tmp_path / "noise_table.txt").exists()


# HELD SAMPLES

def test_held_samples_of_a_missing_or_short_file(tmp_path):
    with pytest.raises(SimulationError, match="no waveform file"):
        snr.held_samples(tmp_path / "none.txt", 1.8)
    path = tmp_path / "short.txt"
    rows = [f"{t * 1e-9:.6e} {1.8 if (t % 200) < 100 else 0.0} 0 0" for t in range(0, 2000)]
    path.write_text("time v(clk) i(vout) v(level)\n" + "\n".join(rows) + "\n")
    with pytest.raises(SimulationError, match="whole periods"):
        snr.held_samples(path, 1.8, 16)
    path.write_text("time v(clk) i(vout) v(level)\n1e-9 x 0 0\n")
    with pytest.raises(SimulationError):
        snr.held_samples(path, 1.8)


# BENCH ON THE SCHEMATIC

def bench(tmp_path, name, seed, samples):
    corner = next(corner for corner in load_corners(op.CONFIGURATION) if corner.name == "tt")
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(corner_header(op.KIT, corner))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8",
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(op.NETLIST), SIGNOFF_SEED="")
    done = subprocess.run([sys.executable, "-m", "benches.snr", "--seed", str(seed), "--samples", str(samples)],
                          cwd=op.ROOT, env=environment, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            figures[words[0]] = words[1]
    return figures


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    work = tmp_path_factory.mktemp("snr")
    cases = {"first": (1, SHORT), "again": (1, SHORT), "other": (2, SHORT), "full": (1, snr.SAMPLES)}
    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        futures = {name: pool.submit(bench, work, name, seed, samples) for name, (seed, samples) in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def test_same_seed_same_snr_and_another_seed_another(benches):
    assert benches["first"]["snr_db"] == benches["again"]["snr_db"]
    assert benches["first"]["noise_na"] == benches["again"]["noise_na"]
    assert benches["first"]["snr_db"] != benches["other"]["snr_db"]


def test_bench_agrees_with_the_estimate(benches):
    full = benches["full"]
    gap = float(full["snr_db"]) - float(full["estimate_snr_db"])
    assert abs(gap) <= AGREEMENT_DB, f"snr bench {full['snr_db']} dB against the estimate {full['estimate_snr_db']} dB"
