import pytest

from siacell import spice
from siacell.spice import SimulationError

GOOD = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_deck_runs(tmp_path):
    output = spice.ngspice(GOOD, tmp_path, "good.sp", kit=None)
    assert "v(b) = 5.0" in output
    assert (tmp_path / "good.log").read_text() == output


def test_unknown_model_fails(tmp_path):
    deck = GOOD.replace("R2 b 0 1k", "M1 b b 0 0 nomodel w=1u l=1u")
    with pytest.raises(SimulationError, match="ngspice failed"):
        spice.ngspice(deck, tmp_path, "bad.sp", kit=None)


def test_failure_lines():
    assert spice.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-09") == "Timestep too small"
    assert spice.failure("Error on line 3 :") == "Error on line"
    assert spice.failure("Note: Compatibility modes selected: hs a") is None


def test_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        spice.ngspice(GOOD, tmp_path, kit=None)


def test_kit_spinit_beside_the_deck(tmp_path):
    spice.ngspice(GOOD, tmp_path, kit="sky130A")
    assert (tmp_path / ".spiceinit").read_text() == spice.kit_file("libs.tech", "combined", "spinit").read_text()


def test_missing_kit(tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit"):
        spice.ngspice(GOOD, tmp_path, kit="nokit")
