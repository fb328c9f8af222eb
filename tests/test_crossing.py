import re

import numpy as np
import pytest

from siacell import crossing
from siacell.crossing import Case, CrossingError, Device, ParseError

BENCH = """dac9 test bench
VDDA vdda 0 {vdd}
XDUT vdda dac9
.control
set num_threads=1
tran 5p 10n 0 0.02n
.endc
.end
"""
COLD = Case("ss_cold", "ss", 1.08, -40)
SUPPLY = 1.2


@pytest.fixture
def kit(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text("".join(f".lib {name}\n.param x=1\n.endl {name}\n"
                               for name in ("tt", "ss", "ff", "sf", "fs", "tt_mm")))
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    netlists = []
    for name, subckts in (("logic", ["dac9_logic"]), ("array", ["dac9_array"]),
                          ("top", ["dac9", "dac9_cell", "dac9_bias", "dac9_clock"])):
        path = tmp_path / f"{name}.spice"
        path.write_text("".join(f".subckt {subckt} A B\n.ends {subckt}\n" for subckt in subckts))
        netlists.append((path, tuple(subckts)))
    return library, cells, netlists


def compose(kit, case=COLD, text=BENCH, **options):
    library, cells, netlists = kit
    return crossing.compose("test", text, case, library, cells, netlists, **options)


def test_deck_sets_process_temperature_and_supply(kit):
    library, cells, netlists = kit
    lines = compose(kit).splitlines()
    assert lines[0] == "dac9 test at ss_cold: ss, 1.08 V, -40 C"
    assert f".lib {library} ss" in lines
    assert ".temp -40" in lines
    assert ".param vdd=1.08" in lines
    assert f".include {cells}" in lines
    for path, _ in netlists:
        assert f".include {path}" in lines
    assert "dac9 test bench" not in lines
    assert lines[-len(BENCH.splitlines()) + 1:] == BENCH.splitlines()[1:]
    assert not any(line.startswith(".option") for line in lines)


def test_deck_with_abstol(kit):
    assert ".option abstol=1e-08" in compose(kit, abstol=1e-8).splitlines()


@pytest.mark.parametrize("process", ["nokit", "xx", "TT", "tt_mm", ""])
def test_bad_process_refused(kit, process):
    with pytest.raises(CrossingError, match="process"):
        compose(kit, Case("bad", process, 1.2, 27))


def test_process_missing_from_library_refused(kit):
    library, _, _ = kit
    library.write_text(".lib tt\n.endl tt\n")
    with pytest.raises(CrossingError, match="no section ss"):
        compose(kit)


@pytest.mark.parametrize("vdd, temp", [(0.0, 27), (float("nan"), 27), (1.2, float("inf"))])
def test_bad_supply_or_temperature_refused(kit, vdd, temp):
    with pytest.raises(CrossingError):
        compose(kit, Case("bad", "tt", vdd, temp))


@pytest.mark.parametrize("index", [0, 1, 2])
def test_missing_netlist_refused(kit, index):
    kit[2][index][0].unlink()
    with pytest.raises(CrossingError, match="netlist not found"):
        compose(kit)


def test_missing_cell_library_refused(kit):
    kit[1].unlink()
    with pytest.raises(CrossingError, match="netlist not found"):
        compose(kit)


def test_netlist_without_its_subcircuit_refused(kit):
    path = kit[2][2][0]
    path.write_text(path.read_text().replace("dac9_bias", "dac9_bias_old"))
    with pytest.raises(CrossingError, match="does not define dac9_bias"):
        compose(kit)


@pytest.mark.parametrize("change, message", [
    (("tran 5p 10n 0 0.02n", "tran 5p 10n"), "maximum step"),
    (("set num_threads=1\n", ""), "num_threads"),
    (("{vdd}", "1.2"), "vdd"),
    (("XDUT", ".temp 50\nXDUT"), ".temp"),
    (("XDUT", ".lib other.lib ff\nXDUT"), ".lib"),
    ((".end\n", ""), ".end"),
])
def test_bench_lines_checked(kit, change, message):
    with pytest.raises(CrossingError, match=re.escape(message)):
        compose(kit, text=BENCH.replace(*change))


def test_cases():
    cases = crossing.known_cases()
    assert [cases[name] for name in ("ss_cold", "sf_cold", "ff_hot")] == list(crossing.CROSSINGS)
    assert cases["tt"] == Case("tt", "tt", 1.2, 27)
    assert cases["ss_hot"] == Case("ss_hot", "ss", 1.08, 125)
    assert cases["ff_cold"] == Case("ff_cold", "ff", 1.32, -40)
    assert crossing.parse_case("fs_low=fs,1.0,0", cases) == Case("fs_low", "fs", 1.0, 0.0)
    for word in ("cold", "x=ss,1.0", "x=ss,low,27", "=ss,1,1"):
        with pytest.raises(CrossingError):
            crossing.parse_case(word, cases)


def test_tran_deck_composes_with_the_kit():
    # needs make and PDK_ROOT, as the bench itself does
    text = crossing.BENCHES["tran"].deck()
    library = crossing.kit_file("sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = crossing.compose("tran", text, COLD, library, crossing.cell_library(),
                            crossing.NETLISTS)
    assert "wrdata tran.txt" in deck


def test_margins_deck():
    deck = crossing.margins_deck()
    assert re.search(r"^tran 5p 54\.9n 0 0\.02n$", deck, re.MULTILINE)
    for device in crossing.margin_devices():
        assert f"@m.xdut.{device.name}.m{device.model}[vdsat]" in deck
        assert f"echo \"margin {device.group} {device.name} " in deck
    assert " m=" not in deck
    assert "{vdd}" in deck


# margin parser

DEVICES = [
    Device("unit", "xarray.xm0_0", "pfet", "xdut.d0", "vdda"),
    Device("unit", "xarray.xm1_0", "pfet", "xdut.d1", "vdda"),
    Device("switch", "xcell0.xsp", "pfet", "outp", "xdut.d0"),
    Device("switch", "xcell1.xsp", "pfet", "outp", "xdut.d1"),
    Device("mirror", "xbias.xn1", "nfet", "xdut.vbp", "0"),
]


def margin_text(margins, drains=(0.64, 0.65), stop="54.9", gates=(0.0, 0.0)):
    lines = [f"time_ns {stop}"]
    for device in DEVICES:
        margin = margins.get(device.name, 100.0)
        lines.append(f"margin {device.group} {device.name} {margin:g} {margin + 200:g} 200")
    lines += [f"drain {unit} {drain}" for unit, drain in enumerate(drains)]
    lines += ["supply 1.08", "outp 0.05"]
    lines += [f"gate {unit} {gate}" for unit, gate in enumerate(gates)]
    return "\n".join(lines) + "\n"


def parse(text):
    return crossing.parse_margins(text, DEVICES, units=2)


def test_margins_parsed():
    margins = parse(margin_text({"xcell1.xsp": 55.5}))
    assert margins.time_ns == 54.9
    assert margins.drains == [0.64, 0.65]
    assert margins.devices["xcell1.xsp"] == ("switch", 55.5, 255.5, 200.0)
    assert margins.off() == []
    assert margins.outp == 0.05
    assert parse(margin_text({}, gates=(0.0, 1.08))).off() == [1]


@pytest.mark.parametrize("first, second", [(120.0, 80.0), (80.0, 120.0)])
def test_worst_of_group(first, second):
    margins = parse(margin_text({"xarray.xm0_0": first, "xarray.xm1_0": second,
                                 "xcell0.xsp": second - 50, "xcell1.xsp": first - 50}))
    least = crossing.worst(margins)
    unit = "xarray.xm0_0" if first < second else "xarray.xm1_0"
    switch = "xcell1.xsp" if first < second else "xcell0.xsp"
    assert least["unit"] == (unit, 80.0)
    assert least["switch"] == (switch, 30.0)
    assert least["mirror"] == ("xbias.xn1", 100.0)
    assert list(least) == ["unit", "switch", "mirror"]


def test_negative_margin_is_worst():
    least = crossing.worst(parse(margin_text({"xarray.xm0_0": 3.0, "xarray.xm1_0": -7.25})))
    assert least["unit"] == ("xarray.xm1_0", -7.25)


@pytest.mark.parametrize("old, new", [
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell0.xsp 1oo 300 200"),
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell0.xsp 100 300"),
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell0.xsp nan 300 200"),
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell0.xsp 150 300 200"),
    ("margin switch xcell0.xsp 100 300 200", "margin unit xcell0.xsp 100 300 200"),
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell9.xsp 100 300 200"),
    ("margin switch xcell0.xsp 100 300 200", "Error: no such vector spare"),
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell0.xsp $&spare 300 200"),
    ("drain 1 0.65", "drain 1 0.65 V"),
    ("drain 1 0.65", "drain 2 0.65"),
    ("time_ns 54.9", "time_ns"),
    ("gate 1 0.0", "gate 1"),
    ("gate 1 0.0", "gate 0 0.0"),
    ("supply 1.08", "supply 1.08 1.08"),
])
def test_garbled_margin_line_fails(old, new):
    text = margin_text({})
    assert old in text
    with pytest.raises(ParseError):
        parse(text.replace(old, new))


@pytest.mark.parametrize("line", [
    "margin switch xcell0.xsp 100 300 200",
    "margin mirror xbias.xn1 100 300 200",
    "drain 0 0.64",
    "time_ns 54.9",
    "supply 1.08",
    "outp 0.05",
    "gate 0 0.0",
])
def test_missing_margin_line_fails(line):
    text = margin_text({})
    assert line in text
    with pytest.raises(ParseError):
        parse(text.replace(line + "\n", ""))


def test_repeated_margin_line_fails():
    text = margin_text({})
    with pytest.raises(ParseError, match="twice"):
        parse(text + "margin mirror xbias.xn1 100 300 200\n")


def test_empty_margins_fail():
    with pytest.raises(ParseError):
        parse("")


def full_text(margin):
    lines = [f"time_ns {crossing.margins_stop():g}"]
    lines += [f"margin {device.group} {device.name} {margin:g} {margin + 200:g} 200"
              for device in crossing.margin_devices()]
    lines += [f"drain {unit} 0.6" for unit in range(crossing.dac9.ARRAY["units"])]
    lines += ["supply 1.08", "outp 0.2"]
    lines += [f"gate {unit} 0" for unit in range(crossing.dac9.ARRAY["units"])]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, status", [
    (full_text(120.0), 0),
    (full_text(-5.0), 1),
    (full_text(120.0).replace("gate 7 0", "gate 7 1.08"), 1),
    (full_text(120.0).replace("time_ns 54.9", "time_ns 40"), 2),
    (full_text(120.0).replace("drain 7 0.6\n", ""), 2),
    (None, 2),
])
def test_margins_post(tmp_path, capsys, text, status):
    if text is not None:
        (tmp_path / crossing.MARGINS_FILE).write_text(text)
    assert crossing.margins_post(tmp_path) == status
    out = capsys.readouterr().out
    if status == 0:
        assert "margin_unit_mv = 120 xarray.xm0_0" in out
        assert out.count("unit_drain_v = 0.6") == crossing.dac9.ARRAY["units"]
        assert "unit_mean_ua = 10" in out.splitlines()


