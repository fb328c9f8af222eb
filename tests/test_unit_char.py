import math

import pytest

from benches import unit_bins, unit_char, unit_char_summary
from benches.mismatch import BenchError as MismatchError
from benches.unit_char import BenchError
from benches.unit_char_summary import SummaryError

PRINTED = """\
unit_ua = 9.95911807e+00
cell 0 ua = 10.172 delvto_mv = -0.5
cell 1 ua = 10.1463 delvto_mv = 0.25
cell 2 ua = 10.2042 delvto_mv = -1.0
"""


def test_parse_cells():
    currents, shifts = unit_char.parse_cells(PRINTED, cells=3)
    assert currents == pytest.approx([10.172, 10.1463, 10.2042])
    assert shifts == pytest.approx([-0.5, 0.25, -1.0])


@pytest.mark.parametrize("bad", ["10.2.042", "nan", "1_0", "$&cell_ua", "-10.2", "0"])
def test_garbled_cell(bad):
    with pytest.raises(BenchError, match="cell 2"):
        unit_char.parse_cells(PRINTED.replace("10.2042", bad), cells=3)


def test_unreadable_cell_line():
    with pytest.raises(BenchError, match="unreadable"):
        unit_char.parse_cells(PRINTED.replace("delvto_mv = -1.0", "delvto_mv -1.0"), cells=3)


def test_missing_and_repeated_cells():
    with pytest.raises(BenchError, match=r"missing \[1\]"):
        unit_char.parse_cells(PRINTED.replace("cell 1 ua = 10.1463 delvto_mv = 0.25\n", ""), cells=3)
    with pytest.raises(BenchError, match=r"missing \[3\]"):
        unit_char.parse_cells(PRINTED, cells=4)
    with pytest.raises(BenchError, match="twice"):
        unit_char.parse_cells(PRINTED + "cell 1 ua = 10.1 delvto_mv = 0\n", cells=3)
    with pytest.raises(BenchError, match="missing"):
        unit_char.parse_cells("", cells=3)


def test_sigma_by_hand():
    # mean 10, squares 0.01 + 0 + 0.01 + 0 over n - 1 = 3
    sigma = unit_char.relative_sigma([9.9, 10.0, 10.1, 10.0])
    assert sigma == pytest.approx(math.sqrt(0.02 / 3) / 10, rel=1e-12)
    assert sigma == pytest.approx(0.0081650, abs=1e-7)


def test_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        unit_char.relative_sigma([10.0])
    assert unit_char.relative_sigma([9.0, 11.0]) == pytest.approx(math.sqrt(2) / 10)


def test_current_per_shift_by_hand():
    # I / mean - 1 = -8 per V of shift: -0.8 % at +1 mV, +0.8 % at -1 mV
    slope = unit_char.current_per_shift([9.92, 10.0, 10.08], [1.0, 0.0, -1.0])
    assert slope == pytest.approx(-8.0)
    with pytest.raises(ValueError):
        unit_char.current_per_shift([9.9, 10.1], [0.5, 0.5])


def test_post_of_a_nominal_run():
    text = "cell 0 ua = 10 delvto_mv = 0\ncell 1 ua = 10 delvto_mv = 0\n"
    assert unit_char.post(text, cells=2) == "sigma_pct = 0"


def test_pelgrom_by_hand():
    # 8 / V x 10 mV um / sqrt(10 x 5 x 4 um2) = 0.08 / 14.142
    assert unit_char.pelgrom_sigma(8.0, 10, 5, 4, 0.01) == pytest.approx(0.0056569, abs=1e-7)


def test_chi2_table_values():
    # upper points of chi-square with 7 degrees of freedom
    assert unit_char.chi2_survival(14.067, 7) == pytest.approx(0.05, abs=1e-4)
    assert unit_char.chi2_survival(18.475, 7) == pytest.approx(0.01, abs=1e-5)
    assert unit_char.chi2_survival(24.322, 7) == pytest.approx(0.001, abs=1e-6)
    assert unit_char.chi2_survival(3.841, 1) == pytest.approx(0.05, abs=1e-4)
    with pytest.raises(ValueError):
        unit_char.chi2_survival(10.0, 8)


