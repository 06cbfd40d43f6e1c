# ----------------------------------------------------------------------------
# lahqo_ctrl_cocotb.py  cocotb bench of the control logic around the model
# ----------------------------------------------------------------------------

import functools
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

import fcode

# ---- Bench settings ----------------------------------------------------------
CLOCK_NS      = 25
SEED          = 5
RISE_DELAY_PS = 20000            # comparator delay at the zcd_delay row's limit
FALL_DELAY_PS = 12000
JITTER_PS     = 500              # rms, each edge
START_NS      = 9000             # en to the first edge, later than every start_time of run C9
CHATTER_PS    = (26000, 32000)   # toggle interval of a chattering comparator, about 17 MHz

FREQUENCIES = fcode.read(os.environ["LAHQO_FCODE"])

misses = []


def check(condition, text):
    if not condition:
        misses.append(text)
        print(f"MISS {text}", flush=True)
    return condition


def report(text):
    print(text, flush=True)


# A test that ends on an exception (a time-out, a missing handle) counts as one missed check, so
# the summary line still accounts for it.
def bench_test(function):
    @functools.wraps(function)
    async def wrapper(dut):
        before = len(misses)
        try:
            await function(dut)
        except Exception as error:
            check(False, f"{function.__name__} ended early: {error!r}")
        assert len(misses) == before, f"{len(misses) - before} missed checks"
    return cocotb.test()(wrapper)


# ---- Oscillator --------------------------------------------------------------

class Oscillator:
    """The IP's comparator output: the model's f(code) while en is high, after a start delay,
    and held low while osc_en is low (the comparator is off)."""

    def __init__(self, dut, name):
        self.dut = dut
        self.random = random.Random(f"{SEED}:{name}")
        self.law = None          # MHz over the codes; None is a dead oscillator
        self.chatter = False

    def half_period_ps(self):
        if self.chatter:
            return self.random.uniform(*CHATTER_PS)
        if self.law is None:
            return None
        return 0.5e6 / self.law[int(self.dut.code.value)]

    async def run(self):
        dut = self.dut
        while True:
            dut.osc.value = 0
            if dut.en.value != 1:
                await RisingEdge(dut.en)
            falling = FallingEdge(dut.en)
            if await First(Timer(START_NS, unit="ns"), falling) is falling:
                continue

            level = 0
            crossing = get_sim_time("ps")
            while dut.en.value == 1:
                half = self.half_period_ps()
                if half is None:
                    await Timer(100, unit="ns")
                    crossing = get_sim_time("ps")
                    continue
                crossing += half
                level ^= 1
                delay = 0 if self.chatter else RISE_DELAY_PS if level else FALL_DELAY_PS
                edge = crossing + delay + self.random.gauss(0.0, JITTER_PS)
                await Timer(max(1, round(edge - get_sim_time("ps"))), unit="ps")
                if dut.en.value == 1:
                    dut.osc.value = level if dut.osc_en.value == 1 else 0


# ---- Sequences ---------------------------------------------------------------

def parameter(dut, name):
    return int(getattr(dut, name).value)


def trim_clocks(dut):
    """Clocks from enable to done: the wait, the start handshake and eight search steps."""
    step = parameter(dut, "SETTLE") + 1 + parameter(dut, "WINDOW")
    return parameter(dut, "WAIT") + 2 + 8 * step


async def start(dut, name):
    Clock(dut.clk, CLOCK_NS, unit="ns").start()
    oscillator = Oscillator(dut, name)
    cocotb.start_soon(oscillator.run())
    await reset(dut)
    return oscillator


async def trimmed_at_tt(dut, name):
    """Start, then one clean trim at tt; the oscillator, its law and the code."""
    oscillator = await start(dut, name)
    law = FREQUENCIES["tt"]
    oscillator.law = law
    return oscillator, law, await expect_trim(dut, law, f"tt before the {name}")


async def reset(dut):
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.override.value = 0
    dut.override_code.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await clocks(dut, 2)


async def clocks(dut, count):
    for _ in range(count):
        await FallingEdge(dut.clk)


