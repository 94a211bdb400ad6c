import ast
import inspect
import math
from functools import cache
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad, solve_ivp, trapezoid
from scipy.optimize import brentq

from almsi import analytic

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

BOLTZMANN = 1.380649e-23
ROOM_K = 300.15

# M1 of si_cell, W/L = 40/0.5 um
MU_COX = 60e-6                 # A/V^2
MU = 0.0071                    # m^2/Vs
COX = 8.4e-3                   # F/m^2
WIDTH = 40e-6
LENGTH = 0.5e-6
VOV = 0.35
VDSAT = 0.35


# pytest.approx adds an absolute tolerance of 1e-12, which would pass any femtofarad or nanoampere
# figure, so every comparison here is relative only.
def near(expected, rel=1e-12):
    return pytest.approx(expected, rel=rel, abs=0)


# SETTLING, EQ. 2.23

def test_250_ppm_needs_about_eleven_and_a_half_time_constants():
    first = math.log(2 / 250e-6)
    expected = first + math.log(1 + first)

    assert analytic.settling_constants(250e-6) == near(expected)
    assert analytic.settling_constants(250e-6) == near(11.5, rel=0.03)
    assert analytic.sample_length(250e-6, 8e-9) == near(expected * 8e-9)


SPAN = 40.0                    # tau_d


@cache
def loop_error(damping):
    """Error of the sample loop of eq. 2.15 after a unit step, time in units of tau_d."""
    ratio = 1 / (4 * damping ** 2)              # tau_p / tau_d, eq. 2.18

    def derivative(time, state):
        return [state[1], (1 - state[0] - state[1]) / ratio]

    solution = solve_ivp(derivative, (0, SPAN), [0.0, 0.0], method="Radau", rtol=1e-11, atol=1e-14, dense_output=True)
    assert solution.success, solution.message
    return lambda time: 1 - solution.sol(time)[0]


def two_pole_error(damping, time):
    if damping == 1:
        return (1 + 2 * time) * np.exp(-2 * time)
    root = math.sqrt(1 - 1 / damping ** 2)
    slow = 2 * damping ** 2 * (root - 1)        # poles of eq. 2.19 times tau_d
    fast = -2 * damping ** 2 * (root + 1)
    return (fast * np.exp(slow * time) - slow * np.exp(fast * time)) / (fast - slow)


def last_exit(error, band):
    time = np.linspace(0, SPAN, 40001)
    outside = np.flatnonzero(np.abs(error(time)) >= band)
    assert outside.size and outside[-1] < time.size - 1, f"the loop is not inside {band} at {SPAN} tau_d"
    index = outside[-1]
    return brentq(lambda moment: abs(error(moment)) - band, time[index], time[index + 1], xtol=1e-13)


# Eq. 2.23 takes the step as a swing from -peak to +peak and the error against the peak, so a unit
# step is settled once its error stays inside half of the settling error.
def settled_after(damping, error):
    return last_exit(loop_error(damping), error / 2)


@pytest.mark.parametrize("damping", [1, 1.5, 3, 5])
def test_closed_form_of_the_loop_matches_the_solver(damping):
    time = np.linspace(0, SPAN, 4001)
    assert np.max(np.abs(loop_error(damping)(time) - two_pole_error(damping, time))) < 1e-9


def test_last_exit_takes_the_last_crossing_of_a_ringing_loop():
    error = loop_error(0.5)
    time = np.linspace(0, SPAN, 40001)
    first_inside = time[np.argmax(np.abs(error(time)) < 125e-6)]

    settled = last_exit(error, 125e-6)
    after = time[time > settled + 1e-6]

    assert settled > first_inside + 1
    assert np.all(np.abs(error(after)) < 125e-6)


def test_eleven_and_a_half_time_constants_is_the_critically_damped_loop():
    natural = settled_after(1, 250e-6) * 2      # omega_n = 2 / tau_d at K = 1
    assert natural == near(11.5, rel=0.005)


# Eq. 2.23 is the first step of the fixed-point solution of (1 + x) exp(-x) = error / 2, the
# critically damped loop with x in units of 1/omega_n. It therefore lies below the exact figure, by
# 1.3 to 2.5% over these errors, and the window is 3% wide. A factor of 2 either way, ln(1/error) in
# place of ln(2/error) or a dropped or rewritten second term is 8% or more off at 250 ppm.
WINDOW = 0.03
ERRORS = [1e-3, 250e-6, 1e-5]


