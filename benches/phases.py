import os
import sys
from pathlib import Path

import numpy as np

SIGNALS = ("v(clk)", "v(xdut.phi1)", "v(xdut.phi1_b)", "v(xdut.phi1_gate)", "v(xdut.phi1_dummy)", "v(xdut.phi2)", "v(xdut.phi2_b)")
LOW, HIGH = 0.1, 0.9          # an NMOS gate is off under LOW, a PMOS gate over HIGH, of VDD
SETTLE_NS = 100               # the first half period settles the driver from its initial state


class PhaseError(ValueError):
    pass


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise PhaseError(f"{path}: empty waveform file")
    names = lines[0].split()
    missing = [name for name in ("time", *SIGNALS) if name not in names]
    if missing:
        raise PhaseError(f"{path}: no column {' '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PhaseError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names):
        raise PhaseError(f"{path}: garbled waveform table")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PhaseError(f"{path}: times or values out of order")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossing(time, wave, level, rising, start, stop):
    """First time in [start, stop) at which the wave passes the level in the given sense."""
    above = wave >= level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in found:
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (level - wave[index]) * (t1 - t0) / (wave[index + 1] - wave[index])
        if start <= moment < stop:
            return moment
    raise PhaseError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")


def clock_edges(time, clock, vdd):
    edges = []
    above = clock >= vdd / 2
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        edges.append((time[index], bool(above[index + 1])))
    return edges


def gaps(waves, vdd):
    """Each separation of the switching sequence, per clock edge, in ns."""
    time = waves["time"]
    low, high = LOW * vdd, HIGH * vdd
    edges = [edge for edge in clock_edges(time, waves["v(clk)"], vdd) if edge[0] >= SETTLE_NS * 1e-9]
    ends = [edge[0] for edge in edges[1:]] + [time[-1]]
    found = {"out_in_gap_ns": [], "in_out_gap_ns": [], "gate_dummy_gap_ns": [], "gate_input_gap_ns": []}

    def at(name, level, rising, start, stop):
        return crossing(time, waves[f"v(xdut.{name})"], level, rising, start, stop)

    for (start, rising), stop in zip(edges, ends):
        if stop - start < 1e-9:
            raise PhaseError(f"clock edge at {start * 1e9:.2f} ns leaves no time for the driver")
        if rising:
            output_off = max(at("phi2", low, False, start, stop), at("phi2_b", high, True, start, stop))
            input_on = min(at("phi1", low, True, start, stop), at("phi1_b", high, False, start, stop))
            found["out_in_gap_ns"].append(input_on - output_off)
        else:
            gate_off = at("phi1_gate", low, False, start, stop)
            dummy_on = at("phi1_dummy", low, True, start, stop)
            input_off = max(at("phi1", low, False, start, stop), at("phi1_b", high, True, start, stop))
            input_leaves_on = min(at("phi1", high, False, start, stop), at("phi1_b", low, True, start, stop))
            output_on = min(at("phi2", low, True, start, stop), at("phi2_b", high, False, start, stop))
            found["in_out_gap_ns"].append(output_on - input_off)
            found["gate_dummy_gap_ns"].append(dummy_on - gate_off)
            found["gate_input_gap_ns"].append(input_leaves_on - gate_off)

    for name, values in found.items():
        if len(values) < 2:
            raise PhaseError(f"{name}: {len(values)} edges measured, at least two are needed")
    return {name: [value * 1e9 for value in values] for name, values in found.items()}


def least(found):
    return {name: min(values) for name, values in found.items()}


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise SystemExit(f"phases: {name} is not set")
    return value


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError:
        raise SystemExit(f"phases: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    try:
        figures = least(gaps(read_waves(folder / "phases.txt"), vdd))
    except PhaseError as error:
        raise SystemExit(f"phases: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
