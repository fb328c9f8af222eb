import math

import pytest

from siacell import characterise
from siacell.characterise import Case, ParseError, parse

PRINTED = """\
Circuit: dac9 unit cell 10/5 x 4, tt_mm 1.2 V 27 C
unit_ua 9.95934
vsg 0.698734
m1_margin 0.346966
sw_margin 0.211027
m1_gm_id 8.07213
sample 1 10.172
sample 2 10.1463
sample 3 10.2042
"""


def test_parse():
    figures = parse(PRINTED, samples=3)
    assert figures["unit_ua"] == pytest.approx(9.95934)
    assert figures["sw_margin"] == pytest.approx(0.211027)
    assert figures["samples"] == pytest.approx([10.172, 10.1463, 10.2042])


@pytest.mark.parametrize("bad", ["vsg 0.69q", "vsg $&vsg", "vsg", "vsg 0.69 V", "vsg nan", "vsg 1_0"])
def test_garbled_figure(bad):
    with pytest.raises(ParseError, match="vsg"):
        parse(PRINTED.replace("vsg 0.698734", bad), samples=3)


def test_missing_figure():
    with pytest.raises(ParseError, match="m1_margin"):
        parse(PRINTED.replace("m1_margin 0.346966\n", ""), samples=3)


def test_repeated_figure():
    with pytest.raises(ParseError):
        parse(PRINTED + "unit_ua 9.9\n", samples=3)


def test_missing_sample():
    with pytest.raises(ParseError):
        parse(PRINTED.replace("sample 2 10.1463\n", ""), samples=3)
    with pytest.raises(ParseError):
        parse(PRINTED, samples=4)


def test_garbled_sample():
    with pytest.raises(ParseError):
        parse(PRINTED.replace("sample 3 10.2042", "sample 3 10.2.042"), samples=3)


def test_sigma_by_hand():
    # mean 10, squares 0.01 + 0 + 0.01 + 0 over n - 1 = 3
    sigma = characterise.relative_sigma([9.9, 10.0, 10.1, 10.0])
    assert sigma == pytest.approx(math.sqrt(0.02 / 3) / 10, rel=1e-12)
    assert sigma == pytest.approx(0.0081650, abs=1e-7)


def test_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        characterise.relative_sigma([10.0])


def test_chi2_table_value():
    # 95th percentile of chi-square with 7 degrees of freedom
    assert characterise.chi2_survival(14.067, 7) == pytest.approx(0.05, abs=1e-4)


def test_segments_are_instances():
    deck = characterise.render(Case("mm", "tt_mm", 1.2, 27, 10, 5, 4, samples=2))
    assert deck.startswith("dac9 unit cell 10/5 x 4")
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert sum(line.startswith("xm2_") for line in instances) == 4
    assert not any(" m=" in line or "mult=" in line for line in instances)


LIBRARY = """\
* basic corners
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
* same models
.include continuous/parameters_fet_tt.spice
.endl tt_mm

.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.endl ss

.lib ss_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_fet_tt.spice
.endl ss_mm

.lib ff
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ff.spice
.endl ff

.lib ff_mm
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ff.spice
.endl ff_mm

.lib sf
.lib other.lib.spice sf
.endl sf
"""


def test_sections():
    sections = characterise.library_sections(LIBRARY)
    assert sorted(sections) == ["ff", "ff_mm", "sf", "ss", "ss_mm", "tt", "tt_mm"]
    assert sections["tt_mm"][0] == ".param MC_MM_SWITCH=1"
    assert sections["sf"] == [".lib other.lib.spice sf"]


@pytest.mark.parametrize("process, section, reason", [
    ("tt", "tt_mm", None),
    ("ss", None, "more than MC_MM_SWITCH"),
    ("ff", None, "MC_MM_SWITCH=1"),
    ("sf", None, "no section sf_mm"),
    ("fs", None, "no section fs "),
])
def test_mismatch_section(process, section, reason):
    found, why = characterise.mismatch_section(process, characterise.library_sections(LIBRARY))
    assert found == section
    if reason is None:
        assert why is None
    else:
        assert reason in why


def test_refused_corners_are_left_out():
    sections = characterise.library_sections(LIBRARY)
    nominal, mismatch, refused = characterise.cases(5, sections)
    assert {case.name for case in mismatch} == {
        f"mm_tt_{characterise.size_tag(*size)}" for size in characterise.SIZES}
    assert all(case.corner == "tt_mm" and case.samples == 5 for case in mismatch)
    assert set(refused) == {"ss_hot", "ff_cold", "ss_cold", "sf_cold", "ff_hot"}
    assert len(nominal) == 6 * len(characterise.SIZES)


@pytest.mark.skipif(not characterise.LIBRARY.exists(), reason="sky130A not installed")
def test_kit_has_mismatch_at_every_corner():
    sections = characterise.library_sections(characterise.LIBRARY.read_text())
    _, mismatch, refused = characterise.cases(200, sections)
    plan = [case for case in mismatch
            if (case.width, case.length, case.segments) == characterise.PLAN]
    assert not refused
    assert [characterise.corner_of(case) for case in plan] == \
        ["tt", "ss_hot", "ff_cold", "ss_cold", "sf_cold", "ff_hot"]
    assert [case.corner for case in plan] == \
        ["tt_mm", "ss_mm", "ff_mm", "ss_mm", "sf_mm", "ff_mm"]