def inside_window(constants, exact):
    return exact * (1 - WINDOW) <= constants <= exact


@pytest.mark.parametrize("error", ERRORS)
def test_sample_length_against_the_critically_damped_loop(error):
    constants = analytic.settling_constants(error)
    exact = settled_after(1, error) * 2
    assert inside_window(constants, exact), f"{constants:.4f} against {exact:.4f}"


WRONG_FORMS = {
    "doubled": lambda error: 2 * analytic.settling_constants(error),
    "halved": lambda error: analytic.settling_constants(error) / 2,
    "ln(1/error) in both terms": lambda error: math.log(1 / error) + math.log(1 + math.log(1 / error)),
    "ln(1/error) in the first term": lambda error: math.log(1 / error) + math.log(1 + math.log(2 / error)),
    "second term dropped": lambda error: math.log(2 / error),
    "second term ln(1 + 2/error)": lambda error: math.log(2 / error) + math.log(1 + 2 / error),
    "terms multiplied": lambda error: math.log(2 / error) * math.log(1 + math.log(2 / error)),
}


WRONG_READINGS = {
    "solver read in tau_d": lambda error: settled_after(1, error),
    "band not halved": lambda error: last_exit(loop_error(1), error) * 2,
}


@pytest.mark.parametrize("form", WRONG_FORMS)
def test_wrong_forms_of_eq_2_23_leave_the_window(form):
    failing = [error for error in ERRORS if not inside_window(WRONG_FORMS[form](error), settled_after(1, error) * 2)]
    assert failing, f"{form} passes the comparison"


@pytest.mark.parametrize("reading", WRONG_READINGS)
def test_wrong_readings_of_the_loop_leave_the_window(reading):
    failing = [error for error in ERRORS
               if not inside_window(analytic.settling_constants(error), WRONG_READINGS[reading](error))]
    assert failing, f"{reading} passes the comparison"


# With Ts = tau_d (eq. 2.22) eq. 2.23 bounds the over-damped loop from above. As K grows the slow
# pole moves to 1/tau_d and the loop needs only ln(2/error) time constants, about 80% of eq. 2.23,
# so a factor of 2 either way leaves the band of 70 to 100%.
@pytest.mark.parametrize("damping", [3, 5])
def test_over_damped_loop_settles_within_the_sample_length(damping):
    length = analytic.sample_length(250e-6, 1.0)
    settled = settled_after(damping, 250e-6)

    assert 0.7 * length <= settled <= length, f"K = {damping}: {settled:.3f} tau_d against {length:.3f}"
    assert settled == near(math.log(2 / 250e-6), rel=0.03)


# At K = 1 both poles sit at 2/tau_d, so Ts = tau_d asks for twice the time that the loop needs.
def test_settling_shortens_as_the_loop_nears_critical_damping():
    dampings = [10, 5, 3, 2, 1.5, 1.2, 1]
    settled = [settled_after(damping, 250e-6) for damping in dampings]
    length = analytic.sample_length(250e-6, 1.0)

    assert all(later < earlier for earlier, later in zip(settled, settled[1:]))
    assert settled[-1] / length == pytest.approx(0.5, abs=0.03)


# NOISE BANDWIDTH, EQ. 2.26

@pytest.mark.parametrize("gm, cg", [(479e-6, 4e-12), (720e-6, 1e-12), (2e-3, 8e-12)])
def test_noise_bandwidth_against_the_single_pole_integral(gm, cg):
    tau = cg / gm

    # quad misses a pole near 100 MHz on the infinite range, so frequency is taken in units of 1/tau.
    normalized, _ = quad(lambda frequency: 1 / (1 + (2 * math.pi * frequency) ** 2), 0, np.inf, epsabs=0, epsrel=1e-10)
    integral = normalized / tau
    frequency = np.logspace(-8, 8, 160001) / tau
    gain = 1 / (1 + (2 * math.pi * frequency * tau) ** 2)
    on_grid = trapezoid(gain * frequency, np.log(frequency))

    assert on_grid == near(integral, rel=1e-4)
    assert analytic.noise_bandwidth(gm, cg) == near(integral, rel=1e-3)


# THERMAL NOISE, EQS. 2.24 AND 2.25

