import math

import numpy as np
import pytest

from berylpll import measure, noise
from berylpll.loop import Filter, Loop

GRID = np.logspace(3, 9, 7)
LOOP = Loop(50e6, 16, 40e-6, Filter(13.4e3, 33e-12, 1.75e-12), 248e6, 256e-12, (30e6,))


def test_white_integral():
    assert noise.integrate(GRID, np.full(7, 1e-12), 1e4, 1e8) == pytest.approx(1e-12 * (1e8 - 1e4), rel=1e-12)
    # a bound between grid points lands on the same flat line
    assert noise.integrate(GRID, np.full(7, 1e-12), 2.5e4, 7e7) == pytest.approx(1e-12 * (7e7 - 2.5e4), rel=1e-12)


@pytest.mark.parametrize("power, expected", [
    (1, 1e-9 * math.log(3e7 / 2e4)),
    (2, 1e-9 * (1 / 2e4 - 1 / 3e7)),
])
def test_power_law_integrals(power, expected):
    assert noise.integrate(GRID, 1e-9 / GRID ** power, 2e4, 3e7) == pytest.approx(expected, rel=1e-9)


def test_white_phase_noise_jitter():
    # 1e-12 rad²/Hz over 100 MHz is 10 mrad, 1.99 ps at 800 MHz
    jitter = noise.rms_jitter(GRID, np.full(7, 1e-12), 800e6, 1e4, 1e8)
    assert jitter == pytest.approx(math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * math.pi * 800e6), rel=1e-12)
    assert jitter == pytest.approx(1.989e-12, rel=1e-3)


def test_sinusoidal_isf():
    phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    rms, dc = noise.isf_coefficients(phase, np.cos(phase))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert dc == pytest.approx(0.0, abs=1e-12)
    rms, dc = noise.isf_coefficients(phase, 0.3 + np.cos(phase - 1.0))
    assert dc == pytest.approx(0.3, rel=1e-9)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-9)


def test_isf_from_scattered_kicks():
    # kicks land at uneven phases; the fitted series gives back the function's own coefficients
    generator = np.random.default_rng(5)
    phase = np.sort(generator.uniform(0, 2 * math.pi, 30))
    fitted = noise.periodic_fit(phase, 0.2 + 0.8 * np.sin(phase) - 0.1 * np.cos(3 * phase), 4)
    grid = np.linspace(0, 2 * math.pi, 200, endpoint=False)
    rms, dc = noise.isf_coefficients(grid, fitted(grid))
    assert dc == pytest.approx(0.2, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.32 + 0.005), rel=1e-6)


def test_ring_density_weights():
    phase = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    offset = np.array([1e5, 1e6])
    # constant sensitivity and white noise: h² S / (2 pi f)², times five nodes
    flat = noise.ring_phase_density(offset, phase, np.full(32, 1e12), np.full(32, 1e-22), np.zeros(32), 1e4, 1.0, nodes=5)
    assert flat == pytest.approx(5 * 1e24 * 1e-22 / (2 * math.pi * offset) ** 2, rel=1e-12)

    # flicker through a sensitivity with no dc term vanishes, through a dc term it stays
    zero_mean = noise.ring_phase_density(offset, phase, 1e12 * np.cos(phase), np.zeros(32), np.full(32, 1e-20), 1e4, 1.0)
    assert zero_mean == pytest.approx(0.0, abs=1e-30)
    biased = noise.ring_phase_density(offset, phase, 1e12 * (0.1 + np.cos(phase)), np.zeros(32), np.full(32, 1e-20), 1e4, 1.0)
    assert biased == pytest.approx(1e24 * 0.01 * 1e-20 * (1e4 / offset) / (2 * math.pi * offset) ** 2, rel=1e-9)

    # two devices that conduct in opposite halves add in power, not in amplitude
    half = (phase < math.pi).astype(float)
    split = noise.ring_phase_density(offset, phase, np.full(32, 1e12), np.zeros(32),
                                     np.stack([1e-20 * half, 1e-20 * (1 - half)]), 1e4, [1.0, 1.0])
    assert split == pytest.approx(2 * 1e24 * 0.25 * 1e-20 * (1e4 / offset) / (2 * math.pi * offset) ** 2, rel=1e-9)


def test_fm_tone_jitter():
    # 1 MHz deviation at 1 MHz on 800 MHz: 1/(pi 800e6) = 397.9 ps peak to peak
    assert noise.tone_jitter_pp(1e6, 1e6, 800e6) == pytest.approx(397.89e-12, rel=1e-4)
    assert noise.tone_jitter_pp(1e6, 2e6, 800e6) == pytest.approx(198.94e-12, rel=1e-4)


def test_fm_tone_against_edges():
    carrier, tone, deviation = 800e6, 5e6, 2e6
    t = np.arange(0, 1e-6, 2e-12)
    phase = 2 * math.pi * carrier * t + deviation / tone * np.sin(2 * math.pi * tone * t)
    edges = measure.crossings(t, np.sin(phase), 0.0)
    drift = edges - np.arange(edges.size) / carrier
    drift -= drift.mean()
    expected = noise.tone_jitter_pp(deviation, tone, carrier)
    assert drift.max() - drift.min() == pytest.approx(expected, rel=0.01)


