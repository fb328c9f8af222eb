import numpy as np
import pytest

from benches import pointer, tran
from benches.probe import RegisterBit
from siacell.pointer import Pointer

SUPPLY = 1.32
CURRENT_UA = 11.5
CELLS = """.subckt sky130_fd_sc_hd__dfstp_4 CLK D SET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""
LOGIC = """.subckt dac9_logic CLK RST_N VDDD VSS
X_63_ CLK d0 RST_N VSS VSS VDDD VDDD hot_0 sky130_fd_sc_hd__dfstp_4
X_64_ CLK d1 RST_N VSS VSS VDDD VDDD hot_1 sky130_fd_sc_hd__dfrtp_4
X_65_ CLK d2 RST_N VSS VSS VDDD VDDD hot_2 sky130_fd_sc_hd__dfrtp_4
X_66_ CLK d3 RST_N VSS VSS VDDD VDDD hot_3 sky130_fd_sc_hd__dfrtp_4
X_67_ CLK d4 RST_N VSS VSS VDDD VDDD hot_4 sky130_fd_sc_hd__dfrtp_4
X_68_ CLK d5 RST_N VSS VSS VDDD VDDD hot_5 sky130_fd_sc_hd__dfrtp_4
X_69_ CLK d6 RST_N VSS VSS VDDD VDDD hot_6 sky130_fd_sc_hd__dfrtp_4
X_70_ CLK d7 RST_N VSS VSS VDDD VDDD hot_7 sky130_fd_sc_hd__dfrtp_4
.ends dac9_logic
"""
BITS = [RegisterBit(f"hot_{bit}", bit) for bit in range(8)]


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def moving(index, skip=()):
    """An enable that the edge of period index changes."""
    targets = pointer.targets(pointer.periods())
    before = pointer.periods()[0].selected if index == 0 else targets[index - 1][1]
    after = targets[index][1]
    return next(unit for unit in range(tran.UNITS) if before[unit] != after[unit] and unit not in skip)


def synthetic(path, delays=None, stop=None, delay=2.0, offset=0):
    """A pointer.txt of a pointer that follows the model, every enable delay ns after the edge
    unless delays gives {(period index, unit): ns}, and the register 0.4 ns after the edge
    offset cells from the model's position."""
    (path / "cells.spice").write_text(CELLS)
    (path / "logic.spice").write_text(LOGIC)
    delays = delays or {}
    schedule = pointer.periods()
    stop = pointer.stop() if stop is None else stop
    time = np.arange(round(stop * 100) + 1) / 100
    names = pointer.columns(BITS)
    columns = {name: np.zeros(time.size) for name in names[1:]}
    columns["v(clk)"] = SUPPLY * ((time - tran.FIRST_EDGE) % tran.PERIOD < tran.PERIOD / 2)
    columns["i(vddd)"][:] = -CURRENT_UA * 1e-6
    columns["v(vddd)"][:] = SUPPLY
    for unit in range(tran.UNITS):
        columns[f"v(en{unit})"][:] = SUPPLY * schedule[0].selected[unit]
    # in edge order, so that a change later than the next one is lost under it
    for index, (edge, wanted) in enumerate(pointer.targets(schedule)):
        for unit in range(tran.UNITS):
            change = edge + delays.get((index, unit), delay)
            columns[f"v(en{unit})"][time >= change] = SUPPLY * wanted[unit]
    model = Pointer(tran.UNITS)
    for bit in BITS:
        columns[f"v(xdut.{bit.net})"][:] = SUPPLY * bit.level(model.position, tran.UNITS)
    for period in schedule:
        model.step(period.code)
        for bit in BITS:
            level = bit.level((model.position + offset) % tran.UNITS, tran.UNITS)
            columns[f"v(xdut.{bit.net})"][time >= period.edge + 0.4] = SUPPLY * level
    data = np.column_stack([time * 1e-9] + list(columns.values()))
    np.savetxt(path / pointer.FILE, data, fmt="%.8e", header=" ".join(names), comments="")


def post(path):
    return pointer.post(path, path / "logic.spice", path / "cells.spice")


def run(path, capsys):
    status = post(path)
    output = capsys.readouterr()
    return status, figures(output.out), output


def test_deck():
    lines = pointer.deck(BITS).splitlines()
    assert lines[0].startswith("dac9 pointer")
    assert lines[1].startswith("* made by python3 -m benches.pointer deck")
    assert "XDUT clk rst_n c0 c1 c2 c3 en0 en1 en2 en3 en4 en5 en6 en7 vddd 0 dac9_logic" in lines
    assert [line for line in lines if line.startswith("CEN")] == [f"CEN{unit} en{unit} 0 9f" for unit in range(8)]
    assert f"tran 5p {pointer.stop():g}n 0 0.02n" in lines
    assert "set num_threads=1" in lines
    wrdata = next(line for line in lines if line.startswith("wrdata"))
    assert wrdata.split()[2:] == pointer.COLUMNS[1:] + [f"v(xdut.hot_{bit})" for bit in range(8)]
    assert lines[-1] == ".end"


