# ==============================================================================
# stage.py  error and noise model of the stage
# ==============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN     = 1.380649e-23
UNITS         = 8
BITS          = 10

# Half a period less the 1.5 ns non-overlap gap, the 0.5 ns early fall of P2E
# and about 4 ns for the latch decision and the reference switches.
SETTLING_LOSS = 6e-9


class ModelError(Exception):
    """Parameters or inputs that the model can't use."""


# ------------------------------------------------------------------------------
# Stage parameters
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Stage:
    """One stage: capacitors per side, loop, comparators and sampled noise.

    Capacitances are each unit's and Cf's to its own summing node, in F. The
    loop gain is the static in-circuit A x beta. Trip errors are in V,
    comparator 1 first, and the noise is rms, input-referred, in V.
    """

    vref:             float = 0.5
    vcm:              float = 0.9
    units_p:          tuple = (100e-15,) * UNITS
    units_n:          tuple = (100e-15,) * UNITS
    feedback_p:       float = 200e-15
    feedback_n:       float = 200e-15
    loop_gain:        float = math.inf
    unity_hz:         float = math.inf
    phase_margin_deg: float = 90.0
    settling_s:       float = 44e-9
    trip_errors:      tuple = (0.0,) * UNITS
    noise_rms:        float = 0.0

    def __post_init__(self):
        if len(self.units_p) != UNITS or len(self.units_n) != UNITS or len(self.trip_errors) != UNITS:
            raise ModelError(f"a stage needs {UNITS} units a side and {UNITS} trip errors")
        if min(*self.units_p, *self.units_n, self.feedback_p, self.feedback_n) <= 0:
            raise ModelError("every capacitance must be positive")
        if self.loop_gain <= 0 or self.unity_hz <= 0 or self.settling_s <= 0:
            raise ModelError("loop gain, unity-gain frequency and settling time must be positive")
        if not 0 < self.phase_margin_deg <= 180 or self.noise_rms < 0:
            raise ModelError("phase margin must lie in (0, 180] deg and noise must not be negative")


def settling_time(fclk):
    """Time that the residue has to settle in P2."""
    return 0.5 / fclk - SETTLING_LOSS


# ------------------------------------------------------------------------------
# Sub-ADC
# ------------------------------------------------------------------------------
def thresholds(stage):
    """Trip points of comparators 1 to 8, (2k - 9) x Vref / 8 plus their errors."""
    return np.array([(2 * k - 9) * stage.vref / 8 for k in range(1, UNITS + 1)]) + np.array(stage.trip_errors)


def code(stage, vin):
    """Count of comparators whose trip point lies below vin, 0 to 8."""
    vin = np.asarray(vin, dtype=float)
    return (vin[..., None] > thresholds(stage)).sum(axis=-1)


