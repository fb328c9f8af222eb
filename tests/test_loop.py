import json

import numpy as np
import pytest

from siacell import loop
from siacell.loop import MeasurementError
from siacell.pointer import Pointer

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
    ends = (freqs[1], freqs[-1])

    # every bin but DC, the last one included
    fit = np.polyfit(np.log10(freqs[1:]), 10 * np.log10(density[1:]), 1)[0]
    assert loop.slope(freqs, density, ends) == pytest.approx(fit, rel=1e-12)
    assert loop.slope(freqs, density, ends) == pytest.approx(0.0, abs=1.0)
    assert loop.in_band_power(freqs, density, ends) == pytest.approx(density[1:].sum() / loop.SEGMENT, rel=1e-12)
    with pytest.raises(MeasurementError, match="DC"):
        loop.slope(freqs, density, (freqs[0], loop.BAND[1]))


def test_in_band_comparison_either_order():
    assert loop.quieter(1e-9, 2e-6)
    assert not loop.quieter(2e-6, 1e-9)


def test_in_band_ratio_either_order():
    # 1e-9 / 2e-6 = 1 / 2000, so -30 dB less 10 log10(2) = 3.0103 dB
    assert loop.ratio_db(1e-9, 2e-6) == pytest.approx(-33.0103, abs=1e-4)
    assert loop.ratio_db(2e-6, 1e-9) == pytest.approx(33.0103, abs=1e-4)
    assert loop.ratio_db(0.0, 2e-6) is None


def test_running_sum_from_zero():
    assert loop.running_sum([0.5, -1.0, 0.25]).tolist() == [0.0, 0.5, -0.5, -0.25]

    # two errors of the same sign: the 0 before the first sample sets one end of the span
    span = loop.ring_span(loop.DAC1_MISMATCH)
    assert not loop.within_span(loop.running_sum([0.6 * span, 0.6 * span]), span)
    assert loop.within_span(loop.running_sum([0.4 * span, 0.4 * span]), span)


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


# averaging and the single-input figures

def test_average_of_two_densities():
    freqs = np.array([0.0, 0.25, 0.5])
    _, mean = loop.averaged([(freqs, np.array([1.0, 2.0, 4.0])), (freqs, np.array([3.0, 6.0, 0.0]))])
    assert mean.tolist() == [2.0, 4.0, 2.0]