def test_schedule_is_the_tran_benchs_end():
    codes = [period.code for period in pointer.periods()]
    tran_codes = [period.code for period in tran.schedule()]
    assert codes == tran_codes[-len(codes):]
    assert codes[-10:] == [4] * 10
    # every edge of the code-4 window moves P by four, so every enable turns
    model = [period.selected for period in pointer.periods()[-10:]]
    for before, after in zip(model, model[1:]):
        assert all(one != other for one, other in zip(before, after))


def test_pointer_that_follows_the_model(tmp_path, capsys):
    synthetic(tmp_path)
    status, found, _ = run(tmp_path, capsys)
    assert status == 0
    assert float(found["vddd_current_ua"]) == pytest.approx(CURRENT_UA)
    assert found["late_edges"] == found["enable_misses"] == found["register_errors"] == "0"
    # steps between two points of a 10 ps grid cross at the midpoint
    assert float(found["clk_to_en_ns"]) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("delay, late", [(9.95, "0"), (10.05, "1")])
def test_enable_past_the_next_edge_is_late(tmp_path, capsys, delay, late):
    unit = moving(12)
    synthetic(tmp_path, {(12, unit): delay})
    status, found, _ = run(tmp_path, capsys)
    assert status == 0
    assert found["late_edges"] == late
    assert float(found["clk_to_en_ns"]) == pytest.approx(delay, abs=0.01)


@pytest.mark.parametrize("first, second", [(6.0, 7.0), (7.0, 6.0)])
def test_latest_enable_in_either_order(tmp_path, capsys, first, second):
    early, late = moving(3), moving(15)
    synthetic(tmp_path, {(3, early): first, (15, late): second})
    status, found, output = run(tmp_path, capsys)
    assert status == 0
    assert float(found["clk_to_en_ns"]) == pytest.approx(7.0, abs=0.01)
    edge, unit = (pointer.periods()[3].edge, early) if first > second else (pointer.periods()[15].edge, late)
    assert f"latest: EN{unit} after the edge at {edge:g} ns" in output.out


def test_enable_that_never_arrives_fails(tmp_path, capsys):
    # at code 4 every enable turns at every edge, so a change 12 ns late lies under the next one
    unit = moving(14)
    synthetic(tmp_path, {(14, unit): 12.5})
    status, found, output = run(tmp_path, capsys)
    assert status == 1
    assert found["enable_misses"] == "1"
    assert "clk_to_en_ns" not in found
    assert f"EN{unit} never reached" in output.err


def test_register_off_the_model_fails(tmp_path, capsys):
    # four cells off at code 4 looks like enables a period late, which the register tells apart
    synthetic(tmp_path, offset=4)
    status, found, output = run(tmp_path, capsys)
    assert status == 1
    assert int(found["register_errors"]) > 0
    assert "clk_to_en_ns" not in found
    assert "register differs" in output.err


def test_stuck_pointer_fails(tmp_path, capsys):
    synthetic(tmp_path, delay=tran.PERIOD * 100)
    status, found, _ = run(tmp_path, capsys)
    assert status == 1
    assert int(found["enable_misses"]) > 0


def test_missing_waveform_fails(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "logic.spice").write_text(LOGIC)
    assert post(tmp_path) == 2
    assert "cannot read" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    synthetic(tmp_path)
    (tmp_path / "logic.spice").unlink()
    assert post(tmp_path) == 2
    assert "cannot read the pointer netlist" in capsys.readouterr().err


def test_garbled_waveform_fails(tmp_path, capsys):
    synthetic(tmp_path)
    path = tmp_path / pointer.FILE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post(tmp_path) == 2
    assert "unparsed" in capsys.readouterr().err


def test_waveform_without_an_enable_fails(tmp_path, capsys):
    synthetic(tmp_path)
    path = tmp_path / pointer.FILE
    path.write_text(path.read_text().replace("v(en7)", "v(x)", 1))
    assert post(tmp_path) == 2
    assert "lacks the columns" in capsys.readouterr().err


@pytest.mark.parametrize("short, status", [(0.11, 2), (0.09, 0)])
def test_short_waveform_fails(tmp_path, short, status):
    synthetic(tmp_path, stop=pointer.stop() - short)
    assert post(tmp_path) == status


def test_post_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pointer.main([]) == 2
