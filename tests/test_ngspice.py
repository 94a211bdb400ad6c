from pathlib import Path

import pytest

from almsi.kits import corner_header
from almsi.ngspice import SimulationError, SimulationTimeout, parse_measurements, run_deck

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / name).read_text()


# PARSING

def test_parse_meas_and_print_lines():
    text = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vg150               =  3.732441e-01
tmax                =  1.000000e+00 at=  9.856000e-09
avg                 =  1.000000e+00 from=  1.000000e-09 to=  5.056000e-09
I_Out = 1.23e-05
v(mid) = 1.200000e+00
gain = 2.5e+01,0.000000e+00
Total elapsed time (seconds) = 0.008
Stack = 0 bytes.
"""
    assert parse_measurements(text) == {
        "vg150": pytest.approx(0.3732441),
        "tmax": 1.0,
        "avg": 1.0,
        "i_out": pytest.approx(1.23e-05),
        "v(mid)": 1.2,
        "gain": 25.0,
    }


def test_parse_keeps_the_last_value_of_a_name():
    assert parse_measurements("gm = 1e-3\ngm = 2e-3\n") == {"gm": 2e-3}


def test_parse_leaves_a_failed_measure_out():
    text = " .meas tran tcross when v(mid)=5 rise=1 failed!\nvmax = 1.0\n"
    assert parse_measurements(text) == {"vmax": 1.0}


def test_parse_of_text_without_results_is_empty():
    assert parse_measurements("no results here\n\n  * a comment\n") == {}


@pytest.mark.parametrize("line", [
    "vg150 = 3.7x4e-01",
    "vg150 =",
    "vg150 = nan",
    "vg150 = 3.7e-01 volts",
    "gain = 2.5e+01,1.0e+00",
    "idd = 1e999",
])
def test_parse_refuses_a_garbled_value(line):
    with pytest.raises(SimulationError, match="line 2"):
        parse_measurements(f"vdd = 1.8\n{line}\n")


# RUNS

def test_divider_operating_point(tmp_path):
    results = run_deck(deck("divider_op.sp"), tmp_path, "divider_op", 60, expect=["imid"])
    assert results["v(mid)"] == pytest.approx(1.2)
    assert results["imid"] == pytest.approx(6e-4)
    assert (tmp_path / "divider_op" / "divider_op.log").is_file()
    assert "set num_threads=1" in (tmp_path / "divider_op" / ".spiceinit").read_text()


def test_divider_measures(tmp_path):
    results = run_deck(deck("divider_meas.sp"), tmp_path, "divider_meas", 60, expect=["vmid", "vin_half"])
    assert results["vmid"] == pytest.approx(1.2)
    assert results["vin_half"] == pytest.approx(0.9)


def test_each_run_has_its_own_folder(tmp_path):
    run_deck(deck("divider_op.sp"), tmp_path, "first", 60)
    run_deck(deck("divider_meas.sp"), tmp_path, "second", 60)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["first", "second"]


@pytest.mark.parametrize("name", ["../outside", "a/b", "", ".."])
def test_run_name_must_be_a_plain_folder(tmp_path, name):
    with pytest.raises(ValueError, match="plain folder name"):
        run_deck(deck("divider_op.sp"), tmp_path / "runs", name, 60)
    assert not (tmp_path / "runs").exists()


def test_missing_expected_result_fails(tmp_path):
    with pytest.raises(SimulationError, match="vout"):
        run_deck(deck("divider_meas.sp"), tmp_path, "divider_meas", 60, expect=["vmid", "vout"])


def test_syntax_error_fails_with_its_log(tmp_path):
    with pytest.raises(SimulationError) as caught:
        run_deck(deck("divider_syntax.sp"), tmp_path, "divider_syntax", 60)
    log = tmp_path / "divider_syntax" / "divider_syntax.log"
    assert caught.value.log == log
    assert str(log) in str(caught.value)
    assert "garbage" in log.read_text()


def test_failed_measure_fails(tmp_path):
    with pytest.raises(SimulationError, match="vin_high"):
        run_deck(deck("divider_failed_meas.sp"), tmp_path, "divider_failed_meas", 60)


def test_missing_include_fails(tmp_path):
    text = "missing include\n.include nowhere/models.spice\nR1 in 0 1k\n.op\n.end\n"
    with pytest.raises(SimulationError, match="include"):
        run_deck(text, tmp_path, "missing_include", 60)


def test_time_out_aborts_with_deck_and_log(tmp_path):
    with pytest.raises(SimulationTimeout) as caught:
        run_deck(deck("divider_slow.sp"), tmp_path, "divider_slow", 1)
    folder = tmp_path / "divider_slow"
    assert not isinstance(caught.value, SimulationError)
    assert caught.value.deck == folder / "divider_slow.sp"
    assert caught.value.log == folder / "divider_slow.log"
    assert "divider_slow.sp" in str(caught.value) and "divider_slow.log" in str(caught.value)
    assert caught.value.log.is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        run_deck(deck("divider_op.sp"), tmp_path, "divider_op", 60)


def test_ihp_kit_start_up_file_is_placed_beside_the_deck(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    text = "sg13g2 nmos diode\n" + corner_header("ihp-sg13g2", corner) + deck("ihp_nmos.sp")
    results = run_deck(text, tmp_path, "ihp_nmos", 60, kit="ihp-sg13g2", expect=["idrain"])
    assert "psp103" in (tmp_path / "ihp_nmos" / ".spiceinit").read_text()
    assert 1e-6 < results["idrain"] < 1e-3


def test_a_title_that_names_an_error_bench_is_no_error(tmp_path):
    text = "* transmission error: five levels\nR1 in 0 1k\nV1 in 0 1\n.control\nop\nprint v(in)\n.endc\n.end\n"
    assert run_deck(text, tmp_path, "titled", 60, expect=["v(in)"])["v(in)"] == 1.0


def test_an_error_after_the_title_still_fails(tmp_path):
    text = "* transmission error bench\nR1 in 0 1k\nV1 in 0 1\nX1 in 0 nothing\n.op\n.end\n"
    with pytest.raises(SimulationError):
        run_deck(text, tmp_path, "titled_broken", 60)
