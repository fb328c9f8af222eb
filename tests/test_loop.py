import json

import numpy as np
import pytest

from siacell import loop
from siacell.loop import MeasurementError
from siacell.pointer import Pointer, unrotated

SEED = 1
SIGMA = 0.01


def spectrum(signal):
    return loop.welch(signal)


def noise():
    return SIGMA * np.random.default_rng(SEED).standard_normal(loop.SAMPLES)


def test_slope_of_differenced_white_noise():
    white = np.random.default_rng(SEED).standard_normal(loop.SAMPLES + 1)
    assert loop.slope(*spectrum(np.diff(white))) == pytest.approx(20.0, abs=1.0)


def test_slope_of_white_noise():
    white = np.random.default_rng(SEED).standard_normal(loop.SAMPLES)
    assert loop.slope(*spectrum(white)) == pytest.approx(0.0, abs=1.0)


def test_total_power_of_white_noise():
    freqs, density = spectrum(noise())
    assert freqs[1] - freqs[0] == pytest.approx(1 / loop.SEGMENT)
    assert density.sum() * (freqs[1] - freqs[0]) == pytest.approx(SIGMA**2, rel=0.05)


def test_in_band_power_of_white_noise():
    freqs, density = spectrum(noise())
    bins = round(loop.BAND[1] * loop.SEGMENT) - round(loop.BAND[0] * loop.SEGMENT) + 1
    assert loop.band_bins(freqs, loop.BAND).sum() == bins

    # one-sided, 2 sigma^2 per fs; the sum over the band scatters by about 5 % from seed to seed
    expected = 2 * SIGMA**2 * bins / loop.SEGMENT
    assert loop.in_band_power(freqs, density) == pytest.approx(expected, rel=0.1)


# hann leakage reaches one bin either side of the tone, still inside the band
@pytest.mark.parametrize("k", [5, 32, 63])
def test_in_band_power_of_a_tone(k):
    amplitude = 0.5
    n = np.arange(loop.SAMPLES)
    tone = amplitude * np.sin(2 * np.pi * k * n / loop.SEGMENT + 0.3)
    assert loop.in_band_power(*spectrum(tone)) == pytest.approx(amplitude**2 / 2, rel=1e-3)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_band_past_the_spectrum(edge):
    freqs, density = spectrum(np.random.default_rng(SEED).standard_normal(loop.SAMPLES))
    step = freqs[1] - freqs[0]
    band = (freqs[0] - 1e-3 * step, loop.BAND[1]) if edge == "low" else (loop.BAND[0], freqs[-1] + 1e-3 * step)
    with pytest.raises(MeasurementError, match="outside the spectrum"):
        loop.slope(freqs, density, band)
    with pytest.raises(MeasurementError, match="outside the spectrum"):
        loop.in_band_power(freqs, density, band)


def test_band_at_the_spectrum_ends():
    freqs, density = spectrum(np.random.default_rng(SEED).standard_normal(loop.SAMPLES))
    loop.slope(freqs, density, (freqs[1], freqs[-1]))
    with pytest.raises(MeasurementError, match="DC"):
        loop.slope(freqs, density, (freqs[0], loop.BAND[1]))


def test_in_band_comparison_either_order():
    assert loop.quieter(1e-9, 2e-6)
    assert not loop.quieter(2e-6, 1e-9)


def test_running_sum_span():
    span = loop.ring_span(loop.DAC1_MISMATCH)
    assert span == pytest.approx(0.006325, abs=1e-12)
    inside = loop.running_sum([-0.4 * span, 0.5 * span, 0.5 * span, -0.6 * span])
    assert loop.within_span(inside, span)
    past = loop.running_sum([-0.4 * span, 0.5 * span, 0.5 * span + 1e-8, -0.6 * span])
    assert not loop.within_span(past, span)


def test_missing_mismatch_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        loop.load_mismatch(tmp_path / "absent.json")


def test_seven_mismatch_values(tmp_path):
    path = tmp_path / "seven.json"
    path.write_text(json.dumps(list(loop.DAC1_MISMATCH[:7])))
    with pytest.raises(MeasurementError, match="expected 8 numbers, got 7"):
        loop.load_mismatch(path)


def test_string_in_mismatch(tmp_path):
    path = tmp_path / "string.json"
    values = list(loop.DAC1_MISMATCH)
    values[3] = "0.0028"
    path.write_text(json.dumps(values))
    with pytest.raises(MeasurementError, match="e3 is '0.0028', not a number"):
        loop.load_mismatch(path)


def test_command_refuses_garbled_mismatch(tmp_path, capsys):
    path = tmp_path / "seven.json"
    path.write_text(json.dumps(list(loop.DAC1_MISMATCH[:7])))
    assert loop.main(["--mismatch", str(path), "--out", str(tmp_path / "out")]) == 2
    assert "expected 8 numbers" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_rotated_loop_passes():
    span = loop.ring_span(loop.DAC1_MISMATCH)
    rotated = loop.measure(loop.simulate(Pointer().step))
    straight = loop.measure(loop.simulate(unrotated))
    failed = [rule for rule, passed in loop.judge(rotated, straight, span).items() if not passed]
    assert failed == []


def off_by_one():
    position = loop.CELLS - 1

    def select(code):
        nonlocal position
        enables = [(cell - position - 1) % loop.CELLS < code for cell in range(loop.CELLS)]
        position = (position + code + 1) % loop.CELLS
        return enables

    return select


def test_off_by_one_pointer_breaks_the_bound():
    span = loop.ring_span(loop.DAC1_MISMATCH)
    running = loop.running_sum(loop.simulate(off_by_one()).errors)
    assert not loop.within_span(running, span)


def judged(rotated_slope, unrotated_slope, rotated_power=1.0, unrotated_power=2.0):
    rotated = {"running": [0.0, 0.001], "slope": rotated_slope, "in_band": rotated_power, "clipped": 0}
    unrotated = {"running": [0.0, 0.5], "slope": unrotated_slope, "in_band": unrotated_power, "clipped": 0}
    return loop.judge(rotated, unrotated, span=0.002)


@pytest.mark.parametrize("rotated_slope, unrotated_slope, passes", [
    (17.01, 0.0, True), (16.99, 0.0, False), (22.99, 0.0, True), (23.01, 0.0, False),
    (20.0, 4.99, True), (20.0, 5.0, False),
])
def test_slope_window_edges(rotated_slope, unrotated_slope, passes):
    assert all(judged(rotated_slope, unrotated_slope).values()) == passes


def test_clipped_code_fails():
    rules = judged(20.0, 0.0)
    assert all(rules.values())
    rotated = {"running": [0.0], "slope": 20.0, "in_band": 1.0, "clipped": 1}
    unrotated = {"running": [0.0], "slope": 0.0, "in_band": 2.0, "clipped": 0}
    assert not all(loop.judge(rotated, unrotated, span=0.002).values())
