"""The gate floor of M1 at each corner, from the operating-point bench's own readings.

M1 works in triode, where abs(Vov) = I / (beta VSD) + VSD / 2. The triode margin binds at +50 uA (M1 at its
least current) and the gate is lowest at -50 uA (M1 at its greatest), so the ratio

    k = (abs(Vov) at -50 uA - VSD / 2) / (abs(Vov) at +50 uA - VSD / 2)

carries what the square law leaves out: J's own current at the corner, and beta falling as the overdrive
rises. A beta that leaves exactly the margin m at +50 uA then puts the gate at -50 uA at

    gate = vdd - abs(Vt) - k (m + VSD / 2) - VSD / 2

and a gate that must stay above a floor F allows at most

    VSD = 2 (vdd - abs(Vt) - k m - F) / (k + 1).

F is what the topology needs under the gate at -50 uA: in the first topology x is the gate in the sample
state, so F is the gate less J's cascode headroom there, the least gate that keeps J's cascode saturated;
a level shift that sinks its current to vss needs about 0.1 V (section 1.6 of the almsi architecture).
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from almsi.kits import load_corners
from almsi.netlist import shown_path
from almsi.ngspice import SimulationError
from benches import op

MARGIN_V = 0.05              # the triode margin of the design review, finding 21
SHIFT_FLOOR_V = 0.1          # under the gate, for a level shift that sinks its current to vss


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vt: float                # abs(Vt) of M1 at -50 uA
    vsd: float               # VSD at +50 uA
    vov_low: float           # abs(Vov) at +50 uA, M1 at its least current
    vov_high: float          # abs(Vov) at -50 uA, M1 at its greatest current
    gate_high: float         # gate at -50 uA
    headroom_high: float     # J's cascode headroom at -50 uA

    @property
    def margin(self):
        return self.vov_low - self.vsd

    @property
    def ratio(self):
        """k of the module's docstring."""
        low = self.vov_low - self.vsd / 2
        if low <= 0:
            raise SimulationError(f"{self.name}: abs(Vov) {self.vov_low:.4f} V at +50 uA is not above VSD / 2, "
                                  "so M1 is not in triode")
        return (self.vov_high - self.vsd / 2) / low

    @property
    def first_floor(self):
        """The least gate at -50 uA that keeps J's cascode saturated when x is the gate."""
        return self.gate_high - self.headroom_high


def gate_at_margin(corner, vsd, margin=MARGIN_V):
    """The gate at -50 uA when beta leaves exactly the margin at +50 uA."""
    return corner.vdd - corner.vt - corner.ratio * (margin + vsd / 2) - vsd / 2


def largest_vsd(corner, floor, margin=MARGIN_V):
    """The largest VSD that keeps the gate at -50 uA above the floor with the margin at +50 uA."""
    return 2 * (corner.vdd - corner.vt - corner.ratio * margin - floor) / (corner.ratio + 1)


def least(rows, key):
    """The row with the least value of key, and the value; the first of equal ones."""
    picked = min(rows, key=key)
    return picked, key(picked)


def reading(found, name, corner, iin):
    if name not in found or not math.isfinite(found[name]):
        raise SimulationError(f"{corner} {iin:+d} uA: the operating-point bench gave no {name}")
    return found[name]


def corner_of(corner, low, high):
    """A Corner from the bench's figures at +50 uA (low) and -50 uA (high)."""
    def device(found, quantity, iin):
        return abs(reading(found["devices"], f"m1_{quantity}", corner.name, iin))

    return Corner(
        name=corner.name, vdd=corner.vdd,
        vt=device(high, "vth", -50),
        vsd=reading(low, "vsd", corner.name, 50),
        vov_low=device(low, "vgs", 50) - device(low, "vth", 50),
        vov_high=device(high, "vgs", -50) - device(high, "vth", -50),
        gate_high=reading(high, "gate", corner.name, -50),
        headroom_high=reading(high, "j_headroom", corner.name, -50),
    )


def measure(netlist, work, configuration=op.CONFIGURATION):
    rows = []
    for corner in load_corners(configuration):
        low = op.run_point(corner, 50, Path(work) / corner.name, netlist)
        high = op.run_point(corner, -50, Path(work) / corner.name, netlist)
        rows.append(corner_of(corner, low, high))
    return rows


def table(rows, command):
    out = [
        f"Made by `{command}`.",
        "",
        "| Corner | vdd | abs(Vt) | VSD | abs(Vov) +50 uA | abs(Vov) -50 uA | margin | k | gate -50 uA | "
        f"gate with {MARGIN_V * 1000:.0f} mV margin | first floor | largest VSD, first | largest VSD, shift |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        out.append(
            f"| {row.name} | {row.vdd:.2f} | {row.vt:.3f} | {row.vsd:.4f} | {row.vov_low:.3f} | {row.vov_high:.3f} "
            f"| {row.margin:.3f} | {row.ratio:.2f} | {row.gate_high:.3f} | {gate_at_margin(row, row.vsd):.3f} "
            f"| {row.first_floor:.3f} | {largest_vsd(row, row.first_floor):.3f} | {largest_vsd(row, SHIFT_FLOOR_V):.3f} |")
    first, first_vsd = least(rows, lambda row: largest_vsd(row, row.first_floor))
    shift, shift_vsd = least(rows, lambda row: largest_vsd(row, SHIFT_FLOOR_V))
    out += ["", f"Largest VSD over the corners: {first_vsd:.3f} V in the first topology ({first.name}), "
            f"{shift_vsd:.3f} V under a level shift ({shift.name})."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.floor", description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default=str(op.NETLIST), help="schematic with .subckt si_core")
    parser.add_argument("--work", default="build/floor")
    arguments = parser.parse_args(argv)
    try:
        rows = measure(arguments.netlist, arguments.work)
        text = table(rows, f"python3 -m benches.floor --netlist {shown_path(arguments.netlist)} at commit {op.commit_text()}")
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