def test_averaged_power_law_keeps_its_slope():
    freqs = np.arange(loop.SEGMENT // 2 + 1) / loop.SEGMENT
    mean = loop.averaged([(freqs, freqs**2), (freqs, 3 * freqs**2)])
    assert loop.slope(*mean) == pytest.approx(20.0, abs=1e-9)
    assert loop.in_band_power(*mean) == pytest.approx(2 * loop.in_band_power(freqs, freqs**2), rel=1e-12)


def test_averaging_refuses_other_grids():
    freqs = np.array([0.0, 0.25, 0.5])
    with pytest.raises(MeasurementError, match="spectrum 2 lies on another frequency grid"):
        loop.averaged([(freqs, np.ones(3)), (freqs * 2, np.ones(3))])
    with pytest.raises(MeasurementError, match="spectrum 2 lies on another frequency grid"):
        loop.averaged([(freqs, np.ones(3)), (freqs, np.ones(4))])
    with pytest.raises(MeasurementError, match="no spectra"):
        loop.averaged([])


def test_share_at_the_window_edges():
    assert loop.inside_window([16.99, 17.01, 22.99, 23.01]) == 2
    assert loop.inside_window([17.0, 23.0]) == 2
    assert loop.inside_window([]) == 0


def record(span=0.001, slope=20.0, rotated_power=1e-9, unrotated_power=1e-6):
    return {
        "rotated": {"running": [0.0, span], "running_span": span, "slope": slope, "in_band": rotated_power},
        "unrotated": {"running": [0.0, 0.5], "running_span": 0.5, "slope": 0.0, "in_band": unrotated_power},
    }


@pytest.mark.parametrize("position", [0, 15])
def test_bound_break_found_first_or_last(position):
    records = [record() for _ in range(16)]
    records[position] = record(span=0.002 + 2 * loop.ROUNDOFF)
    assert loop.broken_bound(records, span=0.002) == [position + 1]
    assert loop.broken_bound([record(span=0.002 + 0.5 * loop.ROUNDOFF)], span=0.002) == []


def test_widest_either_order():
    assert loop.widest([record(span=0.001), record(span=0.002)]) == 2
    assert loop.widest([record(span=0.002), record(span=0.001)]) == 1


def test_single_figures_either_order():
    for order in ([16.0, 24.0], [24.0, 16.0]):
        figures = loop.singles([record(slope=value) for value in order])
        assert (figures["lowest_slope"], figures["highest_slope"], figures["inside"]) == (16.0, 24.0, 0)
    figures = loop.singles([record(rotated_power=2e-6, unrotated_power=1e-6), record()])
    assert figures["quieter"] == 1
    figures = loop.singles([record(), record(rotated_power=2e-6, unrotated_power=1e-6)])
    assert figures["quieter"] == 1


def summary(rotated_slope=20.0, unrotated_slope=0.0, rotated_power=1e-9, unrotated_power=1e-6, broken=()):
    return {"rotated_slope": rotated_slope, "unrotated_slope": unrotated_slope, "rotated_in_band": rotated_power,
            "unrotated_in_band": unrotated_power, "broken": list(broken)}


@pytest.mark.parametrize("rotated_slope, unrotated_slope, passes", [
    (17.01, 0.0, True), (16.99, 0.0, False), (22.99, 0.0, True), (23.01, 0.0, False),
    (20.0, 4.99, True), (20.0, 5.0, False),
])
def test_slope_window_edges(rotated_slope, unrotated_slope, passes):
    assert all(loop.judge(summary(rotated_slope, unrotated_slope)).values()) == passes


def test_ensemble_in_band_either_order():
    assert all(loop.judge(summary(rotated_power=1e-9, unrotated_power=2e-6)).values())
    rules = loop.judge(summary(rotated_power=2e-6, unrotated_power=1e-9))
    assert [rule for rule, passed in rules.items() if not passed] == ["ensemble rotated in-band error below unrotated"]


def test_broken_bound_fails_the_ensemble():
    rules = loop.judge(summary(broken=[32]))
    assert [rule for rule, passed in rules.items() if not passed] == [loop.BOUND_RULE]


# case files

def write_cases(path, entries, **keys):
    path.write_text(json.dumps({**keys, "inputs": entries}))
    return path


def entry(dbfs=-10.0, cycles=20.0, phase=1.0):
    return {"dbfs": dbfs, "cycles": cycles, "phase": phase}


def test_ensemble_file_is_what_its_generator_writes():
    inputs, header = loop.load_ensemble()
    assert len(inputs) == 32
    assert header["generator"] == (f"python3 -m siacell.loop --draw tests/cases/shaping/ensemble.json "
                                   f"--seed {header['seed']} --count 32")
    assert inputs == loop.draw(header["seed"], 32)


def test_drawn_file_loads_as_drawn(tmp_path):
    path = tmp_path / "ensemble.json"
    assert loop.main(["--draw", str(path), "--seed", "5", "--count", "16"]) == 0
    inputs, header = loop.load_ensemble(path)
    assert inputs == loop.draw(5, 16)
    assert header["seed"] == 5


def test_draw_needs_a_seed(tmp_path):
    with pytest.raises(SystemExit):
        loop.main(["--draw", str(tmp_path / "ensemble.json")])
    with pytest.raises(SystemExit):
        loop.main(["--seed", "1"])
    assert not (tmp_path / "ensemble.json").exists()


def test_draw_refuses_a_short_ensemble(tmp_path, capsys):
    path = tmp_path / "ensemble.json"
    assert loop.main(["--draw", str(path), "--seed", "5", "--count", "15"]) == 2
    assert "at least 16 inputs, not 15" in capsys.readouterr().err
    assert not path.exists()


def entries(count):
    return [entry(cycles=20.0 + index) for index in range(count)]


@pytest.mark.parametrize("count, passes", [(15, False), (16, True)])
def test_ensemble_of_fifteen_and_sixteen(tmp_path, count, passes):
    path = write_cases(tmp_path / "ensemble.json", entries(count))
    if passes:
        assert len(loop.load_ensemble(path)[0]) == 16
    else:
        with pytest.raises(MeasurementError, match="15 inputs, fewer than 16"):
            loop.load_ensemble(path)


@pytest.mark.parametrize("key, value, says", [
    ("dbfs", -20.001, "dbfs -20.001 dBFS lies outside -20 to -3 dBFS"),
    ("dbfs", -2.999, "dbfs -2.999 dBFS lies outside -20 to -3 dBFS"),
    ("cycles", 3.999, "cycles 3.999 cycles lies outside 4 to 128 cycles"),
    ("cycles", 128.001, "cycles 128.001 cycles lies outside 4 to 128 cycles"),
    ("phase", -0.001, "phase -0.001 rad lies outside"),
    ("phase", 6.284, "phase 6.284 rad lies outside"),
    ("dbfs", "-10", "dbfs is '-10', not a finite number"),
    ("cycles", True, "cycles is True, not a finite number"),
    ("phase", float("nan"), "phase is nan, not a finite number"),
    ("phase", None, "phase is None, not a finite number"),
])
def test_input_past_a_limit_or_garbled(tmp_path, key, value, says):
    listed = entries(16)
    listed[-1][key] = value
    path = write_cases(tmp_path / "ensemble.json", listed)
    with pytest.raises(MeasurementError, match=f"input 16: {says}"):
        loop.load_ensemble(path)


def test_inputs_at_the_limits(tmp_path):
    listed = [entry(-20.0, 4.0, 0.0), entry(-3.0, 128.0, 2 * np.pi)] + entries(14)
    inputs, _ = loop.load_ensemble(write_cases(tmp_path / "ensemble.json", listed))
    assert inputs[:2] == [loop.Input(-20.0, 4.0, 0.0), loop.Input(-3.0, 128.0, 2 * np.pi)]


def test_repeated_input(tmp_path):
    listed = entries(16)
    listed[15] = dict(listed[3])
    with pytest.raises(MeasurementError, match="input 16: repeats input 4"):
        loop.load_ensemble(write_cases(tmp_path / "ensemble.json", listed))


@pytest.mark.parametrize("text, says", [
    ("", "not JSON"),
    ('{"inputs": [{"dbfs": -10, "cycles": 20, "phase": 1}', "not JSON"),
    ("[]", "expected an object with a list of inputs"),
    ('{"inputs": {"dbfs": -10}}', "expected an object with a list of inputs"),
    ('{"input": []}', "expected an object with a list of inputs"),
])
def test_garbled_case_file(tmp_path, text, says):
    path = tmp_path / "ensemble.json"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=says):
        loop.load_ensemble(path)