def test_deep_triode_charge_and_noise():
    charge = analytic.inversion_charge(WIDTH, LENGTH, COX, VOV, VDSAT * 1e-6, VDSAT)
    gds = MU * COX * WIDTH / LENGTH * VOV

    assert charge == near(-WIDTH * LENGTH * COX * VOV, rel=1e-5)
    assert analytic.thermal_psd(ROOM_K, MU, LENGTH, charge) == near(4 * BOLTZMANN * ROOM_K * gds, rel=1e-5)


@pytest.mark.parametrize("vds", [VDSAT, 1.5 * VDSAT])
def test_saturated_charge_and_noise(vds):
    charge = analytic.inversion_charge(WIDTH, LENGTH, COX, VOV, vds, VDSAT)
    density = 4 * BOLTZMANN * ROOM_K * 2 / 3 * MU * COX * WIDTH / LENGTH * VOV

    assert charge == near(-2 / 3 * WIDTH * LENGTH * COX * VOV)
    assert analytic.thermal_psd(ROOM_K, MU, LENGTH, charge) == near(density)


def test_charge_between_the_limits():
    full = WIDTH * LENGTH * COX * VOV

    assert analytic.inversion_charge(WIDTH, LENGTH, COX, VOV, 0.0, VDSAT) == near(-full)
    assert analytic.inversion_charge(WIDTH, LENGTH, COX, VOV, VDSAT / 2, VDSAT) == near(-7 / 9 * full)
    assert analytic.inversion_charge(WIDTH, LENGTH, COX, VOV, VDSAT * (1 - 1e-9), VDSAT) == near(-2 / 3 * full, rel=1e-8)


def test_total_density_adds_every_term():
    assert analytic.total_psd(3e-24) == 3e-24
    assert analytic.total_psd(3e-24, 5e-24) == near(8e-24)
    assert analytic.total_psd(5e-24, 3e-24) == near(8e-24)


# SAMPLED NOISE AND SNR, EQS. 2.27 TO 2.29

def test_sampled_noise_of_m1_and_j():
    gm, cg = 500e-6, 4e-12                      # tau = 8 ns
    terms = [1.0e-3, 0.31e-3]                   # noise conductances of M1 and J
    power = BOLTZMANN * ROOM_K * gm / cg * sum(terms)

    assert analytic.noise_power(ROOM_K, gm, cg, terms) == near(power)
    assert analytic.noise_power(ROOM_K, gm, cg, reversed(terms)) == near(power)
    assert analytic.rms_noise(power) == near(math.sqrt(power))
    assert analytic.snr_db(50e-6, power) == near(10 * math.log10(50e-6 ** 2 / 2 / power))
    assert analytic.rms_noise(power) == near(26.0e-9, rel=0.01)


def test_noise_power_is_density_times_bandwidth():
    conductance = analytic.noise_conductance(MU, LENGTH, -1e-13)
    density = analytic.thermal_psd(ROOM_K, MU, LENGTH, -1e-13)

    assert density == near(4 * BOLTZMANN * ROOM_K * conductance)
    assert analytic.noise_power(ROOM_K, 500e-6, 4e-12, [conductance]) == near(density * 500e-6 / (4 * 4e-12))


def test_snr_for_bits():
    assert analytic.snr_for_bits(12) == near(74.0)
    assert analytic.snr_for_bits(9) == near(55.94)


# TRANSCONDUCTANCE AND DRAIN SWING, EQS. 2.1 TO 2.5 AND 2.22

def test_triode_gm():
    assert analytic.triode_gm(MU_COX, WIDTH, LENGTH, 0.15, VOV) == near(720e-6)


def test_drain_swing_terms_of_the_error_budget():
    error = analytic.conductance_error(1e-7, 100e-6, 0.9, 1.3)
    step = analytic.gate_step(10e-15, 3e-12, 0.9, 1.3)

    assert error * 100e-6 == near(40e-9)
    assert step == near(10e-15 / 3e-12 * 0.4)
    assert analytic.gate_step_error(720e-6, 100e-6, step) == near(720e-6 / 100e-6 * step)
    assert analytic.glitch_current(5e6, 0.9, 1.3, 20e-15, 80e-15) == near(200e-9)


