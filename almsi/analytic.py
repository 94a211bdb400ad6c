import collections.abc
import math

from .inputs import between_0_and_1, non_negative, number, positive

# Equation numbers are those of the Dynamic Current Mirror Library.

BOLTZMANN = 1.380649e-23      # J/K


# TRANSCONDUCTANCE

def triode_gm(mu_cox, width, length, vds, vov):
    """Transconductance in triode, eq. 2.1 (A/V).

    Voltages are magnitudes, so a PMOS device is given VSD and abs(Vov).
    """
    mu_cox = positive("mu_cox", mu_cox)
    width = positive("width", width)
    length = positive("length", length)
    vds = positive("vds", vds)
    vov = positive("vov", vov)
    if vds >= vov:
        raise ValueError(f"vds = {vds!r} V is not below vov = {vov!r} V, so the device is saturated and eq. 2.1 does not hold")
    return mu_cox * width / length * vds


# DRAIN SWING ERRORS

def conductance_error(gds, iout, v1, v2):
    """Relative current error from the drain conductance, eq. 2.2.

    iout is the current of the memory transistor, and v1 and v2 its drain voltage in the sample
    and the hold phase.
    """
    gds = positive("gds", gds)
    iout = positive("iout", iout)
    v1 = number("v1", v1)
    v2 = number("v2", v2)
    return gds / iout * (v2 - v1)


def gate_step(cgd, c1, v1, v2):
    """Gate voltage step coupled through Cgd by the drain swing, eq. 2.3 (V)."""
    cgd = positive("cgd", cgd)
    c1 = positive("c1", c1)
    v1 = number("v1", v1)
    v2 = number("v2", v2)
    if cgd >= c1:
        raise ValueError(f"cgd = {cgd!r} F is not below c1 = {c1!r} F, the whole gate capacitance that contains it")
    return cgd / c1 * (v2 - v1)


def gate_step_error(gm, iout, delta_v):
    """Relative current error from the gate step of eq. 2.3, eq. 2.4."""
    gm = positive("gm", gm)
    iout = positive("iout", iout)
    delta_v = number("delta_v", delta_v)
    return gm / iout * delta_v


def glitch_current(fs, v1, v2, cgd, cd):
    """Current glitch at the change of phase, eq. 2.5 (A).

    cd is the drain-to-ground capacitance of the memory transistor.
    """
    fs = positive("fs", fs)
    v1 = number("v1", v1)
    v2 = number("v2", v2)
    cgd = positive("cgd", cgd)
    cd = positive("cd", cd)
    return fs * (v2 - v1) * (cgd + cd)


# SETTLING

def time_constant(c, cd, gm):
    """Settling time constant of the sample loop, eq. 2.22 (s)."""
    c = positive("c", c)
    cd = positive("cd", cd)
    gm = positive("gm", gm)
    return (c + cd) / gm


def settling_constants(error):
    """Length of the sample phase in time constants for a settling error, eq. 2.23."""
    error = between_0_and_1("settling error", error)
    first = math.log(2) - math.log(error)
    return first + math.log(1 + first)


def sample_length(error, ts):
    """Length of the sample phase, eq. 2.23 (s)."""
    return settling_constants(error) * positive("ts", ts)


# NOISE

def inversion_charge(width, length, cox, vov, vds, vdsat):
    """Inversion charge Q_I of the channel, eq. 2.24 (C, negative).

    Voltages are magnitudes. At vds >= vdsat the device is saturated and alpha is 0.
    """
    width = positive("width", width)
    length = positive("length", length)
    cox = positive("cox", cox)
    vov = positive("vov", vov)
    vds = non_negative("vds", vds)
    vdsat = positive("vdsat", vdsat)
    alpha = 1 - vds / vdsat if vds < vdsat else 0.0
    return -2 / 3 * width * length * cox * vov * (1 + alpha + alpha ** 2) / (1 + alpha)


def noise_conductance(mu, length, inversion_charge):
    """Thermal noise conductance mu (-Q_I) / L^2 of eqs. 2.24 and 2.27 (A/V)."""
    mu = positive("mu", mu)
    length = positive("length", length)
    charge = number("inversion_charge", inversion_charge)
    if charge >= 0:
        raise ValueError(f"inversion_charge must be negative, as Q_I of eq. 2.24 is, got {charge!r}")
    return mu / length ** 2 * -charge


def thermal_psd(temperature, mu, length, inversion_charge):
    """Thermal noise current density, eq. 2.24 (A^2/Hz)."""
    temperature = positive("temperature", temperature)
    return 4 * BOLTZMANN * temperature * noise_conductance(mu, length, inversion_charge)


def total_psd(*psds):
    """Noise density of the memory transistor and the source J together, eq. 2.25 (A^2/Hz)."""
    if not psds:
        raise ValueError("at least one noise density is needed")
    return sum(positive(f"noise density {index}", psd) for index, psd in enumerate(psds, 1))


def noise_bandwidth(gm, cg):
    """Noise bandwidth of the sample phase, eq. 2.26 (Hz)."""
    gm = positive("gm", gm)
    cg = positive("cg", cg)
    return gm / (4 * cg)


def noise_power(temperature, gm, cg, terms):
    """Sampled noise current power, eq. 2.27 (A^2).

    terms holds the noise conductance of each device (noise_conductance), M1 and J for the cell.
    """
    temperature = positive("temperature", temperature)
    if isinstance(terms, (str, bytes)) or not isinstance(terms, collections.abc.Iterable):
        raise ValueError(f"terms must be a sequence of noise conductances, got {terms!r}")
    terms = list(terms)
    if not terms:
        raise ValueError("terms is empty, so there is no noise to add")
    densities = [4 * BOLTZMANN * temperature * positive(f"terms[{index}]", term) for index, term in enumerate(terms)]
    return total_psd(*densities) * noise_bandwidth(gm, cg)


def band_noise_power(psd, bandwidth):
    """Noise current power of a density taken as flat over a noise bandwidth, the step from eq. 2.25 and 2.26
    to eq. 2.27 of the Dynamic Current Mirror Library (A^2 from A^2/Hz and Hz)."""
    return positive("psd", psd) * positive("bandwidth", bandwidth)


def rms_noise(power):
    """RMS noise current, eq. 2.28 (A)."""
    return math.sqrt(positive("power", power))


def snr_db(peak_current, noise_power):
    """Signal-to-noise ratio of a sine of the given peak, eq. 2.29 (dB)."""
    peak_current = positive("peak_current", peak_current)
    noise_power = positive("noise_power", noise_power)
    return 20 * math.log10(peak_current) - 10 * math.log10(2) - 10 * math.log10(noise_power)


def snr_for_bits(bits):
    """Least signal-to-noise ratio for a resolution in bits, eq. 2.29 (dB)."""
    return 6.02 * positive("bits", bits) + 1.76
