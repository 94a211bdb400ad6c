import os
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from almsi.kits import load_corners, load_rows
from almsi.ngspice import SimulationError, bench_deck, run_deck
from benches import op, phases

ROOT = op.ROOT
RECORDED = ROOT / "tests" / "cases" / "phases_tt"
VDD = 1.8
NS = 1e-9


# SYNTHETIC DRIVER WAVEFORMS

def ramp(time, start, rise_ns, rising):
    """A linear edge of rise_ns from one rail to the other, starting at start."""
    fraction = np.clip((time - start) / (rise_ns * NS), 0, 1)
    return VDD * (fraction if rising else 1 - fraction)


def waveforms(period_ns=200, cycles=3, edges=None):
    """Clock and driver outputs whose edges sit at the given delays (ns) after each clock edge.

    The first clock edge comes 10 ns after the settling time, so that every cycle is measured.
    """
    timing = {
        "rise": {"phi2": 0.1, "phi2_b": 0.15, "phi1_b": 0.6, "phi1": 0.65, "phi1_gate": 0.9, "phi1_dummy": 1.2},
        "fall": {"phi1_gate": 0.1, "phi1_dummy": 0.6, "phi1_b": 1.0, "phi1": 1.05, "phi2": 1.6, "phi2_b": 1.65},
    }
    for sense, changes in (edges or {}).items():
        timing[sense].update(changes)
    first = phases.SETTLE_NS + 10
    time = np.arange(0, (first + cycles * period_ns + 10) * NS, 0.001 * NS)
    half = period_ns / 2
    clock = np.zeros_like(time)
    # the driver's sense: on rising clk phi1, phi1_gate rise and phi2 falls; the complements move the other way
    rises_on_clock = {"phi1": True, "phi1_b": False, "phi1_gate": True, "phi1_dummy": False, "phi2": False, "phi2_b": True}
    waves = {name: np.full_like(time, 0.0 if rises_on_clock[name] else VDD) for name in rises_on_clock}
    for cycle in range(cycles):
        up = (first + cycle * period_ns) * NS
        down = up + half * NS
        clock = np.where(time >= up, ramp(time, up, 0.05, True), clock)
        clock = np.where(time >= down, ramp(time, down, 0.05, False), clock)
        for name, rising in rises_on_clock.items():
            start = up + timing["rise"][name] * NS
            waves[name] = np.where(time >= start, ramp(time, start, 0.1, rising), waves[name])
            start = down + timing["fall"][name] * NS
            waves[name] = np.where(time >= start, ramp(time, start, 0.1, not rising), waves[name])
    table = {"time": time, "v(clk)": clock}
    table.update({f"v(xdut.{name})": wave for name, wave in waves.items()})
    return table


def gap_bounds():
    rows = load_rows(op.LIMITS).values()
    return {row["figure"].removeprefix("phases."): row["min"] for row in rows if row["figure"].startswith("phases.")}


def test_gaps_of_the_nominal_sequence():
    found = phases.least(phases.gaps(waveforms(), VDD))
    # output off when phi2_b is over 90% (0.15 + 0.09), input on when phi1_b is under 90% (0.6 + 0.01)
    assert found["out_in_gap_ns"] == pytest.approx(0.61 - 0.24, abs=0.002)
    assert found["in_out_gap_ns"] == pytest.approx(1.61 - 1.14, abs=0.002)
    assert found["gate_dummy_gap_ns"] == pytest.approx(0.61 - 0.19, abs=0.002)
    assert found["gate_input_gap_ns"] == pytest.approx(1.01 - 0.19, abs=0.002)


# Each figure's later event comes 0.01 ns into the named edges, and its earlier event sits at the time given.
LATER_EVENTS = {
    "out_in_gap_ns": ("rise", ("phi1", "phi1_b"), 0.24),
    "in_out_gap_ns": ("fall", ("phi2", "phi2_b"), 1.14),
    "gate_dummy_gap_ns": ("fall", ("phi1_dummy",), 0.19),
    "gate_input_gap_ns": ("fall", ("phi1", "phi1_b"), 0.19),
}


def test_every_gap_has_a_bound():
    assert sorted(gap_bounds()) == sorted(LATER_EVENTS)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("figure", sorted(LATER_EVENTS))
def test_a_gap_just_either_side_of_its_bound(figure, side):
    gap = gap_bounds()[figure] + side * 0.001
    sense, names, earlier = LATER_EVENTS[figure]
    found = phases.least(phases.gaps(waveforms(edges={sense: {name: earlier + gap - 0.01 for name in names}}), VDD))
    assert found[figure] == pytest.approx(gap, abs=0.0002)
    assert (found[figure] >= gap_bounds()[figure]) == (side > 0)


