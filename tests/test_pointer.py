import re
from pathlib import Path

import pytest

from benches import flip_flop
from siacell import sim

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dac9_pointer.v"
NETLIST = ROOT / "build" / "dac9_logic" / "dac9_pointer.v"
BENCH = Path(__file__).resolve().parent / "cocotb_pointer.py"
CASES = ["paper_sequence", "random_codes", "first_edge", "reset", "codes_above_eight"]


def netlist_sources(netlist=NETLIST, kit="sky130A"):
    return [*sim.kit_models(kit=kit), netlist]


def run_pointer(view, case, sources, defines=None):
    return sim.run(
        f"pointer_{view}_{case}",
        sources,
        "dac9_pointer",
        BENCH,
        testcase=f"test_{case}",
        defines=defines,
        extra_env={"POINTER_VIEW": view},
    )


def instances(netlist):
    text = Path(netlist).read_text()
    assert re.findall(r"^module (\S+?)\s*\(", text, re.M) == ["dac9_pointer"]
    return re.findall(r"^\s+(\S+) (\S+) \($", text, re.M)


def built_netlist():
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} not found, run make logic"
    newest = max(path.stat().st_mtime for path in [RTL, ROOT / "flow" / "synth.tcl"])
    assert NETLIST.stat().st_mtime >= newest, f"{NETLIST.relative_to(ROOT)} is older than its sources, run make logic"
    return NETLIST


@pytest.mark.parametrize("case", CASES)
def test_rtl(case):
    assert run_pointer("rtl", case, [RTL]) == 1


@pytest.mark.parametrize("case", CASES)
def test_netlist(case):
    assert run_pointer("netlist", case, netlist_sources(built_netlist()), sim.KIT_DEFINES) == 1


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError, match="dac9_pointer.v"):
        run_pointer("netlist", "paper_sequence", netlist_sources(tmp_path / "dac9_pointer.v"), sim.KIT_DEFINES)


def test_missing_kit():
    with pytest.raises(FileNotFoundError, match="nokit"):
        netlist_sources(kit="nokit")


def test_failing_case_raises(tmp_path):
    broken = tmp_path / "dac9_pointer.v"
    broken.write_text(RTL.read_text().replace("hot <= 8'd1;", "hot <= 8'd2;"))
    with pytest.raises(sim.SimulationError, match="1 of 1 tests failed"):
        run_pointer("broken", "paper_sequence", [broken])


def test_no_case_raises():
    with pytest.raises(sim.SimulationError, match="no test ran"):
        run_pointer("rtl", "no_such_case", [RTL])


def test_flip_flops():
    cells = [kind for kind, _ in instances(built_netlist())]
    assert cells
    assert all(kind.startswith("sky130_fd_sc_hd__") for kind in cells), sorted(set(cells))
    flops = [kind for kind in cells if re.match(r"sky130_fd_sc_hd__(s|e)?df", kind)]
    latches = [kind for kind in cells if re.match(r"sky130_fd_sc_hd__dl", kind)]
    assert len(flops) == 8, flops
    assert latches == []
    # the flip-flop bench studies the cell of the seven bits that reset to 0; the eighth sets
    assert sorted(flops) == [flip_flop.CELL] * 7 + ["sky130_fd_sc_hd__dfstp_4"]