def test_drain_swing_terms_change_sign_with_the_swing():
    assert analytic.conductance_error(1e-7, 100e-6, 1.3, 0.9) == near(-analytic.conductance_error(1e-7, 100e-6, 0.9, 1.3))
    assert analytic.gate_step(10e-15, 3e-12, 1.3, 0.9) == near(-analytic.gate_step(10e-15, 3e-12, 0.9, 1.3))
    assert analytic.glitch_current(5e6, 1.3, 0.9, 20e-15, 80e-15) == near(-200e-9)
    assert analytic.gate_step_error(720e-6, 100e-6, -1e-3) == near(-7.2e-3)


def test_time_constant():
    assert analytic.time_constant(3.8e-12, 0.2e-12, 500e-6) == near(8e-9)


# LIMITS

def test_triode_gm_at_the_edge_of_saturation():
    assert analytic.triode_gm(MU_COX, WIDTH, LENGTH, VOV * (1 - 1e-9), VOV) > 0
    for vds in (VOV, VOV * (1 + 1e-9)):
        with pytest.raises(ValueError, match="saturated"):
            analytic.triode_gm(MU_COX, WIDTH, LENGTH, vds, VOV)


def test_gate_step_needs_cgd_below_the_gate_capacitance():
    assert analytic.gate_step(3e-12 * (1 - 1e-9), 3e-12, 0.9, 1.3) > 0
    with pytest.raises(ValueError, match="cgd"):
        analytic.gate_step(3e-12, 3e-12, 0.9, 1.3)


@pytest.mark.parametrize("error", [0.999999, 1e-12, 5e-324])
def test_settling_error_inside_the_open_interval(error):
    assert math.isfinite(analytic.settling_constants(error)) and analytic.sample_length(error, 8e-9) > 0


@pytest.mark.parametrize("error", [1.0, 1.000001, 0.0, -250e-6])
def test_settling_error_outside_the_open_interval(error):
    with pytest.raises(ValueError, match="between 0 and 1"):
        analytic.settling_constants(error)
    with pytest.raises(ValueError, match="between 0 and 1"):
        analytic.sample_length(error, 8e-9)


def test_inversion_charge_takes_zero_vds_and_refuses_negative():
    assert analytic.inversion_charge(WIDTH, LENGTH, COX, VOV, 0.0, VDSAT) < 0
    with pytest.raises(ValueError, match="vds"):
        analytic.inversion_charge(WIDTH, LENGTH, COX, VOV, -1e-12, VDSAT)


@pytest.mark.parametrize("function", [analytic.noise_conductance, analytic.thermal_psd])
def test_inversion_charge_must_be_negative(function):
    leading = (ROOM_K,) if function is analytic.thermal_psd else ()
    assert function(*leading, MU, LENGTH, -1e-30) > 0
    for charge in (0.0, 1e-15):
        with pytest.raises(ValueError, match="negative"):
            function(*leading, MU, LENGTH, charge)


@pytest.mark.parametrize("psds", [(), ([3e-24, 5e-24],), (3e-24, 0.0), (3e-24, -5e-24), (math.nan,), (None,), ("3e-24",)])
def test_total_psd_refuses_garbled_terms(psds):
    with pytest.raises(ValueError):
        analytic.total_psd(*psds)


@pytest.mark.parametrize("terms", [[], 1e-3, "1e-3", None, [0.0], [1e-3, -1e-3], [1e-3, None], [math.inf]])
def test_noise_power_refuses_garbled_terms(terms):
    with pytest.raises(ValueError):
        analytic.noise_power(ROOM_K, 500e-6, 4e-12, terms)


def test_temperature_in_celsius_fails():
    with pytest.raises(ValueError, match="temperature"):
        analytic.thermal_psd(-40, MU, LENGTH, -1e-13)


# GARBLED ARGUMENTS

