import math
import re
from pathlib import Path

import numpy as np
import pytest

from almsi import montecarlo
from almsi.cli import main
from almsi.kits import load_corners
from almsi.montecarlo import MonteCarloError, Sample, pair_checks, plan, row_counts, run, statistics, worst
from almsi.ngspice import bench_deck, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "si_cell_sky130"
TEMPLATE = ROOT / "templates" / "si_cell.sp.j2"
CONFIGURATION = ROOT / "signoff" / "si_cell.toml"
PAIRS = ("benches.mismatch:pairs",)
FAKE = ("montecarlo_benches:error", "montecarlo_benches:supply")
ROWS = {"error": {"figure": "error.error_pct", "max": 0.5}, "floor": {"figure": "error.floor", "min": 1.0}}


def pairs_plan(samples=48, seed=1):
    return plan(DESIGN, TEMPLATE, CONFIGURATION, "tt", samples, seed, PAIRS)


@pytest.fixture(scope="module")
def pair_samples(tmp_path_factory):
    """48 samples of the pairs bench, the small deck of the Monte Carlo: one operating point each."""
    work = tmp_path_factory.mktemp("pairs")
    return run(pairs_plan(), list(range(1, 49)), work, 4)


# SEEDS AND RUNS

def test_sample_seed_depends_on_run_seed_and_index_only():
    seeds = {montecarlo.sample_seed(run_seed, index) for run_seed in (0, 1, 2) for index in range(1, 101)}
    assert len(seeds) == 300
    assert montecarlo.sample_seed(1, 7) == montecarlo.sample_seed(1, 7)
    assert all(1 <= seed < 2**31 for seed in seeds)


def test_a_sample_alone_equals_the_same_sample_in_a_batch(pair_samples, tmp_path):
    alone = run(pairs_plan(), [3], tmp_path, 1)[0]
    assert alone.seed == pair_samples[2].seed
    assert alone.figures == pair_samples[2].figures


def test_two_samples_differ(pair_samples):
    first, second = pair_samples[0].figures, pair_samples[1].figures
    assert first["pairs.j_ref_mismatch_pct"] != second["pairs.j_ref_mismatch_pct"]
    assert first["pairs.m1_replica_dvt_mv"] != second["pairs.m1_replica_dvt_mv"]


def test_every_bench_of_a_sample_draws_the_same_devices(tmp_path):
    """The supply deck and the pairs deck of one sample give each device the same threshold shift."""
    corner = {corner.name: corner for corner in load_corners(CONFIGURATION)}["tt"]
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(pairs_plan().netlist_text)
    devices = {"xm1_0": "pfet", "xmr_2": "pfet", "xj_3": "nfet", "xmb1": "nfet", "xnor1na": "nfet"}
    probes = "\n".join(
        f"let {name}_shift = @m.xdut.{'xdriver' if name.startswith('xnor') else 'xcore'}.{name}"
        f".msky130_fd_pr__{model}_01v8[delvto]\nprint {name}_shift" for name, model in devices.items())
    control = f".control\nop\n{probes}\n.endc\n.end\n"
    seed = montecarlo.sample_seed(1, 5)

    supply = bench_deck(ROOT / "benches" / "supply.sp", corner, "sky130A", netlist, seed=seed)
    supply = supply[: supply.index(".tran")] + control
    from benches.mismatch import pairs_deck
    pairs = pairs_deck(corner, netlist, "sky130A", seed)
    pairs = pairs[: pairs.index(".control")] + control
    wanted = [f"{name}_shift" for name in devices]
    first = run_deck(supply, tmp_path, "supply", 120, kit="sky130A", expect=wanted)
    second = run_deck(pairs, tmp_path, "pairs", 120, kit="sky130A", expect=wanted)
    assert first == second
    assert len({first[name] for name in wanted}) == len(wanted)


def test_report_is_the_same_for_the_same_seed(pair_samples, tmp_path):
    again = run(pairs_plan(8), list(range(1, 9)), tmp_path, 3)
    text = montecarlo.markdown(pairs_plan(8), again, "almsi montecarlo", "abc1234")
    assert text == montecarlo.markdown(pairs_plan(8), pair_samples[:8], "almsi montecarlo", "abc1234")
    assert montecarlo.csv_text(again) == montecarlo.csv_text(pair_samples[:8])


