import numpy as np
import pytest

from benches import leakage, tran
from benches.leakage import LeakageError
from siacell import dac9

SUPPLY = 1.2
# uA: running, then static with the clock held low and held high, per supply column
CURRENTS = {"i(vdda)": (80.0, 79.0, 79.0), "i(vpointer)": (6.0, 1.0, 1.0),
            "i(vtree)": (3.0, 0.5, 0.5), "i(vcells)": (22.0, 20.0, 20.0)}


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "dac9.spice"
    path.write_text(dac9.schematic())
    return path


def parts(path):
    return leakage.read_subcircuits(path.read_text())


def test_instances_keep_the_top_level_but_its_vddd(schematic):
    subcircuits = parts(schematic)
    ours = leakage.instances(subcircuits)
    theirs = [" ".join(words) for _, words in subcircuits["dac9"][1]]
    assert len(ours) == len(theirs) == 4 + dac9.TOP["units"]
    renamed = {"vddd_pointer", "vddd_tree", "vddd_cells"}
    for mine, original in zip(ours, theirs):
        for new, old in zip(mine.split(), original.split()):
            if new in renamed:
                assert old == "VDDD"
            elif new == "0":
                assert old == "VSS"
            else:
                assert new.lower() == old.lower()
    assert any("vddd_cells" in line and line.endswith("dac9_cell") for line in ours)
    assert not any(" vddd " in f" {line} " for line in ours)


def test_part_on_vddd_without_a_supply_fails(schematic):
    text = schematic.read_text().replace("XTREE CLK CLK0 CLK1 VDDD VSS dac9_clock",
                                         "XTREE CLK CLK0 CLK1 VDDD VSS dac9_clock\n"
                                         "XEXTRA CLK X VDDD VSS dac9_spare")
    with pytest.raises(LeakageError, match="no part"):
        leakage.instances(leakage.read_subcircuits(text))


def test_missing_part_fails(schematic):
    text = schematic.read_text().replace("XTREE CLK CLK0 CLK1 VDDD VSS dac9_clock\n", "")
    with pytest.raises(LeakageError, match="dac9_clock"):
        leakage.instances(leakage.read_subcircuits(text))


def test_missing_top_fails():
    with pytest.raises(LeakageError, match="does not define"):
        leakage.instances(leakage.read_subcircuits(".subckt other A\n.ends\n"))


def test_pullups_of_the_cells_and_the_tree(schematic):
    found = leakage.devices(parts(schematic))
    paths = [device.path for device in found]
    assert len(paths) == len(set(paths))
    assert "xtree.xrp" in paths and "xcell7.xdnpb" in paths
    # series pfets below another pfet, transmission gates and the switches are not pull-ups
    assert "xcell0.xdppb" in paths and "xcell0.xgmpb" in paths
    assert not any(path.endswith((".xdppd", ".xdnpc", ".xdnpd", ".xtmp", ".xsp", ".xsn")) for path in paths)
    blocks = {device.block for device in found}
    assert blocks == {"tree", "local_clock_and_reset", "master", "driver"}
    per_cell = [path for path in paths if path.startswith("xcell0.")]
    assert len(found) == 3 + dac9.TOP["units"] * len(per_cell)


def test_no_pullups_fails(schematic):
    text = schematic.read_text().replace("VDDD VDDD sky130_fd_pr__pfet", "VSS VDDD sky130_fd_pr__pfet")
    with pytest.raises(LeakageError, match="no pfet"):
        leakage.devices(leakage.read_subcircuits(text))


