import math

import numpy as np
import pytest

from almsi.kits import corner_header, load_corners
from almsi.ngspice import SimulationError, run_deck
from benches import op

# At fs_hot and +50 uA the margins of a1ca, a1cb and a1na lie about 0.1 V apart, and J sits far
# below its cascode, so a swapped device moves a figure by tens of millivolts.
CORNER = "fs_hot"
INPUT_UA = 50

MARGIN_TOLERANCE_V = 0.002      # node Vds omits the drop on the device's series resistance
VSD_TOLERANCE_V = 1e-5          # print rounding only
REPLICA_TOLERANCE_V = 0.003     # A1 offset and finite gain
K_TOLERANCE = 0.1
POWER = 10                      # a swap must move a figure by this many tolerances

STEP_UA = 0.5
EDGE_S = 1e-9
RISE_S = 10e-12
SEGMENT_S = 150e-9
TIME_STEP_S = 50e-12
SETTLED = 1e-3                  # last 20 ns of a segment, share of the step

K_LOOP_ROW = "almsi:measure:k_loop"

SUPPLY_CORNER = "sf_cold"       # where the supply current lies furthest from the sum of nominal branches
SUPPLY_TOLERANCE = 0.01         # gate and bulk leakage only

NODES = ("vdd", "vss", "drain", "gate", "x", "jd", "fa", "fb", "a1out", "a1m", "vsdref", "phi1_gate", "vcn")
FORMULA_TOLERANCE_V = 0.001     # a formula line against the node voltages and thresholds of the same point

# (kind, drain, gate, source); None matches any gate
WANTED = {
    "m1": ("pfet", "drain", "gate", "vdd"),
    "m2": ("pfet", "x", None, "drain"),
    "j": ("nfet", "jd", None, "vss"),
    "jc": ("nfet", "x", None, "jd"),
    "ms": ("nfet", "x", None, "gate"),
    "a1ca": ("pfet", "a1out", None, "fa"),
    "a1cb": ("pfet", "a1m", None, "fb"),
    "a1na": ("nfet", "a1out", "a1m", "vss"),
}


def listed(row):
    return any(line.split()[:1] == [row] for line in op.PENDING.read_text().splitlines())


# NETLIST

def transistors(body):
    found = []
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].startswith("x") and words[5].endswith(("nfet_01v8", "pfet_01v8")):
            found.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "model": words[5]})
    return found


def find_device(body, kind, drain, gate, source):
    """First unit of the device with these terminal nets, after checking that every match is a parallel unit."""
    matches = [device for device in transistors(body)
               if kind in device["model"] and device["drain"] == drain and device["source"] == source
               and gate in (None, device["gate"])]
    if not matches:
        raise SimulationError(f"no {kind} with drain {drain} and source {source} in si_core")
    if len({(device["gate"], device["model"]) for device in matches}) > 1:
        raise SimulationError(f"{kind} devices from {source} to {drain} are not parallel units of one device")
    return matches[0]


def vdsat_vector(device, quantity="vdsat"):
    return f"@m.{device['name']}.m{device['model']}[{quantity}]"


# DECKS

def bench(corner, iin_source, control):
    _, body = op.flat_core(op.NETLIST)
    return f"""* si_core second operating point, {corner.name}
{corner_header(op.KIT, corner)}
{body}
vsupply vdd 0 {{vdd}}
vground vss 0 0
ibias vdd ibias {op.IBIAS_UA}u
{iin_source}
vout iout 0 {op.IOUT_V}
vphi1 phi1 0 {{vdd}}
vphi1b phi1_b 0 0
vphigate phi1_gate 0 {{vdd}}
vphidummy phi1_dummy 0 0
vphi2 phi2 0 0
vphi2b phi2_b 0 {{vdd}}
.control
{control}
.endc
.end
"""


def operating_point(corner, work):
    _, body = op.flat_core(op.NETLIST)
    lines = ["op"]
    for node in NODES:
        lines += [f"let node_{node} = v({node})", f"print node_{node}"]
    for key, (kind, drain, gate, source) in WANTED.items():
        device = find_device(body, kind, drain, gate, source)
        for quantity in ("vdsat", "vth"):
            lines += [f"let {quantity}_{key} = {vdsat_vector(device, quantity)}", f"print {quantity}_{key}"]
    lines += ["let supply = -i(vsupply)", "print supply"]
    expect = [f"node_{node}" for node in NODES] + [f"{quantity}_{key}" for key in WANTED for quantity in ("vdsat", "vth")]
    return run_deck(bench(corner, f"iin 0 iin dc {INPUT_UA}u", "\n".join(lines)), work, "second_op", op.TIMEOUT_S, kit=op.KIT, expect=expect)


