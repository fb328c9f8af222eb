import re

import pytest

from benches import margins
from benches.margins import Device, ParseError
from siacell import dac9

UNITS = dac9.ARRAY["units"]

DEVICES = [
    Device("unit", "xarray.xm0_0", "pfet", "xdut.d0", "vdda"),
    Device("unit", "xarray.xm1_0", "pfet", "xdut.d1", "vdda"),
    Device("switch", "xcell0.xsp", "pfet", "outp", "xdut.d0"),
    Device("switch", "xcell1.xsp", "pfet", "outp", "xdut.d1"),
    Device("mirror", "xbias.xn1", "nfet", "xdut.vbp", "0"),
]


def test_deck():
    deck = margins.deck()
    assert re.search(r"^tran 5p 54\.9n 0 0\.02n$", deck, re.MULTILINE)
    for device in margins.devices():
        assert f"@m.xdut.{device.name}.m{device.model}[vdsat]" in deck
        assert f"echo \"margin {device.group} {device.name} " in deck
    assert "{vdd}" in deck
    assert deck.splitlines()[0].startswith("dac9 margins")


def test_every_device_of_the_path_once():
    found = margins.devices()
    names = [device.name for device in found]
    assert len(names) == len(set(names))
    groups = [device.group for device in found]
    assert groups.count("unit") == UNITS * dac9.ARRAY["segments"]
    assert groups.count("switch") == UNITS
    assert groups.count("pfet_diode") == dac9.BIAS["diode_fingers"]


def margin_text(values, drains=(0.64, 0.65), stop="54.9", gates=(0.0, 0.0)):
    lines = [f"time_ns {stop}"]
    for device in DEVICES:
        margin = values.get(device.name, 100.0)
        lines.append(f"margin {device.group} {device.name} {margin:g} {margin + 200:g} 200")
    lines += [f"drain {unit} {drain}" for unit, drain in enumerate(drains)]
    lines += ["supply 1.08", "outp 0.05"]
    lines += [f"gate {unit} {gate}" for unit, gate in enumerate(gates)]
    return "\n".join(lines) + "\n"


def parse(text):
    return margins.parse(text, DEVICES, units=2)


def test_margins_parsed():
    found = parse(margin_text({"xcell1.xsp": 55.5}))
    assert found.time_ns == 54.9
    assert found.drains == [0.64, 0.65]
    assert found.devices["xcell1.xsp"] == ("switch", 55.5, 255.5, 200.0)
    assert found.off() == []
    assert found.outp == 0.05


@pytest.mark.parametrize("gate, off", [(0.54, [1]), (0.5399, [])])
def test_switch_off_from_half_the_supply(gate, off):
    assert parse(margin_text({}, gates=(0.0, gate))).off() == off


@pytest.mark.parametrize("first, second", [(120.0, 80.0), (80.0, 120.0)])
def test_least_of_a_group_in_both_orders(first, second):
    found = parse(margin_text({"xarray.xm0_0": first, "xarray.xm1_0": second,
                               "xcell0.xsp": second - 50, "xcell1.xsp": first - 50}))
    least = margins.least(found)
    assert least["unit"] == ("xarray.xm0_0" if first < second else "xarray.xm1_0", 80.0)
    assert least["switch"] == ("xcell1.xsp" if first < second else "xcell0.xsp", 30.0)
    assert least["mirror"] == ("xbias.xn1", 100.0)
    assert list(least) == ["unit", "switch", "mirror"]


def test_negative_margin_is_the_least():
    least = margins.least(parse(margin_text({"xarray.xm0_0": 3.0, "xarray.xm1_0": -7.25})))
    assert least["unit"] == ("xarray.xm1_0", -7.25)


@pytest.mark.parametrize("old, new", [
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell0.xsp 1oo 300 200"),
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell0.xsp 100 300"),
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell0.xsp nan 300 200"),
    ("margin switch xcell0.xsp 100 300 200", "margin switch xcell0.xsp 100.301 300 200"),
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
def test_garbled_line_fails(old, new):
    text = margin_text({})
    assert old in text
    with pytest.raises(ParseError):
        parse(text.replace(old, new))


def test_margin_within_rounding_of_its_parts():
    found = parse(margin_text({}).replace("xcell0.xsp 100 300", "xcell0.xsp 100.299 300"))
    assert found.devices["xcell0.xsp"] == ("switch", 100.299, 300.0, 200.0)


@pytest.mark.parametrize("line", [
    "margin switch xcell0.xsp 100 300 200",
    "margin mirror xbias.xn1 100 300 200",
    "drain 0 0.64",
    "time_ns 54.9",
    "supply 1.08",
    "outp 0.05",
    "gate 0 0.0",
])
def test_missing_line_fails(line):
    text = margin_text({})
    assert line in text
    with pytest.raises(ParseError):
        parse(text.replace(line + "\n", ""))


def test_repeated_line_fails():
    with pytest.raises(ParseError, match="twice"):
        parse(margin_text({}) + "margin mirror xbias.xn1 100 300 200\n")


def test_empty_file_fails():
    with pytest.raises(ParseError):
        parse("")


def full_text(margin, stop=None, gate_7=0.0):
    lines = [f"time_ns {margins.stop() if stop is None else stop:.6g}"]
    lines += [f"margin {device.group} {device.name} {margin:g} {margin + 200:g} 200"
              for device in margins.devices()]
    lines += [f"drain {unit} 0.6" for unit in range(UNITS)]
    lines += ["supply 1.08", "outp 0.2"]
    lines += [f"gate {unit} {gate_7 if unit == 7 else 0}" for unit in range(UNITS)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, status", [
    (full_text(120.0), 0),
    # out of saturation is a figure, not a failed run
    (full_text(-5.0), 0),
    # a cell on OUTN leaves no full-scale point to measure
    (full_text(120.0, gate_7=0.54), 1),
    (full_text(120.0, gate_7=0.5399), 0),
    (full_text(120.0, stop=margins.stop() + 0.0011), 2),
    (full_text(120.0, stop=margins.stop() - 0.0009), 0),
    (full_text(120.0).replace("drain 7 0.6\n", ""), 2),
    (None, 2),
])
def test_post(tmp_path, capsys, text, status):
    if text is not None:
        (tmp_path / margins.FILE).write_text(text)
    assert margins.post(tmp_path) == status
    out = capsys.readouterr().out.splitlines()
    if text is not None and status != 2:
        assert f"margin_unit_mv = {text.split()[5]} xarray.xm0_0" in out
        assert out.count("unit_drain_v = 0.6") == UNITS


@pytest.mark.parametrize("gate_7, on, mean", [(0.0, 8, "10"), (0.54, 7, "11.4286")])
def test_post_prints_the_output_and_mean_unit_current(tmp_path, capsys, gate_7, on, mean):
    # 0.2 V over 2.5 kohm is 80 uA, shared by the cells on OUTP
    (tmp_path / margins.FILE).write_text(full_text(120.0, gate_7=gate_7))
    margins.post(tmp_path)
    out = capsys.readouterr().out.splitlines()
    assert "outp_mv = 200" in out
    assert f"cells_on_outp = {on}" in out
    assert f"unit_mean_ua = {mean}" in out


def test_post_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert margins.main([]) == 2