def test_entry_without_a_phase_or_with_another_key(tmp_path):
    listed = entries(16)
    del listed[0]["phase"]
    with pytest.raises(MeasurementError, match="input 1: no phase"):
        loop.load_ensemble(write_cases(tmp_path / "ensemble.json", listed))
    listed = entries(16)
    listed[0]["dbfs_"] = 1.0
    with pytest.raises(MeasurementError, match=r"input 1: unknown keys \['dbfs_'\]"):
        loop.load_ensemble(write_cases(tmp_path / "ensemble.json", listed))
    listed = entries(16)
    listed[0] = [-10.0, 20.0, 1.0]
    with pytest.raises(MeasurementError, match="input 1: expected an object"):
        loop.load_ensemble(write_cases(tmp_path / "ensemble.json", listed))


def test_command_refuses_missing_or_short_files(tmp_path, capsys):
    out = tmp_path / "out"
    assert loop.main(["--ensemble", str(tmp_path / "absent.json"), "--out", str(out)]) == 2
    assert "cannot read the case file" in capsys.readouterr().err
    short = write_cases(tmp_path / "short.json", entries(15))
    assert loop.main(["--ensemble", str(short), "--out", str(out)]) == 2
    assert "fewer than 16" in capsys.readouterr().err
    assert loop.main(["--cases", str(tmp_path / "absent.json"), "--out", str(out)]) == 2
    assert "cannot read the case file" in capsys.readouterr().err
    assert not out.exists()