CALLS = {
    "triode_gm": dict(mu_cox=MU_COX, width=WIDTH, length=LENGTH, vds=0.15, vov=VOV),
    "conductance_error": dict(gds=1e-7, iout=100e-6, v1=0.9, v2=1.3),
    "gate_step": dict(cgd=10e-15, c1=3e-12, v1=0.9, v2=1.3),
    "gate_step_error": dict(gm=720e-6, iout=100e-6, delta_v=1e-3),
    "glitch_current": dict(fs=5e6, v1=0.9, v2=1.3, cgd=20e-15, cd=80e-15),
    "time_constant": dict(c=3.8e-12, cd=0.2e-12, gm=500e-6),
    "settling_constants": dict(error=250e-6),
    "sample_length": dict(error=250e-6, ts=8e-9),
    "inversion_charge": dict(width=WIDTH, length=LENGTH, cox=COX, vov=VOV, vds=0.15, vdsat=VDSAT),
    "noise_conductance": dict(mu=MU, length=LENGTH, inversion_charge=-1e-13),
    "thermal_psd": dict(temperature=ROOM_K, mu=MU, length=LENGTH, inversion_charge=-1e-13),
    "noise_bandwidth": dict(gm=500e-6, cg=4e-12),
    "noise_power": dict(temperature=ROOM_K, gm=500e-6, cg=4e-12, terms=[1e-3, 0.31e-3]),
    "band_noise_power": dict(psd=9.9716e-24, bandwidth=27.5e6),
    "rms_noise": dict(power=6.8e-16),
    "snr_db": dict(peak_current=50e-6, noise_power=6.8e-16),
    "snr_for_bits": dict(bits=12),
}
SIGNED = {"v1", "v2", "delta_v"}
SPECIAL = {("inversion_charge", "vds"), ("noise_conductance", "inversion_charge"), ("thermal_psd", "inversion_charge"),
           ("noise_power", "terms")}
GARBLED = [math.nan, math.inf, -math.inf, None, "0.1", True, [0.1]]

ARGUMENTS = [(name, argument) for name, values in CALLS.items() for argument in values]
POSITIVE = [(name, argument) for name, argument in ARGUMENTS if argument not in SIGNED and (name, argument) not in SPECIAL]


def call(name, **changes):
    return getattr(analytic, name)(**{**CALLS[name], **changes})


def test_every_function_is_in_the_table():
    public = {name for name, function in inspect.getmembers(analytic, inspect.isfunction)
              if function.__module__ == analytic.__name__ and not name.startswith("_")}
    assert public == set(CALLS) | {"total_psd"}


@pytest.mark.parametrize("name", CALLS)
def test_table_values_are_accepted(name):
    assert math.isfinite(call(name))


@pytest.mark.parametrize("name, argument", [pair for pair in ARGUMENTS if pair != ("noise_power", "terms")])
@pytest.mark.parametrize("value", GARBLED, ids=repr)
def test_garbled_argument_fails(name, argument, value):
    with pytest.raises(ValueError, match=argument):
        call(name, **{argument: value})


@pytest.mark.parametrize("name, argument", POSITIVE)
@pytest.mark.parametrize("sign", [0.0, -1.0])
def test_zero_or_negative_argument_fails(name, argument, sign):
    with pytest.raises(ValueError):
        call(name, **{argument: sign * CALLS[name][argument]})


@pytest.mark.parametrize("name, argument", [pair for pair in POSITIVE if pair not in {("triode_gm", "vov"), ("gate_step", "c1")}])
def test_small_positive_argument_is_accepted(name, argument):
    assert math.isfinite(call(name, **{argument: 1e-6 * CALLS[name][argument]}))


@pytest.mark.parametrize("name, argument", [pair for pair in ARGUMENTS if pair[1] in SIGNED])
@pytest.mark.parametrize("value", [0.0, -1.3])
def test_voltages_take_either_sign(name, argument, value):
    assert math.isfinite(call(name, **{argument: value}))


# NO ANALYTIC VALUE IN A REPORTED FIGURE

# These modules may seed a search from the design equations. Every other module of almsi and every
# bench can end in a reported figure, which must come from a fresh simulation.
SEEDING_MODULES = {"analytic.py", "optimize.py", "cli.py", "spec.py", "start.py"}
IMPORT_CALLS = {"import_module", "__import__"}


def package_of(path):
    return ".".join(path.parent.relative_to(REPOSITORY).parts)


def imported_modules(source, package):
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)

        elif isinstance(node, ast.ImportFrom):
            module = node.module
            if node.level:
                parts = package.split(".") if package else []
                if node.level > len(parts):
                    raise ValueError(f"relative import above the top of {package!r} on line {node.lineno}")
                base = parts[:len(parts) - (node.level - 1)]
                module = ".".join(base + ([node.module] if node.module else []))
            names.add(module)
            names.update(f"{module}.{alias.name}" for alias in node.names)

        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
            called = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", None)
            if called in IMPORT_CALLS and isinstance(node.args[0].value, str):
                names.add(node.args[0].value)

        elif isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id == "almsi":
            names.add(f"almsi.{node.attr}")
    return names


