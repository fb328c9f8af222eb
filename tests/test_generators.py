import pytest

from siacell import dac9
from siacell.array import CommonCentroidArray
from siacell.magic import ParameterError, Rect, nm
from siacell.primitives import FetRow, GuardRing, centroids, check_pattern, mirror_pattern


def array(**changes):
    return dict(dac9.ARRAY, **changes)


def test_pfet_length_under_limit():
    FetRow("pfet_01v8_lvt", 1.0, 0.35, 2)
    with pytest.raises(ParameterError, match=r"^l = 0.345 um"):
        FetRow("pfet_01v8_lvt", 1.0, 0.345, 2)


def test_nfet_width_under_limit():
    FetRow("nfet_01v8_lvt", 0.42, 0.15, 2)
    with pytest.raises(ParameterError, match=r"^w = 0.415 um"):
        FetRow("nfet_01v8_lvt", 0.415, 0.15, 2)


def test_off_grid():
    with pytest.raises(ParameterError, match=r"^w = 5.002 um is off the 0.005 um grid"):
        FetRow("pfet_01v8_lvt", 5.002, 5.0, 2)
    with pytest.raises(ParameterError, match=r"^l = 5.0001 um is off"):
        FetRow("pfet_01v8_lvt", 5.0, 5.0001, 2)
    with pytest.raises(ParameterError, match="off the"):
        Rect(0, 0, 12, 10)


def test_wrong_kit_device():
    with pytest.raises(ParameterError, match="^device = 'nokit_pfet'"):
        FetRow("nokit_pfet", 1.0, 1.0, 2)


def test_ring_kind_and_width():
    with pytest.raises(ParameterError, match="^kind = 'nwell'"):
        GuardRing("nwell")
    with pytest.raises(ParameterError, match="^width = 0.4 um"):
        GuardRing("ntap", 0.4)
    GuardRing("ntap", 0.41)


def test_units_the_pattern_cannot_place():
    with pytest.raises(ParameterError, match="^segments = 3"):
        CommonCentroidArray(**array(segments=3))
    with pytest.raises(ParameterError, match="^units = 1"):
        CommonCentroidArray(**array(units=1))
    with pytest.raises(ParameterError, match="^pattern: units hold"):
        check_pattern([[0, 1], [0, 0]], 2, 2)
    with pytest.raises(ParameterError, match="^pattern: unit 2"):
        check_pattern([[0, 1], [2, 0]], 2, 2)


def test_mirror_pattern_centroids_coincide():
    for units, segments in [(8, 4), (8, 2), (16, 4), (4, 6)]:
        pattern = mirror_pattern(units, segments)
        check_pattern(pattern, units, segments)
        assert set(centroids(pattern).values()) == {((units - 1) / 2, (segments - 1) / 2)}


def test_nothing_written_on_bad_parameters(tmp_path):
    out = tmp_path / "dac9_array"
    with pytest.raises(ParameterError, match="^l = 0.3 um"):
        dac9.build_array(out, array(l=0.3))
    assert not out.exists()


def test_nm_rounding():
    assert nm(5.0) == 5000
    assert nm(0.345) == 345
    assert nm(10.68) == 10680


def test_schematic_devices_and_ports():
    text = dac9.array_schematic()
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 32
    assert all(" w=10 l=5" in line for line in devices)
    assert ".subckt dac9_array VDDA VBP D0 D1 D2 D3 D4 D5 D6 D7" in text
    assert sum(line.split()[1] == "D3" for line in devices) == 4


def test_manifest_names_every_segment():
    generator = CommonCentroidArray(**dac9.ARRAY)
    generator.draw()
    devices = generator.manifest["devices"]
    units = [d for d in devices if d["role"] == "unit"]
    assert len(units) == 32 and len(devices) == 10 * 6
    assert generator.manifest["primitives"][0]["ring"] == "ring"
