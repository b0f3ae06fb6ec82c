"""Trim logic cases on the model"""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from lasrc import TARGET_HZ
from lasrc.count import expected_count

# the build's parameters, set by benches/logic.py
WINDOW = int(os.environ["LOGIC_WINDOW"])
TCLK_HZ = int(os.environ["LOGIC_TCLK_HZ"])
SETTLE = int(os.environ["LOGIC_SETTLE"])
TCLK_FS = 10**15 // TCLK_HZ

# the watchdog as specified: WINDOW + 16 + ceil(0.5 us x f_tclk) clocks from the window's opening
WATCHDOG = WINDOW + 16 + -(-TCLK_HZ // 2_000_000)

# a search measures nine codes: seven bits, then the found code and the next
SEARCH_CLOCKS = 9 * (1 + SETTLE + WATCHDOG + 2) + 4

# tester clocks to wait for an oscillator edge: 2 us, against 220 ns at the slowest die's code 0
EDGE_CLOCKS = 2 * TCLK_HZ // 1_000_000 + 4

ACCURACY = 0.004
SATURATED = 0xFFFF
TOP = 127


def value(signal):
    """A signal's value as an integer; an unknown bit fails the test."""
    found = signal.value
    assert found.is_resolvable, f"{signal._name} is {found}"
    return int(found)


def outputs(dut):
    return {name: value(getattr(dut, name)) for name in ("trim", "done", "error", "count")}


async def begin(dut, running):
    """Start the tester clock, drive every input and reset the logic."""
    Clock(dut.tclk, TCLK_FS, unit="fs", impl="gpi").start(start_high=False)
    dut.rst_n.value = 1
    dut.start.value = 0
    dut.en.value = 1 if running else 0
    dut.target.value = 0
    dut.probe_en.value = 0
    dut.probe_trim.value = 0
    await FallingEdge(dut.tclk)
    dut.rst_n.value = 0
    for _ in range(4):
        await FallingEdge(dut.tclk)
    dut.rst_n.value = 1
    for _ in range(2):
        await FallingEdge(dut.tclk)


async def search(dut, target):
    """Raise start at a falling edge and wait for done, at most SEARCH_CLOCKS; returns the tester
    clocks from start to done, taken at the falling edges."""
    await FallingEdge(dut.tclk)
    dut.target.value = target
    dut.start.value = 1
    for clocks in range(1, SEARCH_CLOCKS + 1):
        await FallingEdge(dut.tclk)
        if clocks == 2:
            dut.start.value = 0
        if value(dut.done) == 1:
            return clocks
    raise AssertionError(f"no done within {SEARCH_CLOCKS} tester clocks")


async def edge(dut, clock):
    rise = RisingEdge(clock)
    fired = await First(rise, ClockCycles(dut.tclk, EDGE_CLOCKS))
    assert fired is rise, f"{clock._name} made no rising edge within {EDGE_CLOCKS} tester clocks"


async def period(dut, clock, cycles=16):
    """Mean period of clock in seconds over cycles, after three to let a new code settle."""
    for _ in range(3):
        await edge(dut, clock)
    began = get_sim_time("fs")
    for _ in range(cycles):
        await edge(dut, clock)
    return (get_sim_time("fs") - began) * 1e-15 / cycles


async def probe_period(dut, code):
    """Period of the die at code, on the bench's own oscillator."""
    dut.probe_trim.value = code
    dut.probe_en.value = 1
    found = await period(dut, dut.probe_clk)
    dut.probe_en.value = 0
    return found


async def probe_count(dut, code):
    """Oscillator cycles that a window holds at code, unrounded."""
    return WINDOW / TCLK_HZ / await probe_period(dut, code)


async def check_converged(dut, target):
    """Done without error, 16 MHz within 0.4% at the returned code, the returned count that code's,
    and no code beside it nearer the target."""
    found = outputs(dut)
    assert found["done"] == 1 and found["error"] == 0, f"search ended with {found}"
    code, count = found["trim"], found["count"]

    # the oscillator the logic trimmed, after done
    frequency = 1 / await period(dut, dut.osc_clk)
    dut._log.info(f"code {code}, count {count} against {target}, {frequency / 1e6:.4f} MHz")
    assert abs(frequency / TARGET_HZ - 1) <= ACCURACY, \
        f"code {code} runs at {frequency / 1e6:.4f} MHz, more than {100 * ACCURACY}% from 16 MHz"

    # a count is off by less than one cycle, so two counts' distances may differ by up to two
    counts = {near: await probe_count(dut, near) for near in (code - 1, code, code + 1) if 0 <= near <= TOP}
    assert abs(count - counts[code]) <= 1, f"count {count} at code {code}, whose window holds {counts[code]:.2f}"
    for near, cycles in counts.items():
        assert abs(counts[code] - target) <= abs(cycles - target) + 2, \
            f"code {near} ({cycles:.2f} cycles) lies nearer the target {target} than code {code} ({counts[code]:.2f})"


@cocotb.test()
async def converges(dut):
    """A search at this die's model parameters trims it to 16 MHz."""
    await begin(dut, running=True)
    await search(dut, expected_count(WINDOW, TCLK_HZ))
    await check_converged(dut, expected_count(WINDOW, TCLK_HZ))


@cocotb.test()
async def dead_oscillator(dut):
    """With the oscillator stopped the watchdog ends the search: done, error and count 0, after
    exactly the watchdog's wait from the window's opening."""
    await begin(dut, running=False)
    clocks = await search(dut, expected_count(WINDOW, TCLK_HZ))
    found = outputs(dut)
    dut._log.info(f"done {clocks} clocks after start with {found}")
    assert found["done"] == 1 and found["error"] == 1 and found["count"] == 0, f"search ended with {found}"

    # one clock takes in start, SETTLE pass before the window opens, the watchdog's wait follows
    assert clocks == 1 + SETTLE + WATCHDOG, \
        f"done {clocks} clocks after start, not 1 + {SETTLE} + {WATCHDOG} (start, settling, watchdog)"


@cocotb.test()
async def saturating_die(dut):
    """A die whose window holds more than 65,535 cycles even at code 0 returns code 0 with the
    saturated count."""
    await begin(dut, running=True)
    lowest = await probe_count(dut, 0)
    assert lowest > SATURATED, f"the die's window holds {lowest:.0f} cycles at code 0: no saturation to test"
    await search(dut, expected_count(WINDOW, TCLK_HZ))
    found = outputs(dut)
    dut._log.info(f"{lowest:.0f} cycles a window at code 0; search ended with {found}")
    assert found == {"trim": 0, "done": 1, "error": 0, "count": SATURATED}, f"search ended with {found}"


@cocotb.test()
async def slow_die(dut):
    """A die too slow to reach the target, whose three periods exceed 16 tester clocks but stay
    inside 0.5 us, ends at code 127 without error."""
    await begin(dut, running=True)
    slowest, fastest = await probe_period(dut, 64), await probe_period(dut, TOP)
    assert 3 * fastest > 16 / TCLK_HZ, f"three periods at code 127 ({3e9 * fastest:.1f} ns) fit 16 tester clocks"
    assert 3 * slowest < 0.5e-6, f"three periods at code 64 ({3e9 * slowest:.1f} ns) exceed 0.5 us"
    await search(dut, expected_count(WINDOW, TCLK_HZ))
    found = outputs(dut)
    dut._log.info(f"{1e-6 / slowest:.3f} to {1e-6 / fastest:.3f} MHz at codes 64 to 127; search ended with {found}")
    assert found["done"] == 1 and found["error"] == 0 and found["trim"] == TOP, f"search ended with {found}"
    cycles = WINDOW / TCLK_HZ / fastest
    assert abs(found["count"] - cycles) <= 1, f"count {found['count']} at code 127, whose window holds {cycles:.2f}"


@cocotb.test()
async def reset_mid_search(dut):
    """Reset in the middle of a search clears trim, done, error and count, stops the search, and
    a new start then trims the die."""
    target = expected_count(WINDOW, TCLK_HZ)
    await begin(dut, running=True)

    # two windows into a search
    dut.target.value = target
    dut.start.value = 1
    for _ in range(2 * (SETTLE + WINDOW + 4)):
        await FallingEdge(dut.tclk)
    dut.start.value = 0
    found = outputs(dut)
    assert found["done"] == 0 and found["trim"] != 0, f"not in a search: {found}"

    # reset between clock edges, for three clocks
    await Timer(TCLK_FS // 4, unit="fs")
    dut.rst_n.value = 0
    await Timer(TCLK_FS // 8, unit="fs")
    cleared = {"trim": 0, "done": 0, "error": 0, "count": 0}
    assert outputs(dut) == cleared, f"right after reset: {outputs(dut)}"
    for _ in range(3):
        await FallingEdge(dut.tclk)
    assert outputs(dut) == cleared, f"three clocks into reset: {outputs(dut)}"
    dut.rst_n.value = 1

    # no search goes on without a new start
    for _ in range(SETTLE + WATCHDOG + 4):
        await FallingEdge(dut.tclk)
    assert outputs(dut) == cleared, f"after reset, with no start: {outputs(dut)}"

    await search(dut, target)
    await check_converged(dut, target)