def test_ripple_jitter_cut_by_the_loop():
    # far above the loop the full tone shows, well inside it the loop takes most of it away
    gain = 1e9
    high = noise.ripple_jitter_pp(LOOP, 20e6, gain, 3e-3, 800e6)
    assert high == pytest.approx(noise.tone_jitter_pp(gain * 1.5e-3, 20e6, 800e6), rel=0.05)
    low = noise.ripple_jitter_pp(LOOP, 1e5, gain, 3e-3, 800e6)
    assert low < 0.05 * noise.tone_jitter_pp(gain * 1.5e-3, 1e5, 800e6)


def test_reference_shape():
    single = noise.dbc_per_hz(noise.reference_density(np.array([10e3, 100e6])))
    assert single[0] == pytest.approx(10 * math.log10(1e-13 + 1e-15), abs=1e-9)
    assert single[1] == pytest.approx(10 * math.log10(1e-17 + 1e-15), abs=1e-9)


def test_transfers_at_the_ends():
    low, high = 1e3, 20e6
    assert abs(noise.input_transfer(LOOP, low)) == pytest.approx(16, rel=1e-3)
    assert abs(noise.vco_transfer(LOOP, high)) == pytest.approx(1, rel=0.05)
    assert abs(noise.vco_transfer(LOOP, low)) < 1e-4
    assert abs(noise.pump_transfer(LOOP, low)) == pytest.approx(2 * math.pi * 16 / 40e-6, rel=1e-3)


@pytest.mark.parametrize("frequency, density, low, high", [
    (GRID, -np.ones(7), 1e4, 1e8),
    (GRID[::-1], np.ones(7), 1e4, 1e8),
    (GRID, np.ones(6), 1e4, 1e8),
    (GRID, np.full(7, np.nan), 1e4, 1e8),
    (GRID, np.ones(7), 1e2, 1e8),
    (GRID, np.ones(7), 1e8, 1e4),
    (GRID, np.ones(7), 1e4, 1e10),
])
def test_bad_spectrum(frequency, density, low, high):
    with pytest.raises(ValueError):
        noise.integrate(frequency, density, low, high)


@pytest.mark.parametrize("phase", [
    np.array([0.0, 1.0]),
    np.array([0.0, 2.0, 1.0, 3.0]),
    np.array([0.0, 1.0, 2.0, 7.0]),
    np.array([0.0, 1.0, np.nan, 3.0]),
])
def test_bad_isf(phase):
    with pytest.raises(ValueError):
        noise.isf_coefficients(phase, np.ones(phase.size))


def test_bad_tone():
    with pytest.raises(ValueError):
        noise.tone_jitter_pp(1e6, 0.0, 800e6)
    with pytest.raises(ValueError):
        noise.tone_jitter_pp(float("nan"), 1e6, 800e6)
    with pytest.raises(ValueError):
        noise.ripple_jitter_pp(LOOP, 1e6, 1e9, -3e-3, 800e6)


def kicked_ring(sensitivity, charge=5e-15, kicks=24, frequency=800e6):
    period = 1 / frequency
    times = 15e-9 + np.arange(kicks) * (3 * period + period / kicks)
    t = np.arange(0, times[-1] + 4 * period, 1e-12)
    phase = 2 * math.pi * frequency * t
    at = []
    for kick in times:
        # the phase where the kick lands, with every earlier kick's step in it
        x = np.mod(np.interp(kick, t, phase), 2 * math.pi)
        at.append(x)
        phase[t >= kick] += charge * sensitivity(x)
    taps = [0.5 + 0.5 * np.sin(phase - 4 * math.pi * tap / 5) for tap in range(5)]
    return t, taps, times, np.array(at)


def test_isf_from_kicks():
    def shape(x):
        return 1e12 * (0.2 + np.cos(x))

    t, taps, kicks, at = kicked_ring(shape)
    phase, sensitivity, period, first = noise.isf_from_kicks(t, taps, 0.5, kicks, 5e-15)
    assert period == pytest.approx(1.25e-9, rel=1e-6)
    assert first < kicks[0]
    order = np.argsort(at)
    assert phase == pytest.approx(at[order], abs=1e-3)
    assert sensitivity == pytest.approx(shape(at[order]), rel=1e-3, abs=2e9)


@pytest.mark.parametrize("kicks, charge", [
    (np.array([15e-9, 20e-9]), 5e-15),
    (np.array([20e-9, 15e-9, 25e-9]), 5e-15),
    (np.array([15e-9, 20e-9, 25e-9]), 0.0),
])
def test_bad_kicks(kicks, charge):
    t = np.arange(0, 40e-9, 1e-12)
    taps = [0.5 + 0.5 * np.sin(2 * math.pi * 800e6 * t - tap) for tap in range(5)]
    with pytest.raises(ValueError):
        noise.isf_from_kicks(t, taps, 0.5, kicks, charge)


def test_kicks_on_a_stopped_ring():
    t = np.arange(0, 40e-9, 1e-12)
    taps = [np.full(t.size, 0.5 * tap / 5) for tap in range(5)]
    with pytest.raises(ValueError):
        noise.isf_from_kicks(t, taps, 0.5, np.array([15e-9, 20e-9, 25e-9]), 5e-15)
