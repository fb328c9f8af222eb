import json

from siacell import loop
from siacell.loop import BUILD
from siacell.pointer import Pointer


def test_loop_through_the_rtl(capsys):
    assert loop.main(["--rtl"]) == 0
    printed = capsys.readouterr().out
    assert "rotated selection: pointer RTL" in printed
    figures = json.loads((BUILD / "figures.json").read_text())
    assert (BUILD / "spectra.png").stat().st_size > 0
    assert figures["pass"] and all(figures["rules"].values())


def test_rtl_selects_as_the_model():
    rtl = loop.rtl_loop()
    pointer = Pointer()
    model = loop.simulate(pointer.step)
    assert rtl.codes == model.codes
    replay = Pointer()
    for index, (code, selection) in enumerate(zip(rtl.codes, rtl.selections)):
        expected = sum(1 << k for k, on in enumerate(replay.step(code)) if on)
        assert selection == expected, f"sample {index}: code {code}"