def test_deck(schematic):
    deck = leakage.deck(schematic, "dac9.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("dac9 leakage")
    assert ".include dac9.spice" in lines
    assert f"tran 5p {leakage.timeline()['stop']:g}n 0 0.02n" in lines
    assert "VC2 c2 0 pwl(0 0 15n 0 15.1n {vdd})" in lines
    assert "VC0 c0 0 0" in lines
    assert deck.count('echo "pullup ') == len(leakage.devices(parts(schematic)))
    clock = next(line for line in lines if line.startswith("VCLK"))
    times = leakage.timeline()
    assert clock.endswith(f"{times['last_rise'] + tran.SLEW / 2:g}n {{vdd}} "
                          f"{times['stop'] - tran.MAX_STEP / 2:g}n {{vdd}})")


def test_windows_lie_inside_the_holds():
    times = leakage.timeline()
    last_fall = times["edges"][-1] + tran.PERIOD / 2
    assert times["running"][1] - times["running"][0] == leakage.AVERAGED_PERIODS * tran.PERIOD
    assert last_fall + tran.SLEW < times["low"][0] < times["low"][1] < times["last_rise"] - tran.SLEW / 2
    assert times["last_rise"] + tran.SLEW < times["high"][0] < times["high"][1] == times["stop"]


def synthetic(path, schematic, currents=CURRENTS, unsettled=None, pullups=None, clock_low=True,
              stop=None):
    """A leakage run: each supply draws its running current while the clock runs, and its static
    currents in the two holds; unsettled = (column, hold, uA) adds to the first half of a hold."""
    times = leakage.timeline()
    time = np.arange(round(times["stop"] * 20) + 1) / 20
    clock = np.where(time < times["running"][1] - tran.PERIOD / 2, SUPPLY * ((time - 5) % 10 < 5),
                     np.where(time < times["last_rise"], 0.0 if clock_low else SUPPLY, SUPPLY))
    columns = {"time": time * 1e-9, "v(clk)": clock}
    for name, (running, low, high) in currents.items():
        amps = np.where(time < times["running"][1], running,
                        np.where(time < times["last_rise"], low, high))
        if unsettled and unsettled[0] == name:
            start = times[unsettled[1]][0]
            amps = amps + unsettled[2] * ((time >= start) & (time < start + leakage.HALF_WINDOW))
        columns[name] = -amps * 1e-6
    np.savetxt(path / leakage.FILE, np.column_stack(list(columns.values())), fmt="%.10e",
               header=" ".join(columns), comments="")
    expected = leakage.devices(parts(schematic))
    values = pullups or {}
    lines = [f"time_ns {times['stop'] if stop is None else stop}"]
    lines += [f"pullup {device.block} {device.path} {values.get(device.path, 0.2):g}"
              for device in expected]
    (path / leakage.DEVICES_FILE).write_text("\n".join(lines) + "\n")


def figures(text):
    return {line.split(" = ")[0]: line.split(" = ")[1].split()[0]
            for line in text.splitlines() if " = " in line}


def test_post_splits_each_supply(tmp_path, schematic, capsys):
    synthetic(tmp_path, schematic)
    assert leakage.post(tmp_path, schematic) == 0
    found = {name: float(value) for name, value in figures(capsys.readouterr().out).items()}
    assert found["vddd_cells_static_ua"] == pytest.approx(20.0, abs=0.01)
    assert found["vddd_cells_switching_ua"] == pytest.approx(2.0, abs=0.01)
    assert found["vddd_pointer_running_ua"] == pytest.approx(6.0, abs=0.01)
    assert found["vdda_switching_ua"] == pytest.approx(1.0, abs=0.01)
    assert found["vddd_running_ua"] == pytest.approx(31.0, abs=0.01)
    assert found["vddd_static_ua"] == pytest.approx(21.5, abs=0.01)
    assert found["vddd_switching_ua"] == pytest.approx(9.5, abs=0.01)
    assert found["pullup_tree_ua"] == pytest.approx(0.6, abs=1e-6)


def test_static_is_the_mean_of_both_holds(tmp_path, schematic, capsys):
    currents = dict(CURRENTS, **{"i(vtree)": (3.0, 0.4, 0.8)})
    synthetic(tmp_path, schematic, currents)
    assert leakage.post(tmp_path, schematic) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["vddd_tree_static_low_ua"]) == pytest.approx(0.4, abs=1e-4)
    assert float(found["vddd_tree_static_high_ua"]) == pytest.approx(0.8, abs=1e-4)
    assert float(found["vddd_tree_static_ua"]) == pytest.approx(0.6, abs=1e-4)