def takes_analytic(source, package):
    return any(name.split(".")[:2] == ["almsi", "analytic"] or name.split(".")[0] == "analytic"
               for name in imported_modules(source, package))


def figure_writers():
    modules = []
    for folder in ("benches", "almsi"):
        found = sorted((REPOSITORY / folder).rglob("*.py"))
        assert found, f"no Python module under {folder}/"
        if folder == "almsi":
            found = [path for path in found if path.relative_to(REPOSITORY / folder).as_posix() not in SEEDING_MODULES]
        modules += found
    return modules


def test_no_figure_writer_takes_an_analytic_value():
    modules = figure_writers()
    names = {path.relative_to(REPOSITORY).as_posix() for path in modules}
    offenders = sorted(path.relative_to(REPOSITORY).as_posix() for path in modules
                       if takes_analytic(path.read_text(), package_of(path)))

    assert {"benches/op.py", "almsi/ngspice.py", "almsi/__init__.py"} <= names
    assert "almsi/analytic.py" not in names
    assert offenders == []


def test_scan_catches_a_bench_that_imports_the_analytic_layer():
    assert takes_analytic((CASES / "analytic_import_bench.py").read_text(), "benches")


def test_scan_resolves_a_relative_import():
    source = (CASES / "analytic_relative_import.py").read_text()
    assert takes_analytic(source, "almsi")
    assert not takes_analytic(source, "benches")


def test_scan_of_an_unparsed_module_fails():
    with pytest.raises(SyntaxError):
        takes_analytic((CASES / "analytic_syntax_error.txt").read_text(), "benches")


def test_scan_of_a_relative_import_above_the_top_fails():
    with pytest.raises(ValueError, match="above the top"):
        takes_analytic("from ... import analytic\n", "almsi")


@pytest.mark.parametrize("source, package", [
    ("import almsi.analytic\n", "benches"),
    ("import almsi.analytic as layer\n", "benches"),
    ("from almsi import analytic\n", "benches"),
    ("from almsi import kits, analytic as layer\n", "benches"),
    ("from almsi.analytic import noise_bandwidth\n", "benches"),
    ("from .analytic import noise_bandwidth\n", "almsi"),
    ("from . import analytic\n", "almsi"),
    ("import analytic\n", "benches"),
    ("from analytic import sample_length\n", "benches"),
    ("import importlib\nlayer = importlib.import_module('almsi.analytic')\n", "benches"),
    ("layer = __import__('almsi.analytic')\n", "benches"),
    ("import almsi\nlength = almsi.analytic.sample_length(250e-6, 8e-9)\n", "benches"),
    ("def figure():\n    from almsi.analytic import snr_db\n    return snr_db(50e-6, 1e-15)\n", "benches"),
])
def test_scan_catches_every_form_of_import(source, package):
    assert takes_analytic(source, package)


@pytest.mark.parametrize("source, package", [
    ("from almsi.kits import load_corners\n", "benches"),
    ("from almsi import ngspice\n", "benches"),
    ("import almsi.analytical_notes\n", "benches"),
    ("print('almsi.analytic')\n", "benches"),
    ("# from almsi.analytic import sample_length\n", "benches"),
    ("from . import analytic\n", "benches"),
])
def test_scan_passes_a_module_without_the_analytic_layer(source, package):
    assert not takes_analytic(source, package)


def test_noise_power_and_rms_of_the_worked_cell():
    """Section 3.2 of the Dynamic Current Mirror Library: 9.9716e-24 A^2/Hz over 27.5 MHz is 2.74e-16 A^2 (eq. 3.3),
    16.5 nA rms (the thesis truncates 16.56), and a 150 uA sine over it 76 dB (eq. 3.4)."""
    power = analytic.band_noise_power(9.9716e-24, 27.5e6)
    assert power == pytest.approx(2.74e-16, rel=1e-3, abs=0)
    assert analytic.rms_noise(power) == pytest.approx(16.5e-9, rel=0.005, abs=0)
    assert math.floor(analytic.rms_noise(power) * 1e10) / 10 == 16.5
    assert analytic.snr_db(150e-6, power) == pytest.approx(76.1, abs=0.05)