def test_ngspice_failures_found():
    assert crossing.failure("Reference value :  4.1e-08\ndoAnalyses: TRAN:  Timestep too small")
    assert crossing.failure(" Reference value :  0.00000e+00Error: no such device")
    assert crossing.failure("Warning from checkvalid: vector xdut.d9 is not available")
    assert crossing.failure("No. of Data Rows : 22890\nNote: Simulation executed") is None


# probe bench

def test_register_bits_hold_the_position():
    bits = [crossing.RegisterBit(f"decode_{1 << bit}_distance_{bit}", 1 << bit, bit)
            for bit in range(3)]
    for position in range(8):
        assert [bit.level(position, 8) for bit in bits] == [position >> bit & 1 for bit in range(3)]


def test_register_bits_read_from_the_netlist(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q\n.ends\n"
                       ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    logic = tmp_path / "logic.spice"
    logic.write_text(".subckt dac9_logic CLK VDDD VSS\n"
                     "X_1_ CLK d0 RST_N VSS VSS VDDD VDDD decode_3_distance_1 "
                     "sky130_fd_sc_hd__dfstp_1\n"
                     "X_2_ a VSS VSS VDDD VDDD y sky130_fd_sc_hd__inv_1\n.ends dac9_logic\n")
    assert crossing.register_bits(logic, library) == [
        crossing.RegisterBit("decode_3_distance_1", 3, 1)]

    logic.write_text(logic.read_text().replace("decode_3_distance_1", "p_reg_1"))
    with pytest.raises(CrossingError, match="which bit"):
        crossing.register_bits(logic, library)

    logic.write_text(".subckt dac9_logic A\n.ends dac9_logic\n")
    with pytest.raises(CrossingError, match="no flip-flops"):
        crossing.register_bits(logic, library)


def test_probe_deck_adds_one_wrdata(tmp_path, monkeypatch):
    deck = tmp_path / "tran.sp"
    deck.write_text(BENCH)
    monkeypatch.setattr(crossing, "TRAN_DECK", deck)
    lines = crossing.probe_deck().splitlines()
    assert lines[-3].startswith(f"wrdata {crossing.PROBE_FILE} v(clk) ")
    assert lines[-2:] == [".endc", ".end"]
    deck.write_text(BENCH.replace(".endc\n", ""))
    with pytest.raises(CrossingError, match=".endc"):
        crossing.probe_deck()


def synthetic_probe(path, stuck=None, late=None):
    """A probe.txt of a pointer that follows the model, enables 2 ns and flip-flops 0.4 ns
    after an edge."""
    periods = crossing.tran.schedule()
    bits = crossing.register_bits()
    units = crossing.tran.UNITS
    time = np.arange(round(crossing.tran.stop_time(periods) * 100) + 1) / 100
    columns = {name: np.zeros(time.size) for name in crossing.probe_columns(bits)}
    columns["v(vddd)"][:] = SUPPLY
    pointer = crossing.Pointer(units)
    for bit in bits:
        columns[f"v(xdut.xlogic.{bit.net})"][:] = SUPPLY * bit.level(pointer.position, units)
    for period in periods:
        delay = 10.5 if period.index == late else 2.0
        change = period.edge - crossing.tran.PERIOD + delay
        for unit in range(units):
            columns[f"v(xdut.en{unit})"][time >= change] = SUPPLY * period.selected[unit]
            columns[f"v(xdut.xcell{unit}.q)"][time >= period.edge + 0.5] = \
                SUPPLY * period.selected[unit]
        pointer.step(period.code)
        for bit in bits:
            level = bit.level(pointer.position, units) if bit.net != stuck else 1
            columns[f"v(xdut.xlogic.{bit.net})"][time >= period.edge + 0.4] = SUPPLY * level
    names = ["time"] + list(columns)
    data = np.column_stack([time * 1e-9] + list(columns.values()))
    np.savetxt(path / crossing.PROBE_FILE, data, fmt="%.8e", header=" ".join(names), comments="")



def test_probe_of_a_pointer_that_follows_the_model(tmp_path, capsys):
    synthetic_probe(tmp_path)
    assert crossing.probe_post(tmp_path) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert figures["enable_errors"] == figures["latch_errors"] == figures["register_errors"] == "0"
    # steps between two points of a 10 ps grid cross at the midpoint
    assert float(figures["enable_settle_max_ns"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["clock_to_q_max_ns"]) == pytest.approx(0.4, abs=0.01)


def test_probe_finds_a_stuck_register_bit(tmp_path, capsys):
    synthetic_probe(tmp_path, stuck="decode_2_distance_1")
    assert crossing.probe_post(tmp_path) == 1
    out = capsys.readouterr().out
    assert "register_errors = 0" not in out.splitlines()


def test_probe_finds_late_enables(tmp_path, capsys):
    # the enables of period 5 arrive after the edge that should take them
    synthetic_probe(tmp_path, late=5)
    assert crossing.probe_post(tmp_path) == 1
    assert "enable_errors = 0" not in capsys.readouterr().out.splitlines()


def test_probe_without_its_file_fails(tmp_path):
    assert crossing.probe_post(tmp_path) == 2


# flip-flop bench

def test_flip_flop_deck_composes(kit):
    deck = compose(kit, text=crossing.flip_flop_deck())
    assert "tran 5p 600n 0 0.02n" in deck.splitlines()
    assert "XFAST clk d set_b 0 0 vddd vddd q sky130_fd_sc_hd__dfstp_1" in deck.splitlines()


def square(time, length, start):
    """D of the flip-flop bench: low, then toggling a quarter period after every other edge."""
    return SUPPLY * (np.floor((time - start - length / 4) / length) % 2 == 0) * \
        (time >= start + length / 4)


def registered(time, data, length, first):
    """Q of an ideal flip-flop: D of just before the last edge, high before the first."""
    edges = first + np.floor((time - first) / length) * length
    return np.where(time < first, SUPPLY, np.interp(edges - 0.1, time, data))


def synthetic_flip_flop(path, stuck=False, devices="pfet_01v8_hvt 0.8 10\nnfet_01v8 0.78 60\n"):
    time = np.arange(60001) / 100
    clock = SUPPLY * ((time - 5) % 10 < 5)
    slow_clock = SUPPLY * ((time - 50) % 100 < 50)
    data = square(time, 10.0, 15.0)
    slow_data = square(time, 100.0, 50.0)
    output = np.full(time.size, SUPPLY) if stuck else registered(time, data, 10.0, 25.0)
    slow_output = registered(time, slow_data, 100.0, 50.0)
    names = ["time", "v(clk)", "v(d)", "v(q)", "v(clks)", "v(ds)", "v(qs)", "v(vddd)",
             f"v(xfast.{crossing.MASTER_NODE})"]
    columns = [time * 1e-9, clock, data, output, slow_clock, slow_data, slow_output,
               np.full(time.size, SUPPLY), SUPPLY - data]
    np.savetxt(path / crossing.FLIP_FLOP_FILE, np.column_stack(columns), fmt="%.8e",
               header=" ".join(names), comments="")
    (path / crossing.DEVICES_FILE).write_text(devices)


def test_flip_flop_that_follows_d(tmp_path, capsys):
    synthetic_flip_flop(tmp_path)
    assert crossing.flip_flop_post(tmp_path) == 0
    out = capsys.readouterr().out.splitlines()
    assert "fast_errors = 0 of 57 edges" in out
    assert "slow_errors = 0 of 5 edges" in out
    assert "pfet_01v8_hvt_on_ua = 10" in out
    assert "master_high_v = 1.2" in out


def test_flip_flop_stuck_high(tmp_path, capsys):
    synthetic_flip_flop(tmp_path, stuck=True)
    assert crossing.flip_flop_post(tmp_path) == 1
    assert "fast_errors = 28 of 57 edges" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("devices", ["", "pfet_01v8_hvt 0.8\nnfet_01v8 0.78 60\n",
                                     "pfet_01v8_hvt 0.8 x\nnfet_01v8 0.78 60\n",
                                     "pfet_01v8_hvt 0.8 10\n"])
def test_flip_flop_devices_garbled(tmp_path, devices):
    synthetic_flip_flop(tmp_path, devices=devices)
    assert crossing.flip_flop_post(tmp_path) == 2