def step_response(corner, work, input_ua=INPUT_UA):
    """v(gate) for an iin step up at EDGE_S and back down one segment later."""
    low, high = input_ua, input_ua + STEP_UA
    up, down = EDGE_S, EDGE_S + SEGMENT_S
    shape = (f"0 {low}u {up:g} {low}u {up + RISE_S:g} {high}u "
             f"{down:g} {high}u {down + RISE_S:g} {low}u")
    control = f"tran {TIME_STEP_S:g} {2 * SEGMENT_S + EDGE_S:g} 0 {TIME_STEP_S:g}\nwrdata step.txt v(gate)"
    run_deck(bench(corner, f"iin 0 iin pwl({shape})", control), work, "second_step", op.TIMEOUT_S, kit=op.KIT)
    path = work / "second_step" / "step.txt"
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no such file")
    data = np.loadtxt(path, ndmin=2)
    return data[:, 0], data[:, 1]


# FIGURES

def margins(raw):
    """|Vds| - |Vdsat| of each wanted device, Vds taken from the node voltages."""
    found = {}
    for key, (kind, drain, gate, source) in WANTED.items():
        vds = raw[f"node_{drain}"] - raw[f"node_{source}"]
        found[key] = abs(vds) - abs(raw[f"vdsat_{key}"])
    return found


def edge_damping(time, gate, edge):
    """K of the two-pole loop that has the same first two moments as the step at edge.

    For H(s) = 1/(1 + a1 s + a2 s^2) the area between the normalised input and output is a1, and
    its first moment about the input's centre is a1^2 - a2. K = a1 / (2 sqrt(a2)) and tau_d = a1.
    """
    start, stop = edge - EDGE_S / 2, edge + SEGMENT_S - EDGE_S / 2
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], gate[inside]
    before, after = v[0], v[-1]
    settling = v[t >= stop - 20e-9]
    if np.ptp(settling) > SETTLED * abs(after - before):
        raise SimulationError(f"v(gate) has not settled {SEGMENT_S * 1e9:g} ns after the edge at {edge * 1e9:g} ns")

    output = (v - before) / (after - before)
    drive = np.clip((t - edge) / RISE_S, 0, 1)
    area = np.trapezoid(drive - output, t)
    moment = np.trapezoid((t - edge - RISE_S / 2) * (drive - output), t)
    a2 = area * area - moment
    if a2 <= 0:
        raise SimulationError(f"step at {edge * 1e9:g} ns: no two-pole fit, a1^2 - moment is {a2:.3g} s^2")
    return area / (2 * math.sqrt(a2))


# RUNS

@pytest.fixture(scope="module")
def point(tmp_path_factory):
    work = tmp_path_factory.mktemp("op_second")
    corner = next(corner for corner in load_corners(op.LIMITS) if corner.name == CORNER)
    raw = operating_point(corner, work)
    time, gate = step_response(corner, work)
    return {
        "bench": op.run_point(corner, INPUT_UA, work),
        "raw": raw,
        "margin": margins(raw),
        "steps": [edge_damping(time, gate, EDGE_S), edge_damping(time, gate, EDGE_S + SEGMENT_S)],
    }


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    work = tmp_path_factory.mktemp("op_typical")
    corner = next(corner for corner in load_corners(op.LIMITS) if corner.name == "tt")
    return {"bench": op.run_point(corner, INPUT_UA, work), "raw": operating_point(corner, work)}


# FORMULA LINES AT TT

def test_m1_triode_margin_against_node_voltages(typical):
    """Vov - VSD of M1, with Vov = |Vgs| - |Vt| from the nodes and M1's own threshold."""
    raw = typical["raw"]
    overdrive = raw["node_vdd"] - raw["node_gate"] - abs(raw["vth_m1"])
    expected = overdrive - (raw["node_vdd"] - raw["node_drain"])
    assert typical["bench"]["m1_triode_margin"] == pytest.approx(expected, abs=FORMULA_TOLERANCE_V)


def test_ms_overdrive_against_node_voltages(typical):
    """Vgs - Vt of the gate switch, its gate on phi1_gate and its source on the gate of M1."""
    raw = typical["raw"]
    expected = raw["node_phi1_gate"] - raw["node_gate"] - raw["vth_ms"]
    assert typical["bench"]["ms_overdrive"] == pytest.approx(expected, abs=FORMULA_TOLERANCE_V)