def test_stimulus_of_an_input():
    source = loop.Input(-6.0, 7.5, 0.4)
    n = np.arange(loop.SAMPLES)
    expected = 4 + 4 * 10 ** (-6.0 / 20) * np.sin(2 * np.pi * 7.5 * n / loop.SAMPLES + 0.4)
    assert np.array_equal(loop.stimulus(source), expected)
    assert loop.FIRST.amplitude == 3.0
    assert np.array_equal(loop.stimulus(), 4 + 3 * np.sin(2 * np.pi * 13 * n / loop.SAMPLES))


def test_clipped_codes_are_an_input_error():
    with pytest.raises(MeasurementError, match=r"input 1 \(3.00 dBFS.*clipped codes after sample 16 in the rotated"):
        loop.run_inputs([loop.Input(3.0, 13.0, 0.0)])


# runs of the ensemble with the pointer model

def test_ensemble_passes(tmp_path, capsys):
    out = tmp_path / "out"
    assert loop.main(["--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "rotated selection: pointer model" in printed
    assert "FAIL" not in printed
    figures = json.loads((out / "figures.json").read_text())
    assert (out / "spectra.png").stat().st_size > 0
    assert figures["pass"] and all(figures["rules"].values())
    result = figures["summary"]
    assert result["rotated_slope"] == pytest.approx(20.44, abs=0.005)
    assert result["unrotated_slope"] == pytest.approx(-25.94, abs=0.005)
    assert result["rotated_in_band"] == pytest.approx(1.569e-9, rel=5e-4)
    assert result["unrotated_in_band"] == pytest.approx(1.608e-6, rel=5e-4)
    assert result["ratio_db"] == pytest.approx(-30.11, abs=0.005)
    assert "rotated against unrotated in-band error: -30.11 dB" in printed
    assert (result["inside"], result["count"], result["broken"]) == (25, 32, [])
    assert all(row["rotated"]["clipped"] == 0 == row["unrotated"]["clipped"] for row in figures["inputs"])


class OffByOne:
    """The pointer with P(n+1) = mod8(P(n) + c + 1)."""

    def __init__(self):
        self.position = loop.CELLS - 1

    def step(self, code):
        enables = [(cell - self.position - 1) % loop.CELLS < code for cell in range(loop.CELLS)]
        self.position = (self.position + code + 1) % loop.CELLS
        return enables


def test_off_by_one_pointer_breaks_the_bound_of_every_input():
    inputs, _ = loop.load_ensemble()
    span = loop.ring_span(loop.DAC1_MISMATCH)
    for index, source in enumerate(inputs, start=1):
        running = loop.running_sum(loop.simulate(OffByOne().step, source=source).errors)
        assert not loop.within_span(running, span), f"input {index}"


@pytest.mark.parametrize("position", [0, 2])
def test_off_by_one_found_first_or_last(position):
    inputs = loop.load_ensemble()[0][:3]

    made = iter([OffByOne() if index == position else Pointer() for index in range(3)])
    records, _ = loop.run_inputs(inputs, rotated=lambda: next(made))
    result = loop.summarise(records, loop.ring_span(loop.DAC1_MISMATCH))
    assert result["broken"] == [position + 1]
    assert not loop.judge(result)[loop.BOUND_RULE]