def test_array_failure_by_hand():
    # one array: 8 (1.0 / 0.5)^2 = 32 against 7 degrees of freedom
    single = unit_char.array_failure(0.5, 1.0, arrays=1)
    assert single == pytest.approx(unit_char.chi2_survival(32.0, 7))
    assert unit_char.array_failure(0.5, 1.0, arrays=30) == pytest.approx(1 - (1 - single) ** 30)
    assert unit_char.array_failure(0.6, 1.0) > unit_char.array_failure(0.5, 1.0)


def test_deck_segments_are_instances():
    deck = unit_char.deck("10x5x4", cells=3)
    assert deck.startswith("dac9 unit cell 10/5 x 4, 3 cells on one bias diode\n")
    lines = deck.splitlines()
    assert sum(line.startswith("XC") and line.endswith(" unit_cell") for line in lines) == 3
    assert "XDIODE vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5" in lines
    assert sum(line.startswith('echo "cell ') for line in lines) == 3
    cell = unit_char.cell("12x6x1")
    segments = [line for line in cell.splitlines() if line.startswith("XM")]
    assert segments == ["XM0 D VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=6"]
    cell = unit_char.cell("8x4x4")
    assert sum(line.startswith("XM") for line in cell.splitlines()) == 4
    assert not any(" m=" in line or "mult=" in line for line in (deck + cell).splitlines())


def test_deck_refused():
    with pytest.raises(BenchError, match="size '10x5x3'"):
        unit_char.deck("10x5x3")
    with pytest.raises(BenchError, match="cells = 1"):
        unit_char.deck("10x5x4", cells=1)
    unit_char.deck("10x5x4", cells=2)


def test_a_vt_from_the_kit():
    assert unit_char.read_a_vt() == pytest.approx(10.89e-3)


RATIOS = "ratio_6_5 = 1.17420120e+00\nratio_12_10 = 1.20170949e+00\n"


def test_one_wide_unit_by_hand():
    # currents 1.2 and seven of 1.0: mean 1.025, deviations 0.17073 and -0.02439
    assert unit_bins.one_unit_rms_pct(1.2) == pytest.approx(6.4531, abs=1e-4)
    assert unit_bins.one_unit_rms_pct(1.0) == 0


def test_ratios():
    assert unit_bins.parse_ratios(RATIOS) == pytest.approx({"ratio_6_5": 1.1742012,
                                                           "ratio_12_10": 1.20170949})
    with pytest.raises(MismatchError, match="missing ratio_12_10"):
        unit_bins.parse_ratios(RATIOS.splitlines()[0])
    with pytest.raises(MismatchError, match="not a number"):
        unit_bins.parse_ratios(RATIOS.replace("1.17420120e+00", "1.17.4"))
    with pytest.raises(MismatchError, match="ratio_6_5: '1e999' is not a number"):
        unit_bins.parse_ratios(RATIOS.replace("1.17420120e+00", "1e999"))
    with pytest.raises(MismatchError, match="twice"):
        unit_bins.parse_ratios(RATIOS + RATIOS)
    with pytest.raises(MismatchError, match="not a current ratio"):
        unit_bins.parse_ratios(RATIOS.replace("1.17420120e+00", "0"))


VALUES = """\
row,where,value,unit,netlist
gm_id,tt,8.0,1/V,schematic
sigma,tt sample 2,0.4,%,schematic
sigma,tt sample 1,0.3,%,schematic
"""


def test_read_values():
    values = unit_char_summary.read_values(VALUES)
    assert unit_char_summary.nominal(values, "gm_id", "tt") == 8.0
    assert unit_char_summary.sampled(values, "sigma", "tt") == [0.3, 0.4]


@pytest.mark.parametrize("bad", ["sigma,tt sample 1,0.3x,%,schematic", "sigma,tt sample one,0.3,%,schematic",
                                 "sigma,tt sample 1,inf,%,schematic", "sigma,tt sample 1,,%,schematic",
                                 "sigma,tt sample 2,0.3,%,schematic"])
