import re
from pathlib import Path

import pytest

from benches import net_charge
from benches.net_charge import Models, NetChargeError, read_netlist, tabulate
from siacell import spice

ROOT = Path(__file__).resolve().parent.parent
STACK = ROOT / "tests" / "cases" / "net_charge" / "stack.spice"

# a made-up kit of round numbers: Cox 10 fF/um2, overlap 0.1 fF/um a side, dlc 25 nm, bottom
# junction 1 fF/um2, sidewall 0.1 fF/um and 0.2 fF/um under the gate edge
CARD = """\
+ lmin = {lmin} lmax = {lmax} wmin = 1e-07 wmax = 1e-04
+ toxe = {{8.8541878128e-10+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(1e-10/sqrt(l*w*mult))}}
+ epsrox = 1.0
* capacitance
+ dlc = 2.5e-8 dwc = 0.0 xl = 0.0 xw = 0.0
+ cgso = 1e-10 cgdo = 1e-10
+ cjs = 1e-3 cjsws = 1e-10 cjswgs = 2e-10 permod = 1
"""

NETLIST = """\
* two devices
.subckt pair N OUT VDD VSS
X0 OUT N__a_1_2t0 VSS VSS made__nfet w=2 l=1 ad=1 pd=6 as=1 ps=6
X1 N__a_1_2t1 IN VDD VDD made__pfet w=2 l=1 ad=1 pd=6 as=1 ps=6
R0 N N__a_1_2t0 10.5
C0 N VSS 3f
C1 N__a_1_2t1 OUT 1e-15
C2 N N__a_1_2t0 5e-15
.ends pair
"""


def kit(tmp_path, card=CARD):
    """A kit folder with corner tt: two bins of made__nfet, one of made__pfet."""
    root = tmp_path / "nokit"
    models = root / "libs.ref" / "spice"
    corners = root / "libs.tech" / "ngspice" / "corners"
    models.mkdir(parents=True)
    corners.mkdir(parents=True)
    (corners / "tt.spice").write_text(
        '.include "../../../libs.ref/spice/made__nfet__tt.spice"\n'
        '.include "../../../libs.ref/spice/made__pfet__tt.spice"\n'
        '.include "../all.spice"\n')
    (models / "made__nfet__tt.spice").write_text(
        ".model made__nfet__model.0 nmos\n" + card.format(lmin="1e-07", lmax="5e-07")
        + ".model made__nfet__model.1 nmos\n" + card.format(lmin="5e-07", lmax="1e-05"))
    (models / "made__pfet__tt.spice").write_text(
        '.include "made__pfet__tt.pm3.spice"\n')
    (models / "made__pfet__tt.pm3.spice").write_text(
        ".model made__pfet__model.0 pmos\n" + card.format(lmin="1e-07", lmax="1e-05"))
    return root


def table(tmp_path, text=NETLIST, nets=("N",), card=CARD, cell="pair"):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return tabulate(read_netlist(path, cell), list(nets), Models("tt", kit(tmp_path, card)))


def test_hand_worked_pair(tmp_path):
    rows, used = table(tmp_path)
    row = rows[0]
    # C0 and C1 to other nets; C2 joins two pieces of N and holds no charge
    assert row.wiring == pytest.approx(4e-15)
    # gate of X0: 10 fF/um2 x 2 x 0.95 um and 0.1 fF/um x 2 um at each end
    assert row.gates == pytest.approx(19.4e-15)
    # drain of X1: 1 um2, 4 um of sidewall and the 2 um gate edge
    assert row.junctions == pytest.approx((1 + 0.4 + 0.4) * 1e-15)
    assert row.total == pytest.approx(25.2e-15)
    assert used == {"made__nfet__tt.spice made__nfet__model.1": 1, "made__pfet__tt.pm3.spice made__pfet__model.0": 1}


def test_sum_counts_a_coupling_in_each_net(tmp_path):
    rows, _ = table(tmp_path, nets=("N", "OUT"))
    assert [row.net for row in rows] == ["N", "OUT"]
    # OUT: C1, the drain of X0 and the gate of nothing
    assert rows[1].wiring == pytest.approx(1e-15)
    assert rows[1].junctions == pytest.approx(1.8e-15)
    assert rows[1].gates == 0
    text = net_charge.report(rows, 1.0)
    assert re.search(r"^sum\s+5\.00\s+19\.40\s+3\.60\s+28\.00\s+28\.00$", text, re.M)


def test_names_are_matched_without_case(tmp_path):
    rows, _ = table(tmp_path, nets=("n",))
    assert rows[0].total == pytest.approx(25.2e-15)


def test_permod_zero_takes_the_whole_perimeter(tmp_path):
    rows, _ = table(tmp_path, card=CARD.replace("permod = 1", "permod = 0"))
    assert rows[0].junctions == pytest.approx((1 + 0.6 + 0.4) * 1e-15)


