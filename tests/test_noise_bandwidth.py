import pytest

from almsi.analytic import noise_bandwidth
from almsi.kits import load_corners
from almsi.ngspice import SimulationError
from benches import noise_static, op

TOLERANCE = 0.3


@pytest.mark.parametrize("corner_name", ["tt", "ff_cold"])
def test_eq_2_26_against_the_noise_integral(corner_name, tmp_path):
    """Channel noise of M1 and J: white PSD times gm/(4 CG) against gm^2 times the .noise integral at the gate."""
    corner = next(corner for corner in load_corners(op.LIMITS) if corner.name == corner_name)
    case = noise_static.bandwidth_case(corner, tmp_path)
    gm, c = case["gm"], case["c"]

    psd = case["density_v2_hz"] * gm ** 2
    mirrored = psd * noise_bandwidth(gm, c)
    simulated = gm ** 2 * case["integral_v2"]
    ratio = mirrored / simulated
    assert abs(ratio - 1) <= TOLERANCE, f"eq. 2.26 mirror off the .noise integral at {corner_name}: ratio {ratio:.3f}"


def test_thermal_reads_only_the_channel_parts():
    raw = {
        "onoise_total.m.xm1_0.msky130_fd_pr__pfet_01v8.id": 3e-6,
        "onoise_total.m.xm1_1.msky130_fd_pr__pfet_01v8.id": 4e-6,
        "onoise_total.m.xm1_1.msky130_fd_pr__pfet_01v8.1overf": 9e-6,
        "onoise_total.m.xj_0.msky130_fd_pr__nfet_01v8.id": 1e-6,
        "onoise_total.m.xa1pa.msky130_fd_pr__nfet_01v8.id": 7e-6,
    }
    assert noise_static.thermal(raw, ("xm1", "xj")) == pytest.approx(26e-12, rel=1e-9, abs=0)


def test_thermal_of_a_missing_device_fails():
    with pytest.raises(SimulationError, match="xj"):
        noise_static.thermal({"onoise_total.m.xm1_0.msky130_fd_pr__pfet_01v8.id": 3e-6}, ("xm1", "xj"))