def dac_level(stage, count):
    """Ideal DAC level (count - 4) x Vref / 4."""
    return (np.asarray(count) - UNITS // 2) * stage.vref / 4


def ideal_residue(stage, vin, count):
    return 4 * (np.asarray(vin, dtype=float) - dac_level(stage, count))


# ------------------------------------------------------------------------------
# Amplification
# ------------------------------------------------------------------------------
def side_output(units, feedback, vin_side, count, high, low):
    """One side's output change by charge conservation on its summing node.

    In P1 every unit holds vin_side against the top plate and Cf is reset. In
    P2 unit k goes to `high` when comparator k is high and to `low` otherwise,
    with the summing node back at its P1 level, so the charge moved into Cf is
    the sum over the units of Cu_k (vin_side - Vbottom_k).
    """
    count = np.asarray(count)
    charge = np.zeros(np.broadcast(vin_side, count).shape)
    for k, unit in enumerate(units, start=1):
        bottom = np.where(count >= k, high, low)
        charge = charge + unit * (vin_side - bottom)
    return charge / feedback


def settling_fraction(stage):
    """Share of a step still left at the end of P2 for the two-pole loop.

    The loop is an integrator at the unity-gain frequency wu with a second
    pole p2 set by the phase margin, p2 = wu tan(PM). Its closed-loop poles
    are the roots of s^2 + p2 s + wt p2, with wt the integrator's gain. A
    margin of 90 degrees or more is taken as one pole. The step starts from
    the zero differential output that P1 leaves.
    """
    if math.isinf(stage.unity_hz):
        return 0.0
    unity = 2 * math.pi * stage.unity_hz
    time = stage.settling_s
    if stage.phase_margin_deg >= 90:
        return math.exp(-unity * time)
    second = unity * math.tan(math.radians(stage.phase_margin_deg))
    integrator = unity * math.hypot(1, unity / second)
    roots = np.roots([1, second, integrator * second])
    first, other = roots
    if abs(first - other) < 1e-9 * abs(first):
        rate = -first.real
        return float((1 + rate * time) * math.exp(-rate * time))
    left = (other * np.exp(first * time) - first * np.exp(other * time)) / (other - first)
    return float(left.real)


def residue(stage, vin, count, noise=0.0):
    """Differential residue for input vin and sub-ADC count.

    noise is the sampled noise of the units, input-referred, which the
    comparators never see.
    """
    sampled = np.asarray(vin, dtype=float) + noise
    high, low = stage.vcm + stage.vref / 2, stage.vcm - stage.vref / 2
    plus = side_output(stage.units_p, stage.feedback_p, stage.vcm + sampled / 2, count, high, low)
    minus = side_output(stage.units_n, stage.feedback_n, stage.vcm - sampled / 2, count, low, high)
    static = stage.loop_gain / (1 + stage.loop_gain) if math.isfinite(stage.loop_gain) else 1.0
    return (plus - minus) * static * (1 - settling_fraction(stage))


def residue_error(stage, vin):
    """Residue less 4(Vin - Vdac) for the code that the stage chooses."""
    count = code(stage, vin)
    return residue(stage, vin, count) - ideal_residue(stage, vin, count)


# ------------------------------------------------------------------------------
# Converter with an ideal back end
# ------------------------------------------------------------------------------
def convert(stage, vin, noise=0.0, bits=BITS):
    """Output codes of the converter: this stage and an ideal back end.

    The back end resolves the residue over +/- Vref in steps of 4 LSB of the
    converter, so an ideal stage gives the ideal quantizer floor(Vin / LSB).
    """
    vin = np.asarray(vin, dtype=float)
    scale = 2 ** bits
    lsb = 2 * stage.vref / scale
    count = code(stage, vin)
    fine = np.floor(residue(stage, vin, count, noise) / (4 * lsb))
    fine = np.clip(fine, -scale // 8, scale // 8 - 1)
    codes = scale // 2 + (count - UNITS // 2) * (scale // 8) + fine
    return np.clip(codes, 0, scale - 1).astype(int)


def ideal_codes(vin, vref, bits=BITS):
    scale = 2 ** bits
    return np.clip(np.floor(np.asarray(vin) / (2 * vref / scale)) + scale // 2, 0, scale - 1).astype(int)


# ------------------------------------------------------------------------------
# Coherent sine and SNDR
# ------------------------------------------------------------------------------
def coherent_cycles(count, rate, frequency):
    """Odd whole number of periods in the record nearest to frequency.

    An odd count shares no factor with a power-of-two record, so every
    sample falls on a different phase.
    """
    cycles = 2 * round((count * frequency / rate - 1) / 2) + 1
    if not 0 < cycles < count / 2:
        raise ModelError(f"{frequency:g} Hz can't be placed in {count} samples at {rate:g} Hz")
    return cycles


def sine(count, cycles, amplitude):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * index / count + 0.1)


def sndr_db(samples, cycles):
    """Signal to noise and distortion of a coherent record, DC left out."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < cycles < count / 2 or cycles != int(cycles):
        raise ModelError(f"{cycles} periods can't be resolved in {count} samples")
    if not np.all(np.isfinite(samples)):
        raise ModelError("the record holds a value that is not a number")
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[0] = 0.0
    signal = power[int(cycles)]
    rest = power.sum() - signal
    if signal <= 0:
        raise ModelError("no signal in the record")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def converter_record(stage, count=8192, rate=10e6, frequency=1e6, level_db=-1.0, seed=1):
    """Output codes of the converter for a coherent sine at level_db from full scale."""
    cycles = coherent_cycles(count, rate, frequency)
    amplitude = stage.vref * 10 ** (level_db / 20)
    vin = sine(count, cycles, amplitude)
    noise = np.random.default_rng(seed).normal(0.0, stage.noise_rms, count) if stage.noise_rms else 0.0
    return convert(stage, vin, noise), cycles


def converter_sndr(stage, count=8192, rate=10e6, frequency=1e6, level_db=-1.0, seed=1):
    """SNDR of the converter for a coherent sine at level_db from full scale."""
    return sndr_db(*converter_record(stage, count, rate, frequency, level_db, seed))


# ------------------------------------------------------------------------------
# Capacitor mismatch
# ------------------------------------------------------------------------------
def with_mismatch(stage, device_sigma, seed):
    """The stage with every unit and each half of Cf drawn apart.

    device_sigma is the sigma of one unit-size MIM device in F. Each unit is
    one device and Cf is two, each drawn on its own.
    """
    draws = np.random.default_rng(seed).normal(0.0, device_sigma, 2 * UNITS + 4)
    units_p = tuple(np.add(stage.units_p, draws[:UNITS]))
    units_n = tuple(np.add(stage.units_n, draws[UNITS:2 * UNITS]))
    feedback_p = stage.feedback_p + draws[2 * UNITS:2 * UNITS + 2].sum()
    feedback_n = stage.feedback_n + draws[2 * UNITS + 2:].sum()
    return replace(stage, units_p=units_p, units_n=units_n, feedback_p=feedback_p, feedback_n=feedback_n)


def sampled_ktc(capacitance, temperature_c):
    """kT/C of both sides' sampling capacitance, input-referred: sqrt(2kT / C)."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance)