@pytest.mark.parametrize("line, says", [
    ("C3 N VSS 1.2x", "is not a number"),
    ("C3 N VSS", "expected NAME NODE NODE VALUE"),
    ("X2 N VSS VSS made__nfet w=2 l=1", "expected X D G S B MODEL"),
    ("X2 N VSS VSS VSS made__nfet w=2", "expected X D G S B MODEL"),
    ("X2 N VSS VSS VSS made__nfet w=2 l=1 ad", "is not KEY=VALUE"),
    ("X2 N VSS VSS VSS made__nfet w=2 l=1 nf=2", "nf, m and mult"),
    ("M2 N VSS VSS VSS made__nfet w=2 l=1", "not a device, R or C line"),
])
def test_garbled_line_fails(tmp_path, line, says):
    with pytest.raises(NetChargeError, match=says):
        table(tmp_path, NETLIST.replace(".ends pair", f"{line}\n.ends pair"))


def test_continued_line_is_read(tmp_path):
    rows, _ = table(tmp_path, NETLIST.replace("C0 N VSS 3f", "C0 N VSS\n+ 3f"))
    assert rows[0].wiring == pytest.approx(4e-15)


def test_net_not_in_the_netlist_fails(tmp_path):
    with pytest.raises(NetChargeError, match="net GP is not in the netlist"):
        table(tmp_path, nets=("N", "GP"))


def test_missing_subcircuit_and_end_fail(tmp_path):
    with pytest.raises(NetChargeError, match="no subcircuit other"):
        table(tmp_path, cell="other")
    with pytest.raises(NetChargeError, match="has no .ends"):
        table(tmp_path, NETLIST.replace(".ends pair\n", ""))


@pytest.mark.parametrize("name", ["cjswgs", "toxe", "permod"])
def test_missing_model_parameter_fails(tmp_path, name):
    card = re.sub(rf"{name} = \S+", "", CARD)
    with pytest.raises(NetChargeError, match=f"made__nfet__model.0 lacks {name}"):
        table(tmp_path, card=card)


def test_unreadable_model_value_fails(tmp_path):
    with pytest.raises(NetChargeError, match="cannot read cjs = {cjs_param}"):
        table(tmp_path, card=CARD.replace("cjs = 1e-3", "cjs = {{cjs_param}}"))


def test_device_outside_every_bin_fails(tmp_path):
    with pytest.raises(NetChargeError, match="no bin of made__pfet holds W=2 L=20 um"):
        table(tmp_path, NETLIST.replace("IN VDD VDD made__pfet w=2 l=1", "IN VDD VDD made__pfet w=2 l=20"))


def test_device_without_models_fails(tmp_path):
    with pytest.raises(NetChargeError, match="no model cards of made__nfet_lvt"):
        table(tmp_path, NETLIST.replace("VSS VSS made__nfet", "VSS VSS made__nfet_lvt"))


def test_bin_edge_after_scaling(tmp_path):
    # 0.5 um is the lower edge of bin 1 and must not fall into bin 0
    rows, used = table(tmp_path, NETLIST.replace("made__nfet w=2 l=1", "made__nfet w=2 l=0.5"))
    assert "made__nfet__tt.spice made__nfet__model.1" in used


def test_command_line(tmp_path, monkeypatch, capsys):
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit(tmp_path).rename(tmp_path / "sky130A")
    assert net_charge.main([str(path), "pair", "--vdd", "1.2", "--nets", "N,OUT"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^N\s+4\.00\s+19\.40\s+1\.80\s+25\.20\s+30\.24$", out, re.M)
    assert net_charge.main([str(path), "pair", "--vdd", "1.2", "--nets", "N,X"]) == 2
    assert "net X is not in the netlist" in capsys.readouterr().err
    assert net_charge.main([str(path), "pair", "--vdd", "1.2", "--nets", "N", "--corner", "ss"]) == 2
    assert "no corner file" in capsys.readouterr().err


def test_against_ngspice(tmp_path):
    """MID charged from 0 to 1.32 V by a source on the kit's ff models; the integral of its
    current must lie within 20% of the table's charge."""
    vdd = 1.32
    rows, _ = tabulate(read_netlist(STACK, "stack"), ["MID"], Models("ff"))
    library = spice.kit_file("libs.tech", "ngspice", "sky130.lib.spice")
    deck = "\n".join([
        "net_charge cross-check: MID of the stack case charged by a source",
        f".lib {library} ff",
        f".include {STACK}",
        f"VDD vdd 0 {vdd}",
        f"VM mid 0 pwl(0 0 1n 0 1.5n {vdd})",
        "X1 mid out vdd 0 stack",
        ".control",
        "set num_threads=1",
        "tran 1p 4n",
        "meas tran charge integ i(vm) from=0.5n to=4n",
        ".endc",
        ".end",
    ]) + "\n"
    output = spice.ngspice(deck, tmp_path, "cross.sp")
    match = re.search(r"^charge\s*=\s*(\S+)", output, re.M)
    assert match, "no charge measured"
    simulated = -float(match.group(1))
    assert simulated == pytest.approx(rows[0].total * vdd, rel=0.2)
