import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from siacell import loop


async def reset(dut):
    """Pointer back to 7, released at a falling edge so that the next rising edge takes the first code."""
    dut.c.value = 0
    dut.rst_n.value = 0
    await Timer(12, unit="ns")
    # release at the edge, because a rising edge between an earlier release and
    # the first code would take code 0, which moves a pointer that steps on code 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


@cocotb.test()
async def test_loop(dut):
    """The first-order loop of each input, each sample's cells chosen by the pointer."""
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    mismatch = json.loads(os.environ["LOOP_MISMATCH"])
    runs = []
    for source in json.loads(os.environ["LOOP_INPUTS"]):
        await reset(dut)
        modulator = loop.Modulator(mismatch, loop.stimulus(loop.Input(*source)))
        selections = []
        for _ in range(loop.SAMPLES):
            dut.c.value = modulator.code()
            # the decode settles long before the cells' latches take it at the rising edge
            await Timer(4, unit="ns")
            value = dut.en.value
            assert value.is_resolvable, f"en is {value}"
            enables = [bool(int(value) >> k & 1) for k in range(loop.CELLS)]
            modulator.feed(enables)
            selections.append(int(value))
            await FallingEdge(dut.clk)
        runs.append({"codes": modulator.codes, "selections": selections, "clipped": modulator.clipped})

    with open(os.environ["LOOP_RESULT"], "w") as handle:
        json.dump({"runs": runs}, handle)
