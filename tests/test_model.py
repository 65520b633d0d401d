# ==============================================================================
# test_model.py  error and noise model against hand results
# ==============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import stage as model  # noqa: E402
from stage import ModelError, Stage  # noqa: E402

VREF = 0.5
COUNT = 8192
CYCLES = 819
FULL = VREF * 10 ** (-1 / 20)
SIGNAL = FULL ** 2 / 2
QUANTIZATION = (2 * VREF / 1024) ** 2 / 12


def sndr(stage, amplitude=FULL, noise=0.0, bits=10):
    vin = model.sine(COUNT, CYCLES, amplitude)
    return model.sndr_db(model.convert(stage, vin, noise, bits=bits), CYCLES)


def unit_large(side="p", k=5, share=0.01):
    units = [100e-15] * 8
    units[k - 1] *= 1 + share
    return Stage(**{f"units_{side}": tuple(units)})


# ------------------------------------------------------------------------------
# Ideal stage
# ------------------------------------------------------------------------------
def test_ideal_residue_is_exact():
    vin = np.linspace(-0.5, 0.5, 2001)
    count = model.code(Stage(), vin)
    assert np.allclose(model.residue(Stage(), vin, count), 4 * (vin - (count - 4) * VREF / 4), rtol=0, atol=1e-12)
    assert count[0] == 0 and count[-1] == 8


@pytest.mark.parametrize("vin, count", [(-0.45, 0), (-0.35, 1), (-0.1, 3), (0.01, 4), (0.07, 5), (0.44, 8)])
def test_ideal_code(vin, count):
    assert model.code(Stage(), vin) == count


def test_ideal_stage_is_the_ideal_quantizer():
    vin = np.random.default_rng(5).uniform(-0.6, 0.6, 50000)
    assert np.array_equal(model.convert(Stage(), vin), model.ideal_codes(vin, VREF))


def test_ideal_sndr():
    # 6.02 x 10 + 1.76 - 1 = 60.96 dB for a -1 dBFS sine; the coherent record
    # lands within 0.1 dB of it
    assert sndr(Stage()) == pytest.approx(60.96, abs=0.1)


# ------------------------------------------------------------------------------
# Gain error
# ------------------------------------------------------------------------------
def test_gain_error_residue():
    # loop gain 99 leaves 99/100 of the residue: Vin = 0.1 V, code 5,
    # 4 x (0.1 - 0.125) = -0.1 V becomes -0.099 V
    stage = Stage(loop_gain=99)
    assert model.residue(stage, 0.1, 5) == pytest.approx(-0.099, abs=1e-12)
    assert model.residue_error(stage, 0.1) == pytest.approx(0.001, abs=1e-12)


def test_gain_error_sndr():
    # A 0.1 V sine crosses only the thresholds at +/-62.5 mV. The 1% gain error
    # e = -0.01 (Vin - Vdac) is a gain term plus 0.01 Vdac, a three-level wave
    # of +/-1.25 mV while |Vin| > 62.5 mV. With t0 = asin(0.0625 / 0.1) = 0.6751:
    #   power       1.25^2 (1 - 2 t0 / pi)       = 0.8909 mV2
    #   fundamental (4 x 1.25 cos t0 / pi)^2 / 2 = 0.7717 mV2
    #   rest                                     = 0.1192 mV2
    # Signal 0.1^2 / 2 = 5e-3 V2, so 46.23 dB with a fine back end, and with
    # 10-bit quantization (0.0795 mV2) added, 44.01 dB.
    stage = Stage(loop_gain=99)
    assert sndr(stage, amplitude=0.1, bits=20) == pytest.approx(46.23, abs=0.15)
    assert sndr(stage, amplitude=0.1) == pytest.approx(44.01, abs=0.15)


# ------------------------------------------------------------------------------
# Moved threshold
# ------------------------------------------------------------------------------
def test_moved_threshold_residue():
    # comparator 5 at 62.5 + 40 mV: Vin = 0.08 V now gets code 4, so the
    # residue is 4 x 0.08 = 0.32 V, inside the back end's +/-0.5 V
    stage = Stage(trip_errors=(0, 0, 0, 0, 0.04, 0, 0, 0))
    assert model.code(stage, 0.08) == 4
    assert model.residue(stage, 0.08, 4) == pytest.approx(0.32, abs=1e-12)
    assert model.residue_error(stage, 0.08) == pytest.approx(0.0, abs=1e-12)