# PAIRS AGAINST EQ. 57

def test_pair_sigma_against_eq_57_by_hand(pair_samples):
    """Sigma of the current mismatch over 48 samples against A_Vt (gm/ID) / sqrt(WL), worked here from the
    kit's constants: 3.356 mV um a device for nfet_01v8 and 5.856 for pfet_01v8, sqrt(2) more for a pair."""
    checks = {check["pair"]: check for check in pair_checks(pair_samples)}
    j = checks["j_ref"]
    area = 2 / (1 / (10 * 12 * 2) + 1 / (12 * 2))
    hand = j["gm_id"] * 3.356e-3 * math.sqrt(2) / math.sqrt(area) * 100
    assert j["predicted_pct"] == pytest.approx(hand, rel=1e-3)
    assert j["sigma_pct"] == pytest.approx(hand, rel=0.3)

    m1 = checks["m1_replica"]
    area = 2 / (1 / (7 * 5 * 0.5) + 1 / (4 * 5 * 0.5))
    hand = m1["gm_id"] * 5.856e-3 * math.sqrt(2) / math.sqrt(area) * 100
    assert m1["predicted_pct"] == pytest.approx(hand, rel=1e-3)
    assert m1["sigma_pct"] == pytest.approx(hand, rel=0.3)


def test_mirror_mismatch_from_currents_against_the_threshold_reading(pair_samples):
    """A second reading of J against its reference: gm/ID times the threshold difference of the same samples."""
    ratio = np.array([sample.figures["pairs.j_ref_mismatch_pct"] for sample in pair_samples])
    shift = np.array([sample.figures["pairs.j_ref_dvt_mv"] * sample.figures["pairs.j_ref_gm_id"] / 10
                      for sample in pair_samples])
    assert np.std(ratio, ddof=1) == pytest.approx(np.std(shift, ddof=1), rel=0.1)
    assert np.corrcoef(ratio, -shift)[0, 1] > 0.9


def test_pair_check_by_hand():
    """gm/ID 10, A_Vt 10 mV um and two 16 um2 sides: coefficient 0.1 um, sigma 0.1 / 4 = 2.5 %."""
    samples = [Sample(index, index, {"pairs.p_mismatch_pct": value, "pairs.p_gm_id": 10.0,
                                     "pairs.p_area_a_um2": 16.0, "pairs.p_area_b_um2": 16.0,
                                     "pairs.p_a_vt_mvum": 10.0}) for index, value in enumerate([-3.0, 0.5, 2.5], 1)]
    check = pair_checks(samples)[0]
    assert check["predicted_pct"] == pytest.approx(2.5)
    assert check["sigma_pct"] == pytest.approx(np.std([-3.0, 0.5, 2.5], ddof=1))
    assert check["within"] == 1
    assert check["probability"] == pytest.approx(math.erf(0.01 / (math.sqrt(2) * 0.025)))


def test_pair_check_without_its_inputs_fails():
    samples = [Sample(index, index, {"pairs.p_mismatch_pct": float(index)}) for index in (1, 2)]
    with pytest.raises(MonteCarloError, match="p_gm_id"):
        pair_checks(samples)


# STATISTICS

@pytest.mark.parametrize("values, low, high, expected", [
    ([0.2, 0.7], None, 0.5, (0.7, 1)),
    ([0.7, 0.2], None, 0.5, (0.7, 0)),
    ([0.2, 0.7], 0.1, None, (0.2, 0)),
    ([0.7, 0.2], 0.1, None, (0.2, 1)),
    ([-3.0, 2.0], None, None, (-3.0, 0)),
    ([2.0, -3.0], None, None, (-3.0, 1)),
])
def test_worst_in_both_orders(values, low, high, expected):
    assert worst(values, low, high) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MonteCarloError):
        worst([], None, 0.5)


def test_statistics_by_hand():
    samples = [Sample(index, index, {"error.error_pct": value}) for index, value in enumerate([0.1, 0.2, 0.3, 0.6], 1)]
    entry = statistics(samples, ROWS)[0]
    assert entry["mean"] == pytest.approx(0.3)
    assert entry["sigma"] == pytest.approx(math.sqrt((0.04 + 0.01 + 0 + 0.09) / 3))
    assert (entry["worst"], entry["worst_sample"]) == (0.6, 4)