@pytest.mark.parametrize("line, node", [("a1_out", "a1out"), ("jc_gate", "vcn"), ("gate", "gate")])
def test_node_lines_against_node_voltages(typical, line, node):
    assert typical["bench"][line] == pytest.approx(typical["raw"][f"node_{node}"], abs=FORMULA_TOLERANCE_V)


def test_vsd_and_supply_against_the_same_point(typical):
    raw, bench = typical["raw"], typical["bench"]
    assert bench["vsd"] == pytest.approx(raw["node_vdd"] - raw["node_drain"], abs=FORMULA_TOLERANCE_V)
    assert bench["idd"] == pytest.approx(raw["supply"] * 1e6, abs=0.01)


def test_margin_lines_against_node_voltages_at_tt(typical):
    bench, margin = typical["bench"], margins(typical["raw"])
    assert bench["j_margin"] == pytest.approx(margin["j"], abs=MARGIN_TOLERANCE_V)
    assert bench["j_headroom"] == pytest.approx(margin["jc"], abs=MARGIN_TOLERANCE_V)
    assert bench["m2_margin"] == pytest.approx(margin["m2"], abs=MARGIN_TOLERANCE_V)
    assert bench["a1_cascode_margin"] == pytest.approx(min(margin["a1ca"], margin["a1cb"]), abs=MARGIN_TOLERANCE_V)
    assert bench["a1_swing_margin"] == pytest.approx(min(margin["a1na"], margin["a1ca"]), abs=MARGIN_TOLERANCE_V)


# MARGINS AND VSD

def test_j_and_its_cascode_against_node_voltages(point):
    bench, margin = point["bench"], point["margin"]
    assert bench["j_margin"] == pytest.approx(margin["j"], abs=MARGIN_TOLERANCE_V)
    assert bench["j_headroom"] == pytest.approx(margin["jc"], abs=MARGIN_TOLERANCE_V)


def test_m2_against_node_voltages(point):
    assert point["bench"]["m2_margin"] == pytest.approx(point["margin"]["m2"], abs=MARGIN_TOLERANCE_V)


def test_a1_margins_against_node_voltages(point):
    bench, margin = point["bench"], point["margin"]
    assert bench["a1_cascode_margin"] == pytest.approx(min(margin["a1ca"], margin["a1cb"]), abs=MARGIN_TOLERANCE_V)
    assert bench["a1_swing_margin"] == pytest.approx(min(margin["a1na"], margin["a1ca"]), abs=MARGIN_TOLERANCE_V)


def test_device_table_against_the_devices_found_by_their_nets(point):
    """Each device's printed margin against the one found by its nets.

    At any one point one of the three A1 swaps leaves both least-of figures unchanged, so the
    devices themselves are compared too.
    """
    devices, margin = point["bench"]["devices"], point["margin"]
    for key in ("j", "jc", "m2", "a1ca", "a1cb", "a1na"):
        printed = abs(devices[f"{key}_vds"]) - abs(devices[f"{key}_vdsat"])
        assert printed == pytest.approx(margin[key], abs=MARGIN_TOLERANCE_V), key


def test_vsd_against_node_voltages_and_the_replica(point):
    raw, bench = point["raw"], point["bench"]
    assert bench["vsd"] == pytest.approx(raw["node_vdd"] - raw["node_drain"], abs=VSD_TOLERANCE_V)
    assert bench["vsd"] == pytest.approx(raw["node_vdd"] - raw["node_vsdref"], abs=REPLICA_TOLERANCE_V)


# LOOP

def test_k_loop_against_the_step_response(point):
    """K from an up and a down step, each against the value read off the AC response.

    The two directions differ by about 4 % here, even for 0.05 uA steps. The gate switch sits at
    Vds = 0, and the difference shrinks when a DC gate current moves it off that point, so both
    directions are checked instead of trusting one.
    """
    k_loop = point["bench"]["k_loop"]
    for k in point["steps"]:
        assert k_loop == pytest.approx(k, rel=K_TOLERANCE)


def test_k_loop_against_the_step_response_at_ff_cold_and_the_low_input(tmp_path):
    """The same comparison where the two readings part most; a listed miss while they differ."""
    corner = next(corner for corner in load_corners(op.LIMITS) if corner.name == "ff_cold")
    time, gate = step_response(corner, tmp_path, -50)
    k_loop = op.run_point(corner, -50, tmp_path)["k_loop"]
    steps = [edge_damping(time, gate, EDGE_S), edge_damping(time, gate, EDGE_S + SEGMENT_S)]
    apart = any(k_loop != pytest.approx(k, rel=K_TOLERANCE) for k in steps)
    assert listed(K_LOOP_ROW) == apart, f"k_loop {k_loop:.3f} against {steps[0]:.3f} and {steps[1]:.3f} from the steps"


