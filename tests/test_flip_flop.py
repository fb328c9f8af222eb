import numpy as np
import pytest

from benches import flip_flop

SUPPLY = 1.2
DEVICES = "pfet_01v8_hvt 0.8 10\nnfet_01v8 0.78 60\n"


def test_deck():
    lines = flip_flop.deck().splitlines()
    assert lines[0].startswith("dac9 flip-flop")
    assert "tran 5p 600n 0 0.02n" in lines
    assert "XFAST clk d reset_b 0 0 vddd vddd q sky130_fd_sc_hd__dfrtp_4" in lines
    assert "VD d 0 pulse(0 {vdd} 17.5n 0.1n 0.1n 9.9n 20n)" in lines
    wrdata = next(line for line in lines if line.startswith("wrdata"))
    assert wrdata.split()[2:] == flip_flop.COLUMNS[1:]


def square(time, length, start):
    """D of the bench: low, then toggling a quarter period after every other edge."""
    return SUPPLY * (np.floor((time - start - length / 4) / length) % 2 == 0) * \
        (time >= start + length / 4)


def registered(time, data, length, first):
    """Q of an ideal flip-flop: D of just before the last edge, low before the first."""
    edges = first + np.floor((time - first) / length) * length
    return np.where(time < first, 0.0, np.interp(edges - 0.1, time, data))


def synthetic(path, stuck=False, devices=DEVICES, stop=600.0):
    time = np.arange(round(stop * 100) + 1) / 100
    clock = SUPPLY * ((time - 5) % 10 < 5)
    slow_clock = SUPPLY * ((time - 50) % 100 < 50)
    data = square(time, 10.0, 15.0)
    slow_data = square(time, 100.0, 50.0)
    output = np.full(time.size, SUPPLY) if stuck else registered(time, data, 10.0, 25.0)
    slow_output = registered(time, slow_data, 100.0, 50.0)
    columns = [time * 1e-9, clock, data, output, slow_clock, slow_data, slow_output,
               np.full(time.size, SUPPLY), SUPPLY - data]
    np.savetxt(path / flip_flop.FILE, np.column_stack(columns), fmt="%.8e",
               header=" ".join(flip_flop.COLUMNS), comments="")
    if devices is not None:
        (path / flip_flop.DEVICES_FILE).write_text(devices)


def test_flip_flop_that_follows_d(tmp_path, capsys):
    synthetic(tmp_path)
    assert flip_flop.post(tmp_path) == 0
    out = capsys.readouterr().out.splitlines()
    assert "fast_errors = 0 of 57 edges" in out
    assert "slow_errors = 0 of 5 edges" in out
    assert "pfet_01v8_hvt_on_ua = 10" in out
    assert "nfet_01v8_vth_v = 0.78" in out
    assert "master_high_v = 1.2" in out


def test_stuck_output_is_counted(tmp_path, capsys):
    # a cell that misses is a figure of the bench, not a failed run
    synthetic(tmp_path, stuck=True)
    assert flip_flop.post(tmp_path) == 0
    assert "fast_errors = 28 of 57 edges" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("devices", [
    "",
    "pfet_01v8_hvt 0.8\nnfet_01v8 0.78 60\n",
    "pfet_01v8_hvt 0.8 x\nnfet_01v8 0.78 60\n",
    "pfet_01v8_hvt 0.8 nan\nnfet_01v8 0.78 60\n",
    "pfet_01v8_hvt 0.8 10\n",
    "pfet_01v8_hvt 0.8 10\npfet_01v8_hvt 0.8 10\nnfet_01v8 0.78 60\n",
    "pfet_01v8_hvt 0.8 10\nnfet_01v8_lvt 0.78 60\n",
])
def test_garbled_devices_fail(tmp_path, devices):
    synthetic(tmp_path, devices=devices)
    assert flip_flop.post(tmp_path) == 2


def test_missing_devices_fail(tmp_path, capsys):
    synthetic(tmp_path, devices=None)
    assert flip_flop.post(tmp_path) == 2
    assert flip_flop.DEVICES_FILE in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path):
    (tmp_path / flip_flop.DEVICES_FILE).write_text(DEVICES)
    assert flip_flop.post(tmp_path) == 2


@pytest.mark.parametrize("stop, status", [(599.8, 2), (599.9, 0)])
def test_short_waveform_fails(tmp_path, stop, status):
    synthetic(tmp_path, stop=stop)
    assert flip_flop.post(tmp_path) == status


def test_post_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flip_flop.main([]) == 2