def test_a_value_just_past_a_limit_breaks_the_row():
    samples = [Sample(1, 1, {"error.error_pct": 0.5, "error.floor": 1.0}),
               Sample(2, 2, {"error.error_pct": 0.5000001, "error.floor": 0.9999999}),
               Sample(3, 3, {}, failure="supply: ngspice failed")]
    counts = {name: (past, failed) for name, _, _, _, past, failed in row_counts(samples, ROWS)}
    assert counts == {"error": (1, 1), "floor": (1, 1)}


# BAD INPUT

@pytest.mark.parametrize("samples", [1, 0, -4, True, 2.5])
def test_too_few_samples_fail(samples):
    with pytest.raises(MonteCarloError, match="at least 2"):
        plan(DESIGN, TEMPLATE, CONFIGURATION, "tt", samples, 1, PAIRS)


def test_a_folder_without_a_sizing_file_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no sizing file"):
        plan(tmp_path, TEMPLATE, CONFIGURATION, "tt", 8, 1, PAIRS)


def test_a_garbled_sizing_file_fails(tmp_path):
    (tmp_path / "sizing.yaml").write_text("values: [1, 2\n")
    with pytest.raises(MonteCarloError, match="not valid YAML"):
        plan(tmp_path, TEMPLATE, CONFIGURATION, "tt", 8, 1, PAIRS)


def test_an_unknown_kit_fails(tmp_path):
    (tmp_path / "sizing.yaml").write_text("kit: nokit\nvalues:\n  m1_w: 5\n")
    with pytest.raises(MonteCarloError, match="nokit"):
        plan(tmp_path, TEMPLATE, CONFIGURATION, "tt", 8, 1, PAIRS)


def test_a_kit_without_mismatch_models_fails(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.param mc_mm_switch=0\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(MonteCarloError, match="no mismatch models for process tt"):
        plan(DESIGN, TEMPLATE, CONFIGURATION, "tt", 8, 1, PAIRS)


def test_an_unknown_corner_fails():
    with pytest.raises(MonteCarloError, match="no corner tt_hot"):
        plan(DESIGN, TEMPLATE, CONFIGURATION, "tt_hot", 8, 1, PAIRS)


@pytest.mark.parametrize("bench", ["benches.mismatch", "benches.mismatch:nothing", "nomodule:pairs"])
def test_an_unknown_bench_fails(bench):
    with pytest.raises(MonteCarloError, match="bench"):
        plan(DESIGN, TEMPLATE, CONFIGURATION, "tt", 8, 1, (bench,))


def test_bad_input_fails_on_the_command_line_before_any_run(tmp_path, capsys):
    assert main(["montecarlo", str(tmp_path), "--samples", "8", "--seed", "1", "--work", str(tmp_path / "work")]) == 2
    assert "no sizing file" in capsys.readouterr().err
    assert main(["montecarlo", str(DESIGN), "--samples", "1", "--seed", "1", "--work", str(tmp_path / "work")]) == 2
    assert not (tmp_path / "work").exists()


# FAILED SAMPLES

def test_a_failed_sample_is_reported_with_its_log_and_counted(tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(CASES))
    chosen = plan(DESIGN, TEMPLATE, CONFIGURATION, "tt", 12, 4, FAKE)
    samples = run(chosen, list(range(1, 13)), tmp_path, 2)
    failed = [sample for sample in samples if sample.seed % 3 == 0]
    assert failed and len(samples) == 12
    assert all(sample.failure and "supply.log" in sample.failure for sample in failed)

    text = montecarlo.markdown(chosen, samples, "almsi montecarlo", "abc1234")
    assert f"{12 - len(failed)} samples finished and {len(failed)} failed" in text
    for sample in failed:
        assert re.search(rf"^- sample {sample.index} \(seed {sample.seed}\): supply: .*supply\.log", text, re.M)
    row = re.search(r"^\| error \| error\.error_pct \| <= 0\.5 \| (\d+) of 12 \| (\d+) \|$", text, re.M)
    assert row is not None and int(row[2]) == len(failed)
    assert montecarlo.csv_text(samples).count(",failed,") == len(failed)
