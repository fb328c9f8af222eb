import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from siacell.pointer import Pointer

PERIOD = 10000
PAPER_CODES = [4, 3, 2, 2, 5]
PAPER_CELLS = [{0, 1, 2, 3}, {4, 5, 6}, {7, 0}, {1, 2}, {3, 4, 5, 6, 7}]
PAPER_POSITIONS = [3, 6, 0, 2, 7]


def hierarchical():
    return os.environ.get("POINTER_VIEW") == "rtl"


def enables(dut):
    value = dut.en.value
    assert value.is_resolvable, f"en is {value}"
    bits = int(value)
    return [bool(bits >> k & 1) for k in range(8)]


def selected(flags):
    return {k for k, flag in enumerate(flags) if flag}


class Bench:
    """Clock, code driver and the cells' own latches around the pointer (times in ps)."""

    def __init__(self, dut):
        self.dut = dut
        self.latched = [False] * 8
        self.origin = round(get_sim_time("ps"))
        dut.c.value = 0
        dut.rst_n.value = 0
        cocotb.start_soon(Clock(dut.clk, PERIOD, unit="ps").start(start_high=False))

    async def reset(self):
        # assert and release in the low phase, away from the rising edge, with code 0
        # driven so that the edge after the release leaves P alone
        await FallingEdge(self.dut.clk)
        await Timer(1000, unit="ps")
        self.dut.rst_n.value = 0
        self.dut.c.value = 0
        await FallingEdge(self.dut.clk)
        await Timer(2000, unit="ps")
        self.dut.rst_n.value = 1

    async def latch(self):
        """The enables as the latches take them at the next rising edge, sampled 1 ns before it."""
        now = round(get_sim_time("ps")) - self.origin
        wait = (PERIOD // 2 - 1000 - now) % PERIOD
        if wait:
            await Timer(wait, unit="ps")
        await ReadOnly()
        sample = enables(self.dut)
        await RisingEdge(self.dut.clk)
        self.latched = sample
        return sample

    async def take(self, code):
        """Drive a code from the falling edge and latch at the following rising edge."""
        await FallingEdge(self.dut.clk)
        self.dut.c.value = code
        return await self.latch()

    async def position(self, replay):
        """P after a code sequence from reset, read through the single cell of a following code 1."""
        await self.reset()
        for code in replay:
            await self.take(code)
        cells = selected(await self.take(1))
        assert len(cells) == 1, f"code 1 selects {sorted(cells)}"
        return (cells.pop() - 1) % 8

    async def register(self):
        await Timer(1000, unit="ps")
        await ReadOnly()
        return int(self.dut.p.value)


@cocotb.test()
async def test_paper_sequence(dut):
    bench = Bench(dut)
    await bench.reset()

    for code, cells, position in zip(PAPER_CODES, PAPER_CELLS, PAPER_POSITIONS):
        assert selected(await bench.take(code)) == cells, f"code {code}"
        if hierarchical():
            assert await bench.register() == position, f"P after code {code}"

    for length, position in enumerate(PAPER_POSITIONS, start=1):
        assert await bench.position(PAPER_CODES[:length]) == position, f"P after {PAPER_CODES[:length]}"


@cocotb.test()
async def test_random_codes(dut):
    bench = Bench(dut)
    await bench.reset()
    model = Pointer()
    generator = random.Random(2024)

    for edge in range(2000):
        code = generator.randint(0, 8)
        start = model.position
        expected = model.step(code)
        assert await bench.take(code) == expected, f"edge {edge}, code {code}, P {start}"
        if hierarchical():
            assert await bench.register() == model.position, f"edge {edge}"


@cocotb.test()
async def test_first_edge(dut):
    bench = Bench(dut)
    await bench.reset()
    model = Pointer()

    for _ in range(3):
        assert not any(await bench.take(0))

    # the edge that first sees a code switches its cells, with no period of delay
    for code in [5, 0, 8, 1, 3, 3, 0, 6, 2, 7]:
        latched = await bench.take(code)
        assert sum(latched) == code, f"code {code} latched {sorted(selected(latched))}"
        assert latched == model.step(code)


@cocotb.test()
async def test_reset(dut):
    bench = Bench(dut)
    await bench.reset()
    model = Pointer()

    for code in [4, 3, 2, 6]:
        assert await bench.take(code) == model.step(code)
    assert model.position != 7

    # assert in mid-period: P goes back to 7 at once, and the enables show the selection of
    # the present code from P = 7, which the cells, held in reset by RST_N themselves, ignore
    await FallingEdge(dut.clk)
    dut.c.value = 3
    await Timer(1500, unit="ps")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    await ReadOnly()
    assert selected(enables(dut)) == {0, 1, 2}, f"cells {sorted(selected(enables(dut)))} in reset"
    if hierarchical():
        assert int(dut.p.value) == 7

    # held in reset, no code moves the pointer
    for code in [8, 3, 5]:
        assert await bench.take(code) == Pointer().enables(code)
    if hierarchical():
        assert await bench.register() == 7

    # release with code 4 for the next edge
    await FallingEdge(dut.clk)
    await Timer(2000, unit="ps")
    dut.rst_n.value = 1
    dut.c.value = 4
    assert selected(await bench.latch()) == {0, 1, 2, 3}

    assert await bench.position([]) == 7

    # a pulse between two edges must be enough to bring P back to 7
    await bench.reset()
    model.reset()
    for code in [4, 3, 2, 6]:
        assert await bench.take(code) == model.step(code)
    await FallingEdge(dut.clk)
    dut.c.value = 8
    await Timer(1000, unit="ps")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    await ReadOnly()
    assert all(enables(dut))
    await Timer(900, unit="ps")
    dut.rst_n.value = 1
    dut.c.value = 4
    assert selected(await bench.latch()) == {0, 1, 2, 3}


@cocotb.test()
async def test_codes_above_eight(dut):
    bench = Bench(dut)
    await bench.reset()
    model = Pointer()
    saturated = Pointer()

    for code in [3, 9, 2, 15, 10, 5, 11, 12, 1, 13, 14, 6]:
        expected = model.step(code)
        assert expected == saturated.step(min(code, 8))
        latched = await bench.take(code)
        assert latched == expected, f"code {code}"
        if code > 8:
            assert all(latched)

    generator = random.Random(15)
    for edge in range(200):
        code = generator.randint(0, 15)
        expected = model.step(code)
        assert expected == saturated.step(min(code, 8))
        assert await bench.take(code) == expected, f"edge {edge}, code {code}"

    # a code above 8 leaves P where it was, as 8 does
    for code in range(9, 16):
        assert await bench.position([5, code]) == 4, f"code {code}"
    assert await bench.position([5, 8]) == 4