def test_dummy_before_the_gate_switch_gives_a_negative_gap():
    found = phases.least(phases.gaps(waveforms(edges={"fall": {"phi1_gate": 0.6, "phi1_dummy": 0.1}}), VDD))
    assert found["gate_dummy_gap_ns"] == pytest.approx(0.11 - 0.69, abs=0.002)


# RISING CLOCK EDGE, BOTH ORDERS

@pytest.mark.parametrize("phi2, phi2_b", [(0.1, 0.5), (0.5, 0.1)])
def test_output_switch_is_off_only_when_both_gates_are(phi2, phi2_b):
    found = phases.least(phases.gaps(waveforms(edges={"rise": {"phi2": phi2, "phi2_b": phi2_b}}), VDD))
    later = max(phi2 + 0.09, phi2_b + 0.09)
    assert found["out_in_gap_ns"] == pytest.approx(0.61 - later, abs=0.002)


@pytest.mark.parametrize("phi1, phi1_b", [(0.6, 0.9), (0.9, 0.6)])
def test_input_switch_turns_on_as_soon_as_either_gate_is(phi1, phi1_b):
    found = phases.least(phases.gaps(waveforms(edges={"rise": {"phi1": phi1, "phi1_b": phi1_b}}), VDD))
    earlier = min(phi1 + 0.01, phi1_b + 0.01)
    assert found["out_in_gap_ns"] == pytest.approx(earlier - 0.24, abs=0.002)


# FALLING CLOCK EDGE, BOTH ORDERS

@pytest.mark.parametrize("phi1, phi1_b", [(1.05, 1.35), (1.35, 1.05)])
def test_input_switch_is_off_only_when_both_gates_are(phi1, phi1_b):
    found = phases.least(phases.gaps(waveforms(edges={"fall": {"phi1": phi1, "phi1_b": phi1_b}}), VDD))
    later = max(phi1 + 0.09, phi1_b + 0.09)
    assert found["in_out_gap_ns"] == pytest.approx(1.61 - later, abs=0.002)


@pytest.mark.parametrize("phi2, phi2_b", [(1.6, 1.9), (1.9, 1.6)])
def test_output_switch_is_on_as_soon_as_either_gate_is(phi2, phi2_b):
    found = phases.least(phases.gaps(waveforms(edges={"fall": {"phi2": phi2, "phi2_b": phi2_b}}), VDD))
    earlier = min(phi2 + 0.01, phi2_b + 0.01)
    assert found["in_out_gap_ns"] == pytest.approx(earlier - 1.14, abs=0.002)


@pytest.mark.parametrize("phi1, phi1_b", [(1.0, 1.3), (1.3, 1.0)])
def test_input_switch_leaves_full_on_as_soon_as_either_gate_moves(phi1, phi1_b):
    """phi1 under 90% or phi1_b over 10% of VDD, 0.01 ns into its edge."""
    found = phases.least(phases.gaps(waveforms(edges={"fall": {"phi1": phi1, "phi1_b": phi1_b}}), VDD))
    earlier = min(phi1 + 0.01, phi1_b + 0.01)
    assert found["gate_input_gap_ns"] == pytest.approx(earlier - 0.19, abs=0.002)


def test_input_switch_opening_before_the_gate_switch_gives_a_negative_gate_input_gap():
    """phi1 falls 0.1 ns before the gate switch is off and phi1_b rises 0.1 ns after it."""
    edges = {"fall": {"phi1_gate": 0.3, "phi1": 0.29, "phi1_b": 0.49}}
    found = phases.least(phases.gaps(waveforms(edges=edges), VDD))
    assert found["gate_input_gap_ns"] == pytest.approx(0.30 - 0.39, abs=0.002)


# FAULTS

def test_least_takes_the_smallest_cycle_in_both_orders():
    assert phases.least({"gate_dummy_gap_ns": [0.12, 0.3, 0.2]})["gate_dummy_gap_ns"] == 0.12
    assert phases.least({"gate_dummy_gap_ns": [0.2, 0.3, 0.12]})["gate_dummy_gap_ns"] == 0.12