async def set_enable(dut, level, hold_ns=0):
    await FallingEdge(dut.clk)
    dut.enable.value = level
    if hold_ns:
        await Timer(hold_ns, unit="ns")


async def trim(dut):
    """Raise enable and wait for done; the trim time in ns, or None when done never rises."""
    await set_enable(dut, 1)
    return await finish(dut, get_sim_time("ns"))


async def finish(dut, began):
    """Wait for done after enable rose at began; the trim time in ns, or None."""
    await clocks(dut, 2)
    check(dut.osc_en.value == 0, f"osc_en high while the wait runs ({status(dut)})")
    if dut.done.value == 1:
        return None
    limit = (trim_clocks(dut) + 100) * CLOCK_NS
    rising = RisingEdge(dut.done)
    if await First(rising, Timer(limit, unit="ns")) is not rising:
        return None
    took = get_sim_time("ns") - began
    await clocks(dut, 2)
    return took


def status(dut):
    return (f"busy={dut.busy.value} done={dut.done.value} fail={dut.fail.value} osc_en={dut.osc_en.value} "
            f"code={int(dut.code.value)}")


async def expect_trim(dut, law, name):
    """A clean trim within one code of the code nearest 5 MHz; the code, or None."""
    took = await trim(dut)
    if not check(took is not None, f"{name}: done did not rise ({status(dut)})"):
        return None
    code = int(dut.code.value)
    best = fcode.nearest(law)
    report(f"{name}: code {code}, nearest {best}, f {law[code]:.4f} MHz, trim time {took / 1000:.3f} us")
    check(dut.busy.value == 0 and dut.fail.value == 0 and dut.osc_en.value == 0 and dut.en.value == 1,
          f"{name}: {status(dut)} en={dut.en.value}")
    check(abs(code - best) <= 1, f"{name}: code {code} is not within one code of {best}")
    expected = trim_clocks(dut) * CLOCK_NS
    check(expected - CLOCK_NS <= took <= expected + 2 * CLOCK_NS,
          f"{name}: trim time {took} ns, {expected} ns expected from the wait and the search")
    return code


def expect_failed(dut, took, held, name):
    """A trim that ended with fail set, holding the last good code."""
    check(took is not None and dut.fail.value == 1 and dut.done.value == 1 and dut.busy.value == 0,
          f"{name}: {status(dut)}, fail, done and not busy expected")
    check(int(dut.code.value) == held, f"{name}: code {int(dut.code.value)}, the last good code {held} expected")


async def expect_abort(dut, held, name):
    """Status and code two clocks after a trim is cut short."""
    await clocks(dut, 2)
    check(dut.busy.value == 0 and dut.done.value == 0 and dut.fail.value == 0 and dut.osc_en.value == 0
          and int(dut.code.value) == held, f"{name}: {status(dut)}, idle with code {held} expected")


# ---- Tests -------------------------------------------------------------------

@bench_test
async def trim_at_each_corner(dut):
    oscillator = await start(dut, "corners")
    for corner, law in FREQUENCIES.items():
        await reset(dut)
        oscillator.law = law
        await expect_trim(dut, law, corner)

        # enable low drops en and keeps the code
        code = int(dut.code.value)
        await set_enable(dut, 0, 2000)
        check(dut.en.value == 0 and int(dut.code.value) == code and dut.done.value == 1,
              f"{corner}, enable low: en={dut.en.value} {status(dut)}")


@bench_test
async def dead_and_chattering(dut):
    oscillator, law, good = await trimmed_at_tt(dut, "failures")

    # Dead: the first window has no edge
    await set_enable(dut, 0, 2000)
    oscillator.law = None
    expect_failed(dut, await trim(dut), good, "dead oscillator")
    await Timer(20, unit="us")
    check(dut.fail.value == 1 and dut.done.value == 1, f"dead oscillator, 20 us later: {status(dut)}")
    await set_enable(dut, 0, 2000)
    check(dut.fail.value == 1 and dut.en.value == 0, f"dead oscillator, enable low: {status(dut)}")

    # Chattering: the count runs past MAXCOUNT; fail clears when the trim starts
    oscillator.law = law
    oscillator.chatter = True
    await set_enable(dut, 1)
    began = get_sim_time("ns")
    await clocks(dut, 2)
    check(dut.fail.value == 0 and dut.done.value == 0 and dut.busy.value == 1,
          f"chattering oscillator, trim started: {status(dut)}")
    expect_failed(dut, await finish(dut, began), good, "chattering oscillator")

    # A sound oscillator trims again
    oscillator.chatter = False
    await set_enable(dut, 0, 2000)
    await expect_trim(dut, law, "tt after the failures")