def test_moved_threshold_sndr_unchanged():
    # the residue stays within +/-Vref, so the back end takes up the other
    # code and every output code equals the ideal one
    stage = Stage(trip_errors=(0, 0, 0, 0, 0.04, 0, 0, 0))
    vin = model.sine(COUNT, CYCLES, FULL)
    assert np.array_equal(model.convert(stage, vin), model.convert(Stage(), vin))


def test_threshold_beyond_redundancy_fails():
    # moved by 80 mV, Vin = 0.14 V keeps code 4 and a 0.56 V residue, which
    # the back end clips
    stage = Stage(trip_errors=(0, 0, 0, 0, 0.08, 0, 0, 0))
    assert model.convert(stage, 0.14) < model.ideal_codes(0.14, VREF)


# ------------------------------------------------------------------------------
# One unit 1% large
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("vin, count, expected", [(0.1, 5, -0.101), (0.05, 4, 0.201375)])
def test_unit_large_residue(vin, count, expected):
    # P unit 5 of 101 fF, Cf 200 fF. At 0.1 V (code 5) its plate goes from
    # 0.95 V to VREFP 1.15 V: 0.01 x 100 fF x -0.2 V / 200 fF = -1 mV on
    # -0.1 V. At 0.05 V (code 4) from 0.925 V to VREFN 0.65 V: +1.375 mV on 0.2 V.
    stage = unit_large()
    assert model.code(stage, vin) == count
    assert model.residue(stage, vin, count) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("vin", [0.1, 0.05])
def test_unit_large_either_side(vin):
    # the N side is the mirror image: at 0.1 V its unit 5 goes from 0.85 V to
    # VREFN, and the residue moves by the same -1 mV
    count = model.code(Stage(), vin)
    assert model.residue(unit_large("n"), vin, count) == pytest.approx(model.residue(unit_large("p"), vin, count),
                                                                       abs=1e-12)


def test_unit_large_sndr():
    # Input-referred, the error is 0.01 / 8 (Vin/2 + 0.9 - Vbottom): a gain
    # term and a step of a = +/-0.3125 mV at the 62.5 mV threshold. For the
    # sine of A = 0.4456 V, t0 = asin(0.0625 / A) = 0.1407:
    #   power       a^2                        = 0.09766 mV2
    #   DC          (2 a t0 / pi)^2            = 0.00078 mV2
    #   fundamental (4 a cos t0 / pi)^2 / 2    = 0.07761 mV2
    #   rest                                   = 0.01927 mV2
    # Signal 0.09928 V2 gives 67.12 dB with a fine back end, and 60.02 dB with
    # 10-bit quantization (0.07947 mV2) added.
    assert sndr(unit_large(), bits=20) == pytest.approx(67.12, abs=0.1)
    assert sndr(unit_large()) == pytest.approx(60.02, abs=0.1)


def test_unit_two_percent_sndr():
    # a 2% unit doubles the step: rest 0.07707 mV2, 57.99 dB at 10 bits
    assert sndr(unit_large(share=0.02)) == pytest.approx(57.99, abs=0.1)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_noise_sndr():
    # 0.5 mV rms against 0.09928 V2: 10 log10(0.09928 / 0.25e-6) = 55.99 dB
    noise = np.random.default_rng(1).normal(0.0, 0.5e-3, COUNT)
    assert sndr(Stage(), noise=noise, bits=20) == pytest.approx(55.99, abs=0.15)


def test_converter_sndr_draws_noise_from_the_seed():
    stage = Stage(noise_rms=0.5e-3)
    first = model.converter_sndr(stage, seed=3)
    assert model.converter_sndr(stage, seed=3) == first
    assert model.converter_sndr(stage, seed=4) != first
    # 0.5 mV and 10-bit quantization: 10 log10(0.09928 / (0.25e-6 + 0.0795e-6)) = 54.79 dB
    assert first == pytest.approx(54.79, abs=0.15)


def test_comparators_see_no_sampled_noise():
    # 20 mV of noise on a 10 mV input changes the residue, not the code
    stage = Stage()
    assert model.code(stage, 0.0525) == 4
    assert model.residue(stage, 0.0525, 4, noise=0.02) == pytest.approx(4 * 0.0725, abs=1e-12)


def test_sampled_ktc():
    # 2 kT / 800 fF at 27 C: 2 x 4.1440e-21 / 8e-13 = 1.0360e-8 V2, 101.8 uV
    assert model.sampled_ktc(800e-15, 27) == pytest.approx(101.76e-6, rel=1e-3)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_single_pole_settling():
    # PM 90: exp(-2 pi 10 MHz x 44 ns) = exp(-2.7646) = 0.06300
    stage = Stage(unity_hz=10e6, phase_margin_deg=90, settling_s=44e-9)
    assert model.settling_fraction(stage) == pytest.approx(0.06300, rel=1e-3)
    assert model.residue(stage, 0.1, 5) == pytest.approx(-0.1 * (1 - 0.06300), rel=1e-4)


