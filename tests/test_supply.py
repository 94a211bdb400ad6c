import pytest

from almsi.kits import load_corners
from almsi.ngspice import bench_deck, run_deck
from benches import op


def test_supply_bench_against_the_operating_point(tmp_path):
    """The average over ten periods against the sum of the DC branch currents at the same input.

    M1 carries J plus the 50 uA drawn from the input in both phases, so the driver's switching
    current is the only difference, and it is small.
    """
    corner = next(corner for corner in load_corners(op.LIMITS) if corner.name == "tt")
    bench = run_deck(bench_deck(op.ROOT / "benches/supply.sp", corner, op.KIT, op.NETLIST), tmp_path, "supply", op.TIMEOUT_S, kit=op.KIT, expect=("idd_ua",))
    static = op.run_point(corner, -50, tmp_path)
    assert bench["idd_ua"] == pytest.approx(static["idd"], rel=0.05)
    assert bench["idd_ua"] >= static["idd"]