def test_garbled_values(bad):
    with pytest.raises(SummaryError):
        unit_char_summary.read_values(VALUES.replace("sigma,tt sample 1,0.3,%,schematic", bad))


def test_missing_values(tmp_path):
    with pytest.raises(SummaryError, match="no row, where and value"):
        unit_char_summary.read_values("")
    values = unit_char_summary.read_values(VALUES)
    with pytest.raises(SummaryError, match="no gm_id at ss_hot"):
        unit_char_summary.nominal(values, "gm_id", "ss_hot")
    with pytest.raises(SummaryError, match="1 samples"):
        unit_char_summary.sampled(unit_char_summary.read_values(VALUES.replace("sigma,tt sample 2,0.4,%,schematic\n", "")),
                                  "sigma", "tt")
    with pytest.raises(SummaryError, match="cannot read"):
        unit_char_summary.load(tmp_path / "values.csv")


def test_pooled_by_hand():
    # variances 0.09 and 0.16, mean 0.125
    assert unit_char_summary.pooled([0.3, 0.4]) == pytest.approx(math.sqrt(0.125))


def test_least_and_greatest_in_both_orders():
    assert unit_char_summary.least({"ss_cold": 129.0, "sf_cold": 102.0}) == ("sf_cold", 102.0)
    assert unit_char_summary.least({"sf_cold": 102.0, "ss_cold": 129.0}) == ("sf_cold", 102.0)
    assert unit_char_summary.greatest({"tt": 0.47, "sf_cold": 0.65}) == ("sf_cold", 0.65)
    assert unit_char_summary.greatest({"sf_cold": 0.65, "tt": 0.47}) == ("sf_cold", 0.65)
    with pytest.raises(SummaryError):
        unit_char_summary.least({})


def write_study(folder, corners, drop=None):
    rows = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(corners):
        for row, value in (("unit_current", 9.9 + index * 0.01), ("vsg", 0.7), ("m1_margin", 300 - index),
                           ("switch_margin", 200), ("gm_id", 8.0)):
            rows.append(f"{row},{corner},{value},x,schematic")
        for sample, sigma in ((1, 0.45), (2, 0.5)):
            for row, value in (("sigma", sigma), ("delvto_sigma", 0.75), ("current_per_delvto", 6.4)):
                rows.append(f"{row},{corner} sample {sample},{value},x,schematic")
    for tag in unit_char.SIZES:
        text = "\n".join(row for row in rows if row != drop) + "\n"
        (folder / tag / "spec").mkdir(parents=True)
        (folder / tag / "spec" / "values.csv").write_text(text)
    bins = ["row,where,value,unit,netlist"]
    bins += [f"ua_per_um_w{width},tt,0.24,uA/um,schematic" for width in unit_char_summary.BIN_WIDTHS]
    bins += ["ratio_6_5,tt,1.1742,,schematic", "ratio_12_10,tt,1.2017,,schematic",
             "rms_6_5_pct,tt,5.638,%,schematic", "rms_12_10_pct,tt,6.51,%,schematic"]
    (folder / "bins" / "spec").mkdir(parents=True)
    (folder / "bins" / "spec" / "values.csv").write_text("\n".join(bins) + "\n")


def test_summary(tmp_path):
    corners = [name for name, *_ in unit_char_summary.corners()]
    write_study(tmp_path, corners)
    text = unit_char_summary.summary(tmp_path, a_vt=10.89e-3)
    # pooled sigma of 0.45 and 0.5
    assert f"{math.sqrt((0.45 ** 2 + 0.5 ** 2) / 2):.3f}" in text
    assert "1.1742" in text and "5.638" in text
    # the least margin is at the last corner, which has the highest index
    assert f"{300 - len(corners) + 1} ({corners[-1]})" in text
    assert "pass" not in text.lower() and "fail " not in text.lower()


def test_summary_with_a_corner_missing(tmp_path):
    corners = [name for name, *_ in unit_char_summary.corners()]
    write_study(tmp_path, corners, drop=f"vsg,{corners[-1]},0.7,x,schematic")
    with pytest.raises(SummaryError, match=f"no vsg at {corners[-1]}"):
        unit_char_summary.summary(tmp_path, a_vt=10.89e-3)