# SUPPLY CURRENT

def out_of_vdd(corner, work):
    """The supply current and, separately, ibias plus the drain current of every transistor whose source is vdd."""
    _, body = op.flat_core(op.NETLIST)
    sources = [device for device in transistors(body) if device["source"] == "vdd"]
    lines = ["op", "let idd = -i(vsupply)", "print idd"]
    for device in sources:
        lines += [f"let id_{device['name']} = @m.{device['name']}.m{device['model']}[id]", f"print id_{device['name']}"]
    expect = ["idd"] + [f"id_{device['name']}" for device in sources]
    raw = run_deck(bench(corner, f"iin 0 iin dc {INPUT_UA}u", "\n".join(lines)), work, "second_supply", op.TIMEOUT_S,
                   kit=op.KIT, expect=expect)
    branches = op.IBIAS_UA * 1e-6 + sum(abs(raw[f"id_{device['name']}"]) for device in sources)
    return raw["idd"], branches, len(sources)


def test_supply_current_against_the_device_currents_out_of_vdd(tmp_path):
    """idd of the bench against Kirchhoff's sum at vdd where the sum of nominal branches misses by 10 %."""
    corner = next(corner for corner in load_corners(op.CONFIGURATION) if corner.name == SUPPLY_CORNER)
    idd, branches, count = out_of_vdd(corner, tmp_path)
    assert count == 13        # seven M1 units, the replica's first unit, A1's two sources, two bias diodes and the vcn source
    bench_ua = op.run_point(corner, INPUT_UA, tmp_path)["idd"]
    assert bench_ua == pytest.approx(idd * 1e6, rel=1e-6)
    assert bench_ua == pytest.approx(branches * 1e6, rel=SUPPLY_TOLERANCE)


# POWER OF THE CHECKS

def test_a_swapped_device_would_move_a_figure_by_many_tolerances(point):
    margin = point["margin"]
    separation = POWER * MARGIN_TOLERANCE_V

    assert abs(margin["j"] - margin["jc"]) > separation
    for other in WANTED.keys() - {"m2"}:
        assert abs(margin["m2"] - margin[other]) > separation, other

    cascode = min(margin["a1ca"], margin["a1cb"])
    swing = min(margin["a1na"], margin["a1ca"])
    assert abs(min(margin["a1na"], margin["a1cb"]) - swing) > separation          # a1ca with a1cb
    assert abs(min(margin["a1na"], margin["a1cb"]) - cascode) > separation        # a1ca with a1na
    for first, second in (("a1ca", "a1cb"), ("a1ca", "a1na"), ("a1cb", "a1na")):
        assert abs(margin[first] - margin[second]) > separation, (first, second)


def test_a_flipped_sense_would_move_vsd_by_many_tolerances(point):
    raw = point["raw"]
    assert 2 * abs(raw["node_vdd"] - raw["node_drain"]) > POWER * REPLICA_TOLERANCE_V


def test_a_factor_of_two_in_k_lies_many_tolerances_away(point):
    up, down = point["steps"]
    assert abs(up / down - 1) < K_TOLERANCE
    for k in (up, down):
        assert 2 * k != pytest.approx(k, rel=3 * K_TOLERANCE)
        assert k / 2 != pytest.approx(k, rel=3 * K_TOLERANCE)


# FAILURES

def test_a_missing_device_vector_fails(tmp_path):
    corner = next(corner for corner in load_corners(op.LIMITS) if corner.name == CORNER)
    control = "op\nlet missing = @m.xnone.msky130_fd_pr__nfet_01v8[vdsat]\nprint missing"
    with pytest.raises(SimulationError, match="no such device"):
        run_deck(bench(corner, f"iin 0 iin dc {INPUT_UA}u", control), tmp_path, "missing", op.TIMEOUT_S, kit=op.KIT, expect=("missing",))


def test_a_device_not_in_the_netlist_fails():
    _, body = op.flat_core(op.NETLIST)
    with pytest.raises(SimulationError, match="no nfet"):
        find_device(body, "nfet", "a1out", None, "nowhere")


def test_an_unsettled_step_fails():
    time = np.linspace(0, EDGE_S + SEGMENT_S, 2000)
    gate = np.where(time < EDGE_S, 0.0, time - EDGE_S)
    with pytest.raises(SimulationError, match="settled"):
        edge_damping(time, gate, EDGE_S)