def test_two_pole_settling_rings():
    # PM 60: p2 = wu tan 60 = 1.732 wu, wt = wu sqrt(1 + 1/3) = 1.1547 wu,
    # wn = sqrt(wt p2) = 1.4142 wu, zeta = p2 / (2 wn) = 0.6124 and
    # wd = wn sqrt(1 - zeta^2) = 1.1180 wu. The error left,
    # exp(-zeta wn t) (cos wd t + zeta / sqrt(1 - zeta^2) sin wd t), is
    #   wu t = 3:  0.07439 x (-0.9781 + 0.7746 x -0.2104) = -0.0849 (overshoot)
    #   wu t = 6:  0.005539 x (0.9140 + 0.7746 x 0.4057) = +0.00680
    unity = 1e7
    for product, expected in [(3, -0.0849), (6, 0.00680)]:
        stage = Stage(unity_hz=unity, phase_margin_deg=60, settling_s=product / (2 * math.pi * unity))
        assert model.settling_fraction(stage) == pytest.approx(expected, rel=3e-3)


def test_settling_near_one_pole():
    single = Stage(unity_hz=30e6, phase_margin_deg=90, settling_s=40e-9)
    assert model.settling_fraction(replace(single, settling_s=44e-9)) < model.settling_fraction(single)
    nearly = replace(single, phase_margin_deg=89.9)
    assert model.settling_fraction(nearly) == pytest.approx(model.settling_fraction(single), rel=0.02)


def test_settling_time():
    assert model.settling_time(10e6) == pytest.approx(44e-9)


# ------------------------------------------------------------------------------
# SNDR measurement
# ------------------------------------------------------------------------------
def test_sndr_of_a_known_harmonic():
    # tone of 1 and a third harmonic of 0.01: 40 dB, whatever the DC
    index = np.arange(1024)
    record = 0.3 + np.sin(2 * np.pi * 31 * index / 1024) + 0.01 * np.sin(2 * np.pi * 93 * index / 1024)
    assert model.sndr_db(record, 31) == pytest.approx(40.0, abs=1e-9)


def test_sndr_reads_the_named_bin():
    index = np.arange(1024)
    record = np.sin(2 * np.pi * 31 * index / 1024) + 0.1 * np.sin(2 * np.pi * 45 * index / 1024)
    assert model.sndr_db(record, 31) == pytest.approx(20.0, abs=1e-9)
    assert model.sndr_db(record, 45) == pytest.approx(-20.0, abs=1e-9)


def test_coherent_cycles():
    assert model.coherent_cycles(8192, 10e6, 1e6) == 819
    assert model.coherent_cycles(4096, 10e6, 1e6) == 409


@pytest.mark.parametrize("record, cycles", [
    (np.array([0.0, 1.0, np.nan, 1.0] * 4), 1),
    (np.zeros(4), 1),
    (np.ones(64), 40),
    (np.ones(64), 3.5),
    (np.zeros(64), 3),
])
def test_sndr_refuses_bad_records(record, cycles):
    with pytest.raises(ModelError):
        model.sndr_db(record, cycles)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
def test_mismatch_of_zero_leaves_the_stage():
    assert model.with_mismatch(Stage(), 0.0, 1) == Stage()


def test_mismatch_draws_each_device():
    drawn = [model.with_mismatch(Stage(), 0.1e-15, seed) for seed in range(2000)]
    units = np.array([stage.units_p + stage.units_n for stage in drawn]) - 100e-15
    feedback = np.array([(stage.feedback_p, stage.feedback_n) for stage in drawn]) - 200e-15
    assert units.std() == pytest.approx(0.1e-15, rel=0.03)
    # Cf is two devices, so sqrt(2) times one device's sigma
    assert feedback.std() == pytest.approx(math.sqrt(2) * 0.1e-15, rel=0.05)
    assert model.with_mismatch(Stage(), 0.1e-15, 7) == model.with_mismatch(Stage(), 0.1e-15, 7)


# ------------------------------------------------------------------------------
# Parameters that can't be used
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    {"units_p": (100e-15,) * 7},
    {"trip_errors": (0.0,) * 9},
    {"feedback_n": 0.0},
    {"loop_gain": -10.0},
    {"unity_hz": 0.0},
    {"phase_margin_deg": 0.0},
    {"noise_rms": -1e-6},
])
def test_bad_parameters(change):
    with pytest.raises(ModelError):
        Stage(**change)