def test_a_signal_that_never_switches_fails():
    waves = waveforms()
    waves["v(xdut.phi1_dummy)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(phases.PhaseError, match="crossing"):
        phases.gaps(waves, VDD)


def test_too_few_cycles_fail():
    waves = waveforms(cycles=1)
    with pytest.raises(phases.PhaseError, match="at least two"):
        phases.gaps(waves, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(phases.PhaseError, match="no waveform"):
        phases.read_waves(tmp_path / "phases.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "phases.txt"
    header = " ".join(("time",) + phases.SIGNALS)
    path.write_text(header + "\n" + "\n".join("1e-9 0.1 0.2 0.3 x 0.5 0.6 0.7 0.8" for _ in range(20)) + "\n")
    with pytest.raises(phases.PhaseError):
        phases.read_waves(path)


def test_waveform_without_a_column_fails(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("time v(clk)\n" + "\n".join(f"{index}e-9 0.0" for index in range(20)) + "\n")
    with pytest.raises(phases.PhaseError, match="no column"):
        phases.read_waves(path)


# THE RECORDED TT WAVEFORM

def recorded_figures():
    with open(RECORDED / "figures.toml", "rb") as file:
        return tomllib.load(file)


def post_script(folder, environment):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "phases.py")],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=120,
    )


def test_main_on_the_recorded_waveform(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(RECORDED))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert phases.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    full = recorded_figures()
    assert sorted(printed) == sorted(full)
    for name, values in full.items():
        assert float(printed[name]) == pytest.approx(min(values), abs=0.002)


def test_the_settling_edge_is_not_measured():
    found = phases.gaps(phases.read_waves(RECORDED / "phases.txt"), VDD)

    # The rise at 20 ns lies in the settling time, which leaves the rises at 220, 420 and 620 ns and the falls at 120 to 720 ns.
    assert len(found["out_in_gap_ns"]) == 3
    assert [len(found[name]) for name in ("in_out_gap_ns", "gate_dummy_gap_ns", "gate_input_gap_ns")] == [4, 4, 4]

    for name, values in recorded_figures().items():
        assert found[name] == pytest.approx(values, abs=0.002)


@pytest.mark.parametrize("value", [None, ""])
@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_main_without_a_setting_fails(tmp_path, name, value):
    # A good waveform is placed in the starting folder, because signoff starts the script in the project root.
    shutil.copy(RECORDED / "phases.txt", tmp_path)
    environment = {key: text for key, text in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(RECORDED), SIGNOFF_VDD="1.8")
    if value is None:
        del environment[name]
    else:
        environment[name] = value
    result = post_script(tmp_path, environment)
    assert result.returncode != 0
    assert f"phases: {name} is not set" in result.stderr
    assert result.stdout == ""


def test_main_with_a_garbled_supply_fails():
    environment = dict(os.environ, SIGNOFF_DIR=str(RECORDED), SIGNOFF_VDD="1.8V")
    result = post_script(ROOT, environment)
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not a number" in result.stderr


# THE DRIVER ON THE SCHEMATIC

def uniform_first(time, wave, level, rising, start, stop):
    """A second search: resample on a 1 ps grid and take the first sample past the level."""
    grid = np.arange(start, stop, 1e-12)
    values = np.interp(grid, time, wave)
    past = values >= level if rising else values < level
    if not past.any() or past[0]:
        raise AssertionError("no crossing in the window")
    return grid[np.argmax(past)]


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    corner = next(corner for corner in load_corners(op.LIMITS) if corner.name == "tt")
    work = tmp_path_factory.mktemp("phases")
    run_deck(bench_deck(ROOT / "benches/phases.sp", corner, "sky130A", ROOT / "cells/si_cell.spice"), work, "tt", op.TIMEOUT_S, kit="sky130A")
    return phases.read_waves(work / "tt" / "phases.txt"), corner.vdd


def test_gate_dummy_gap_against_a_second_crossing_search(typical_run):
    waves, vdd = typical_run
    found = phases.gaps(waves, vdd)["gate_dummy_gap_ns"]
    time = waves["time"]
    edges = [moment for moment, rising in phases.clock_edges(time, waves["v(clk)"], vdd) if not rising and moment >= phases.SETTLE_NS * 1e-9]
    assert len(edges) == len(found) >= 2
    for edge, gap in zip(edges, found):
        stop = edge + 50e-9
        gate_off = uniform_first(time, waves["v(xdut.phi1_gate)"], 0.1 * vdd, False, edge, stop)
        dummy_on = uniform_first(time, waves["v(xdut.phi1_dummy)"], 0.1 * vdd, True, edge, stop)
        assert gap == pytest.approx((dummy_on - gate_off) * 1e9, abs=0.005)


def test_a_deck_without_a_body_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* title only\n")
    corner = load_corners(op.LIMITS)[0]
    with pytest.raises(SimulationError, match="title line"):
        bench_deck(deck, corner, "sky130A", ROOT / "cells/si_cell.spice")