@bench_test
async def restart(dut):
    _, law, first = await trimmed_at_tt(dut, "restart")

    await set_enable(dut, 0, 3000)
    check(dut.en.value == 0 and dut.busy.value == 0 and dut.done.value == 1 and int(dut.code.value) == first,
          f"enable low after the first trim: en={dut.en.value} {status(dut)}")

    # A window count within one edge of TARGET can fall either way with the oscillator's phase
    # against the clock, so a second trim may end one code away.
    second = await expect_trim(dut, law, "second trim")
    if first is not None and second is not None:
        check(abs(second - first) <= 1, f"second trim: code {second} against {first}")
        report(f"restart: codes {first} and {second}")

    # Cut short in the search, then trimmed again
    held = int(dut.code.value)
    await set_enable(dut, 0, 2000)
    await set_enable(dut, 1, 40000)
    check(dut.busy.value == 1 and dut.osc_en.value == 1, f"restart: not searching 40 us after enable ({status(dut)})")
    await set_enable(dut, 0)
    await expect_abort(dut, held, "enable low mid-search")
    check(dut.en.value == 0, "enable low mid-search: en is still high")
    await Timer(2, unit="us")
    third = await expect_trim(dut, law, "trim after a cut-short one")
    if third is not None:
        check(abs(third - held) <= 1, f"trim after a cut-short one: code {third} against {held}")


@bench_test
async def override(dut):
    _, law, good = await trimmed_at_tt(dut, "override")

    # Code follows override_code, en follows enable, no search runs
    await FallingEdge(dut.clk)
    dut.override.value = 1
    dut.override_code.value = 0x5A
    await clocks(dut, 2)
    check(int(dut.code.value) == 0x5A and dut.en.value == 1, f"override: en={dut.en.value} {status(dut)}")
    await set_enable(dut, 0)
    await clocks(dut, 2)
    check(dut.en.value == 0 and int(dut.code.value) == 0x5A, f"override, enable low: en={dut.en.value} {status(dut)}")

    await set_enable(dut, 1)
    await clocks(dut, 2)
    check(dut.en.value == 1, "override, enable high: en is low")
    changes = 0
    for _ in range(trim_clocks(dut)):
        await FallingEdge(dut.clk)
        changes += dut.busy.value != 0 or dut.osc_en.value != 0 or int(dut.code.value) != 0x5A
    check(changes == 0, f"override, enable high: busy, osc_en or a code other than 90 seen in {changes} clocks")
    check(dut.done.value == 1 and dut.fail.value == 0, f"override: the last trim's status lost ({status(dut)})")

    dut.override_code.value = 0xA5
    await clocks(dut, 2)
    check(int(dut.code.value) == 0xA5, f"override_code changed: {status(dut)}")

    # Released, the held code returns and no trim starts
    dut.override.value = 0
    await clocks(dut, 2)
    check(int(dut.code.value) == good and dut.busy.value == 0, f"override released: {status(dut)}, code {good} expected")

    # Raised mid-search, it cuts the trim short
    await set_enable(dut, 0, 2000)
    await set_enable(dut, 1, 30000)
    check(dut.busy.value == 1, f"override mid-search: not busy 30 us after enable ({status(dut)})")
    dut.override.value = 1
    await clocks(dut, 2)
    check(dut.busy.value == 0 and int(dut.code.value) == 0xA5, f"override mid-search: {status(dut)}")
    dut.override.value = 0
    await expect_abort(dut, good, "override released after cutting a trim short")


@cocotb.test()
async def summary(dut):
    print(f"failures = {len(misses)}", flush=True)