@pytest.mark.parametrize("first, second", [("xcell2.xgmpa", "xcell5.xgmpb"),
                                           ("xcell5.xgmpb", "xcell2.xgmpa")])
def test_largest_pullup_of_a_block_in_both_orders(tmp_path, schematic, capsys, first, second):
    synthetic(tmp_path, schematic, pullups={first: 0.9, second: 0.7})
    assert leakage.post(tmp_path, schematic) == 0
    out = capsys.readouterr().out.splitlines()
    assert f"pullup_master_largest_ua = 0.9 {first}" in out
    assert "pullup_driver_largest_ua = 0.2 xcell0.xdppb" in out


@pytest.mark.parametrize("hold, extra, status", [
    # 20 uA: the tolerance of the halves is 2% of their mean plus 5 nA
    ("low", 0.418, 1), ("low", 0.40, 0), ("high", 0.418, 1), ("high", -0.40, 0)])
def test_unsettled_static_current_fails(tmp_path, schematic, capsys, hold, extra, status):
    synthetic(tmp_path, schematic, unsettled=("i(vcells)", hold, extra))
    assert leakage.post(tmp_path, schematic) == status
    if status:
        assert "not settled" in capsys.readouterr().err


def test_clock_not_held_low_fails(tmp_path, schematic, capsys):
    synthetic(tmp_path, schematic, clock_low=False)
    assert leakage.post(tmp_path, schematic) == 2
    assert "not held low" in capsys.readouterr().err


@pytest.mark.parametrize("stop, status", [(224.9989, 2), (224.9991, 0)])
def test_pullups_taken_elsewhere_fail(tmp_path, schematic, stop, status):
    synthetic(tmp_path, schematic, stop=stop)
    assert leakage.post(tmp_path, schematic) == status


@pytest.mark.parametrize("old, new", [
    ("pullup tree xtree.xrp 0.2", "pullup tree xtree.xrp x"),
    ("pullup tree xtree.xrp 0.2", "pullup tree xtree.xrp nan"),
    ("pullup tree xtree.xrp 0.2", "pullup master xtree.xrp 0.2"),
    ("pullup tree xtree.xrp 0.2", "pullup tree xtree.xzz 0.2"),
    ("pullup tree xtree.xrp 0.2", "pullup tree xtree.xrp"),
    ("pullup tree xtree.xrp 0.2", "pullup tree xtree.xb0p 0.2"),
    ("pullup tree xtree.xrp 0.2", "Error: no such vector"),
    ("pullup tree xtree.xrp 0.2\n", ""),
    ("time_ns 225.0\n", ""),
])
def test_garbled_pullups_fail(tmp_path, schematic, old, new):
    synthetic(tmp_path, schematic)
    path = tmp_path / leakage.DEVICES_FILE
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    assert leakage.post(tmp_path, schematic) == 2


@pytest.mark.parametrize("name", [leakage.FILE, leakage.DEVICES_FILE])
def test_missing_file_fails(tmp_path, schematic, name):
    synthetic(tmp_path, schematic)
    (tmp_path / name).unlink()
    assert leakage.post(tmp_path, schematic) == 2


def test_missing_supply_column_fails(tmp_path, schematic, capsys):
    synthetic(tmp_path, schematic)
    path = tmp_path / leakage.FILE
    path.write_text(path.read_text().replace("i(vtree)", "i(vx)", 1))
    assert leakage.post(tmp_path, schematic) == 2
    assert "lacks the columns" in capsys.readouterr().err


def test_post_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert leakage.main([]) == 2
