import numpy as np
import pytest

from benches import probe, tran
from benches.probe import ProbeError, RegisterBit
from siacell.pointer import Pointer

SUPPLY = 1.2
CELLS = """.subckt sky130_fd_sc_hd__dfstp_4 CLK D SET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""
FLIP_FLOPS = """X_89_ CLK d0 RST_N VSS VSS VDDD VDDD hot_0 sky130_fd_sc_hd__dfstp_4
X_90_ CLK d1 RST_N VSS VSS VDDD VDDD hot_1 sky130_fd_sc_hd__dfrtp_4
X_91_ CLK d2 RST_N VSS VSS VDDD VDDD hot_2 sky130_fd_sc_hd__dfrtp_4
X_92_ CLK d3 RST_N VSS VSS VDDD VDDD hot_3 sky130_fd_sc_hd__dfrtp_4
X_93_ CLK d4 RST_N VSS VSS VDDD VDDD hot_4 sky130_fd_sc_hd__dfrtp_4
X_94_ CLK d5 RST_N VSS VSS VDDD VDDD hot_5 sky130_fd_sc_hd__dfrtp_4
X_95_ CLK d6 RST_N VSS VSS VDDD VDDD hot_6 sky130_fd_sc_hd__dfrtp_4
X_96_ CLK d7 RST_N VSS VSS VDDD VDDD hot_7 sky130_fd_sc_hd__dfrtp_4
"""
LOGIC = """.subckt dac9_logic CLK RST_N VDDD VSS
""" + FLIP_FLOPS + """X_2_ a VSS VSS VDDD VDDD y sky130_fd_sc_hd__inv_1
.ends dac9_logic
"""


@pytest.fixture
def netlists(tmp_path):
    library, logic = tmp_path / "cells.spice", tmp_path / "logic.spice"
    library.write_text(CELLS)
    logic.write_text(LOGIC)
    return logic, library


def test_register_bits_hold_the_inverted_position():
    bits = [RegisterBit(f"hot_{bit}", bit) for bit in range(8)]
    for position in range(8):
        assert [bit.level(position, 8) for bit in bits] == [int(bit == 7 - position) for bit in range(8)]
    assert [bit.level(Pointer(8).position, 8) for bit in bits] == [1, 0, 0, 0, 0, 0, 0, 0]


def test_register_bits_read_from_the_netlist(netlists):
    logic, library = netlists
    assert probe.register_bits(logic, library) == [RegisterBit(f"hot_{bit}", bit) for bit in range(8)]


@pytest.mark.parametrize("old, new, message", [
    ("hot_1 sky130", "hot_reg_1 sky130", "which bit"),
    ("hot_1 sky130", "hot_2 sky130", "hold bits"),
    (FLIP_FLOPS, "", "no flip-flops"),
    ("X_96_ CLK d7 RST_N VSS VSS VDDD VDDD hot_7 sky130_fd_sc_hd__dfrtp_4\n", "", "hold bits"),
    ("X_96_ CLK d7 RST_N VSS VSS VDDD VDDD hot_7 sky130_fd_sc_hd__dfrtp_4\n",
     "X_96_ CLK d7 RST_N VSS VSS VDDD VDDD hot_7 sky130_fd_sc_hd__dfrtp_4\n"
     "X_97_ CLK d8 RST_N VSS VSS VDDD VDDD hot_8 sky130_fd_sc_hd__dfrtp_4\n", "hold bits"),
    ("sky130_fd_sc_hd__dfstp_4\nX_90_", "sky130_fd_sc_hd__dfxbp_1\nX_90_", "not a flip-flop"),
])
def test_unreadable_register_fails(netlists, old, new, message):
    logic, library = netlists
    assert old in LOGIC
    logic.write_text(LOGIC.replace(old, new))
    with pytest.raises(ProbeError, match=message):
        probe.register_bits(logic, library)


def test_missing_netlist_fails(tmp_path, netlists):
    _, library = netlists
    with pytest.raises(ProbeError, match="cannot read"):
        probe.register_bits(tmp_path / "none.spice", library)


def test_deck_adds_one_wrdata(netlists):
    bits = probe.register_bits(*netlists)
    lines = probe.deck(bits).splitlines()
    assert lines[-3].startswith(f"wrdata {probe.FILE} v(clk) ")
    assert "v(xdut.xlogic.hot_7)" in lines[-3].split()
    assert lines[-2:] == [".endc", ".end"]
    assert lines[1].startswith("* made by python3 -m benches.probe deck")
    assert lines[2:-3] == tran.deck().splitlines()[2:-2]


def synthetic(path, stuck=None, late=None, frozen=False):
    """A probe.txt of a pointer that follows the model, enables 2 ns and flip-flops 0.4 ns
    after an edge."""
    periods = tran.schedule()
    bits = probe.register_bits(path / "logic.spice", path / "cells.spice")
    units = tran.UNITS
    time = np.arange(round(tran.stop_time(periods) * 100) + 1) / 100
    columns = {name: np.zeros(time.size) for name in probe.columns(bits)}
    columns["v(vddd)"][:] = SUPPLY
    pointer = Pointer(units)
    for bit in bits:
        columns[f"v(xdut.xlogic.{bit.net})"][:] = SUPPLY * bit.level(pointer.position, units)
    for period in periods:
        delay = 10.5 if period.index == late else 2.0
        change = period.edge - tran.PERIOD + delay
        for unit in range(units):
            columns[f"v(xdut.en{unit})"][time >= change] = SUPPLY * period.selected[unit]
            columns[f"v(xdut.xcell{unit}.gp)"][time >= period.edge + 0.5] = \
                SUPPLY * (1 - period.selected[unit])
        pointer.step(period.code)
        if frozen:
            continue
        for bit in bits:
            level = bit.level(pointer.position, units) if bit.net != stuck else 1
            columns[f"v(xdut.xlogic.{bit.net})"][time >= period.edge + 0.4] = SUPPLY * level
    names = ["time"] + list(columns)
    data = np.column_stack([time * 1e-9] + list(columns.values()))
    np.savetxt(path / probe.FILE, data, fmt="%.8e", header=" ".join(names), comments="")


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def run(path, capsys):
    status = probe.post(path, path / "logic.spice", path / "cells.spice")
    return status, figures(capsys.readouterr().out)


def test_pointer_that_follows_the_model(tmp_path, netlists, capsys):
    synthetic(tmp_path)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert found["enable_errors"] == found["latch_errors"] == found["register_errors"] == "0"
    # steps between two points of a 10 ps grid cross at the midpoint
    assert float(found["enable_settle_max_ns"]) == pytest.approx(2.0, abs=0.01)
    assert float(found["clock_to_q_max_ns"]) == pytest.approx(0.4, abs=0.01)


def test_stuck_register_bit_is_counted(tmp_path, netlists, capsys):
    synthetic(tmp_path, stuck="hot_1")
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert int(found["register_errors"]) > 0
    assert found["enable_errors"] == "0"


def test_late_enables_are_counted(tmp_path, netlists, capsys):
    # the enables of period 5 arrive after the edge that should take them
    synthetic(tmp_path, late=5)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert found["enable_errors"] == "1"


def test_register_that_never_moves_has_no_clock_to_q(tmp_path, netlists, capsys):
    synthetic(tmp_path, frozen=True)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert found["register_moves"] == "0"
    assert "clock_to_q_max_ns" not in found
    assert int(found["register_errors"]) > 0


def test_missing_waveform_fails(tmp_path, netlists):
    assert probe.post(tmp_path, *netlists) == 2


def test_garbled_waveform_fails(tmp_path, netlists, capsys):
    synthetic(tmp_path)
    path = tmp_path / probe.FILE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert probe.post(tmp_path, *netlists) == 2
    assert "unparsed" in capsys.readouterr().err


def test_waveform_without_a_register_column_fails(tmp_path, netlists, capsys):
    synthetic(tmp_path)
    path = tmp_path / probe.FILE
    path.write_text(path.read_text().replace("v(xdut.xlogic.hot_0)", "v(x)", 1))
    assert probe.post(tmp_path, *netlists) == 2
    assert "lacks the columns" in capsys.readouterr().err


def test_post_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert probe.main([]) == 2
