"""Self-checking cases of pll_ctrl with the loop model closing the loop (bench logic)."""

import json
import os
from pathlib import Path

import cocotb

from maklink.cosim import (BAND, BUSY, CAL_DONE, CAL_FAIL, CAL_START, CTRL, DCC_EN, DIV, GAIN_HIGH, GAIN_LOW, ICP,
                           LOCK, LOL, OVERRIDE, RELOCK_EN, RETRY, STATUS, power_up, summary, wait_lock)
from maklink.model import DIVIDE, CornerModel, Plant

LOCK_LIMIT_S = 3e-6
PHASE_WINDOW_S = 20e-12

# Ends of the VCO spread about tt, as factors for CornerModel.moved, from the model bench's
# corner models (signoff sim signoff/maklink.toml model --corner X, schematic). The slow end is
# ss_hot: every band at 0.73 to 0.76 of its tt frequency at mid vctrl, and 0.86 to 0.93 of its
# tt count difference between the taps relative to its frequency. The fast end is ff_cold: 1.24
# to 1.28 of the tt frequency and 1.00 to 1.07 of the relative gain. We take the outer value of
# each. ff_hot has the lowest relative gain (0.81 to 0.82, at 1.04 of the tt frequency), and the
# model bench's own cold start covers that corner.
SPREAD = {"slow": {"gain": 0.86, "frequency": 0.73}, "fast": {"gain": 1.07, "frequency": 1.28}}


def corner():
    return CornerModel.from_json(os.environ["MAKLINK_PLANT"])


def record(name, values):
    """Figures of a case for the bench to print."""
    folder = Path(os.environ.get("MAKLINK_RECORDS", "."))
    (folder / f"{name}.json").write_text(json.dumps(values) + "\n")


def trim_a():
    return int(os.environ.get("MAKLINK_TRIM_A", "285"))


def mid_count(model, band, divide, window=16):
    """cnt_clk count of BAND at the mid tap over WINDOW reference cycles, and the target."""
    count = model.vco_hz(band, model.taps[2]) / 2 * window / model.fref
    return count, window * divide / 2


def gain_count(model, band):
    fast = model.vco_hz(band, model.taps[1])
    slow = model.vco_hz(band, model.taps[3])
    return (fast - slow) / 2 * 128 / model.fref


def check_band(model, band, divide):
    """The chosen band must be the nearest at mid vctrl to within the count's quantisation."""
    distance = {b: abs(mid_count(model, b, divide)[0] - mid_count(model, b, divide)[1]) for b in range(16)}
    best = min(distance.values())
    assert distance[band] <= best + 2, f"band {band} is {distance[band]:.1f} counts off, band " \
        f"{min(distance, key=distance.get)} is {best:.1f}"


async def check_cold_start(dut, model, div_sel, name):
    divide = DIVIDE[div_sel]
    loop, release = await power_up(dut, Plant(model), div_sel)
    await wait_lock(loop)
    result = await summary(loop, release)
    record(name, result)
    dut._log.info(f"{name}: {result}")

    assert not result["cal_fail"], "cal_fail set"
    assert result["locked"], "no lock"
    assert result["lock_time_s"] <= LOCK_LIMIT_S, f"lock time {result['lock_time_s'] * 1e6:.3f} us"
    assert abs(result["phase_error_s"]) <= PHASE_WINDOW_S
    check_band(model, result["band"], divide)
    expected = gain_count(model, result["band"])
    assert abs(result["dcount"] - expected) <= 2.5, f"|dcount| {result['dcount']} against {expected:.1f}"
    # rounded half up, as the divider does
    assert result["icp"] == (2 * trim_a() * divide + result["dcount"]) // (2 * result["dcount"]), "trim code"
    return loop, release


async def locked_loop(dut, model=None, div_sel=1):
    model = model or corner()
    loop, release = await power_up(dut, Plant(model), div_sel)
    assert await wait_lock(loop, hold=20), "no lock before the case starts"
    return loop


def history_since(loop, start):
    return loop.history[start:]


# cold start over N and the VCO spread


def cold_start_case(div_sel, spread):
    name = f"cold_start_n{DIVIDE[div_sel]}" + (f"_{spread}" if spread else "")

    async def case(dut):
        model = corner()
        if spread:
            model = model.moved(**SPREAD[spread])
        await check_cold_start(dut, model, div_sel, name)

    case.__name__ = case.__qualname__ = name
    case.__doc__ = f"Cold start at N = {DIVIDE[div_sel]} on the tt corner" + (f", moved to the {spread} end" if spread else "")
    return cocotb.test()(case)


cold_start_n14 = cold_start_case(0, None)
cold_start_n16 = cold_start_case(1, None)
cold_start_n18 = cold_start_case(2, None)
cold_start_n14_slow = cold_start_case(0, "slow")
cold_start_n16_slow = cold_start_case(1, "slow")
cold_start_n18_slow = cold_start_case(2, "slow")
cold_start_n14_fast = cold_start_case(0, "fast")
cold_start_n16_fast = cold_start_case(1, "fast")
cold_start_n18_fast = cold_start_case(2, "fast")


def scaled_for(model, band, vctrl, target_hz):
    """Bank factor that puts BAND at TARGET_HZ at VCTRL."""
    return target_hz / model.vco_hz(band, vctrl)


@cocotb.test()
async def edge_band_15_kept(dut):
    """Band 15 still fast at mid vctrl for N = 14, but the target lies between its tap counts."""
    model = corner()
    target = 14 * model.fref
    mid = model.vco_hz(15, model.taps[2])
    high = model.vco_hz(15, model.taps[3])
    model = model.moved(frequency=target / (mid - 0.4 * (mid - high)))
    assert mid_count(model, 15, 14)[0] > mid_count(model, 15, 14)[1] + 1
    loop, _ = await check_cold_start(dut, model, 0, "edge_band_15_kept")
    assert loop.history[-1]["band"] == 15


@cocotb.test()
async def edge_band_0_kept(dut):
    """Band 0 still slow at mid vctrl for N = 18, but the target lies between its tap counts."""
    model = corner()
    target = 18 * model.fref
    mid = model.vco_hz(0, model.taps[2])
    low = model.vco_hz(0, model.taps[1])
    model = model.moved(frequency=target / (mid + 0.4 * (low - mid)))
    assert mid_count(model, 0, 18)[0] < mid_count(model, 0, 18)[1] - 1
    loop, _ = await check_cold_start(dut, model, 2, "edge_band_0_kept")
    assert loop.history[-1]["band"] == 0


# calibration that cannot succeed


async def expect_cal_fail(dut, model, div_sel, name):
    loop, release = await power_up(dut, Plant(model), div_sel)
    locked = await wait_lock(loop, limit=1500)
    result = await summary(loop, release)
    record(name, result)
    dut._log.info(f"{name}: {result}")
    assert not locked and not result["locked"], "locked"
    assert result["cal_fail"], "cal_fail not set"
    status = await loop.read(STATUS)
    assert status & CAL_DONE and not status & BUSY, f"status {status:#04x}"
    assert not any(entry["lock"] for entry in loop.history), "lock flag seen"
    return result


@cocotb.test()
async def target_beyond_band_0(dut):
    """N = 18 with the bank so slow that band 0 at 0.25 V is 10 % short of 4.5 GHz."""
    model = corner()
    model = model.moved(frequency=scaled_for(model, 0, model.taps[1], 0.9 * 18 * model.fref))
    result = await expect_cal_fail(dut, model, 2, "target_beyond_band_0")
    assert result["band"] == 0


@cocotb.test()
async def target_beyond_band_15(dut):
    """N = 14 with the bank so fast that band 15 at 0.45 V is 10 % above 3.5 GHz."""
    model = corner()
    model = model.moved(frequency=scaled_for(model, 15, model.taps[3], 1.1 * 14 * model.fref))
    result = await expect_cal_fail(dut, model, 0, "target_beyond_band_15")
    assert result["band"] == 15


@cocotb.test()
async def gain_too_small(dut):
    """A VCO that hardly tunes: |dcount| under 8."""
    model = corner().moved(gain=0.03)
    result = await expect_cal_fail(dut, model, 1, "gain_too_small")
    assert 0 <= result["dcount"] < 8, f"|dcount| {result['dcount']}"


@cocotb.test()
async def trim_past_63(dut):
    """N = 18 with the gain cut so that A*N/|dcount| comes to about 80."""
    model = corner()
    divide = 18
    band = min(range(16), key=lambda b: abs(mid_count(model, b, divide)[0] - mid_count(model, b, divide)[1]))
    nominal = gain_count(model, band)
    model = model.moved(gain=trim_a() * divide / 80 / nominal)
    result = await expect_cal_fail(dut, model, 2, "trim_past_63")
    assert result["dcount"] >= 8
    assert trim_a() * divide / result["dcount"] > 63.5, f"|dcount| {result['dcount']} gives a legal code"


# loss of lock


async def reference_step(dut, relock):
    loop = await locked_loop(dut)
    if not relock:
        await loop.write(CTRL, DCC_EN)
    band_before = loop.history[-1]["band"]
    start = len(loop.history)

    # The new reference is 5 % beyond what the locked band gives even at vctrl = 0, so the loop
    # must slip cycles whatever the phase of the lock windows. A faster band still reaches it.
    model = loop.plant.corner
    target = 1.05 * model.vco_hz(band_before, 0.0)
    assert model.vco_hz(0, model.taps[2]) > 1.05 * target, "no band reaches the stepped reference"
    loop.plant.reference_period = DIVIDE[1] / target

    lost = await loop.until(lambda l: not l.history[-1]["lock"], 100)
    assert lost is not None, f"lock held through a reference step to {target / 16e6:.1f} MHz"
    status = await loop.read(STATUS)
    assert status & LOL, f"lol not set, status {status:#04x}"
    return loop, start + lost, band_before


@cocotb.test()
async def reference_step_relock(dut):
    """A reference frequency step in lock with relock_en set: recalibrate and relock."""
    loop, start, band_before = await reference_step(dut, relock=True)
    assert await wait_lock(loop, hold=50, limit=1500), "no relock"
    status = await loop.read(STATUS)
    assert status & LOCK and status & LOL and not status & CAL_FAIL, f"status {status:#04x}"
    assert any(entry["vforce"] == 1 for entry in history_since(loop, start)), "no gain measurement"
    await loop.write(STATUS, LOL)
    status = await loop.read(STATUS)
    assert not status & LOL, f"lol not cleared by writing 1, status {status:#04x}"
    record("reference_step_relock", {"band_before": band_before, "band_after": await loop.read(BAND)})


@cocotb.test()
async def reference_step_no_relock(dut):
    """The same step with relock_en clear: lock stays low and lol stays set."""
    loop, start, _ = await reference_step(dut, relock=False)
    await loop.run(600)
    after = history_since(loop, start)
    assert not any(entry["lock"] for entry in after), "lock came back"
    assert all(entry["vforce"] == 0 and entry["cp_en"] == 1 for entry in after), "a calibration ran"
    status = await loop.read(STATUS)
    assert status & LOL and not status & LOCK and not status & BUSY, f"status {status:#04x}"
    await loop.write(STATUS, 0)
    assert await loop.read(STATUS) & LOL, "lol cleared by writing 0"


# cnt_clk stopping (R3)


@cocotb.test()
async def cnt_clk_stops_in_calibration(dut):
    """cnt_clk stops during the band search: the done flag times out, the search goes back through
    BIAS once, and the second time-out sets cal_fail."""
    loop, release = await power_up(dut, Plant(corner()))
    await loop.run(60)
    loop.cnt_clk_running = False
    failed = await loop.until(lambda l: (l.status() or 0) & CAL_FAIL, 140)
    assert failed is not None, "cal_fail not set within 140 periods"
    await loop.run(100)
    status = await loop.read(STATUS)
    assert status & CAL_FAIL and status & CAL_DONE and not status & LOCK, f"status {status:#04x}"
    assert status & RETRY and loop.start_releases == 2, f"status {status:#04x}, {loop.start_releases} releases"


@cocotb.test()
async def cnt_clk_stops_in_lock(dut):
    """cnt_clk stops in lock: the lock window times out, lock clears and lol is set."""
    loop = await locked_loop(dut)
    await loop.write(CTRL, DCC_EN)
    loop.cnt_clk_running = False
    lost = await loop.until(lambda l: not l.history[-1]["lock"], 60)
    assert lost is not None, "lock held with cnt_clk stopped"
    await loop.run(20)
    status = await loop.read(STATUS)
    assert status & LOL and not status & LOCK and not status & CAL_FAIL, f"status {status:#04x}"


# ring latched in phase at power-up (R12)


def start_pulses(history):
    """Spans of the start output high after reset release, as (first, last) period indices."""
    spans = []
    for index, entry in enumerate(history):
        if entry["start"] and (index == 0 or not history[index - 1]["start"]):
            spans.append([index, index])
        elif entry["start"]:
            spans[-1][1] = index
    return [tuple(span) for span in spans]


@cocotb.test()
async def ring_freed_by_retry(dut):
    """The ring stays latched through the start pulse of the first BIAS: the search times out, the
    controller goes back through BIAS with start high, and the second release frees the ring."""
    loop, release = await power_up(dut, Plant(corner()))
    loop.ring_frees_after = 2
    assert await wait_lock(loop), "no lock after the retry"
    result = await summary(loop, release)
    record("ring_freed_by_retry", result)
    status = await loop.read(STATUS)
    assert result["locked"] and not result["cal_fail"], f"status {status:#04x}"
    assert status & RETRY, f"retry not shown, status {status:#04x}"
    assert loop.start_releases == 2, f"start released {loop.start_releases} times"
    spans = start_pulses(loop.history)
    assert len(spans) == 2, f"start pulses {spans}"
    # start is high through reset and the bias wait, and low from the search onwards
    assert loop.history[0]["start"], "start low in reset"
    for first, last in spans:
        assert last - first + 1 >= 16, f"start pulse {first} to {last} shorter than the bias wait"
        assert all(entry["vforce"] == 2 and not entry["cp_en"] for entry in loop.history[first:last + 1])
    check_band(corner(), result["band"], DIVIDE[1])


@cocotb.test()
async def ring_never_starts(dut):
    """A ring that stays latched: cal_fail is set after exactly one retry through BIAS."""
    loop, release = await power_up(dut, Plant(corner()))
    loop.ring_frees_after = 1000
    failed = await loop.until(lambda l: (l.status() or 0) & CAL_FAIL, 200)
    assert failed is not None, "cal_fail not set within 200 periods"
    await loop.run(100)
    status = await loop.read(STATUS)
    assert status & CAL_FAIL and status & CAL_DONE and status & RETRY, f"status {status:#04x}"
    assert not status & (BUSY | LOCK), f"status {status:#04x}"
    assert loop.start_releases == 2, f"start released {loop.start_releases} times"
    assert len(start_pulses(loop.history)) == 2
    assert not loop.history[-1]["start"], "start high after the failure"
    record("ring_never_starts", {"periods_to_cal_fail": failed, "start_releases": loop.start_releases})


# div_sel writes (R4)


@cocotb.test()
async def div_write_in_calibration(dut):
    """div_sel 1 to 2 during the band search: the search restarts and the loop locks at N = 18."""
    model = corner()
    loop, release = await power_up(dut, Plant(model))
    await loop.run(60)
    assert loop.history[-1]["band"] != 8, "the search is not past its first trial"
    start = len(loop.history)
    await loop.write(DIV, 2)
    await loop.run(24)
    assert any(entry["band"] == 8 for entry in history_since(loop, start)), "the search did not start again"
    assert await wait_lock(loop), "no lock at N = 18"
    result = await summary(loop, release)
    check_band(model, result["band"], 18)
    assert loop.history[-1]["div_sel"] == 2
    assert not result["cal_fail"]
    assert all(entry["cp_en"] == 0 for entry in history_since(loop, start)[:50])


@cocotb.test()
async def div_write_in_lock(dut):
    """div_sel 1 to 0 in lock: lock clears at once and the loop recalibrates to N = 14."""
    model = corner()
    loop = await locked_loop(dut, model)
    await loop.write(DIV, 0)
    assert not loop.history[-1]["lock"], "lock still high after the write"
    await loop.run(2)
    assert loop.history[-1]["vforce"] == 2 and loop.history[-1]["cp_en"] == 0, "no calibration"
    assert await wait_lock(loop), "no lock at N = 14"
    check_band(model, await loop.read(BAND), 14)
    status = await loop.read(STATUS)
    assert not status & LOL, f"a requested change set lol, status {status:#04x}"


@cocotb.test()
async def div_write_with_override(dut):
    """With override set a div_sel write changes N and starts no calibration."""
    loop = await locked_loop(dut)
    band = await loop.read(BAND)
    icp = await loop.read(ICP)
    await loop.write(CTRL, OVERRIDE | DCC_EN)
    start = len(loop.history)
    await loop.write(DIV, 2)
    await loop.run(150)
    after = history_since(loop, start + 2)
    assert all(entry["div_sel"] == 2 for entry in after)
    assert all(entry["vforce"] == 0 and entry["cp_en"] == 1 for entry in after), "a calibration ran"
    assert all(entry["band"] == band and entry["icp"] == icp for entry in after), "band or icp moved"
    status = await loop.read(STATUS)
    assert not status & BUSY, f"status {status:#04x}"


# stopped reference (watchdog)


@cocotb.test()
async def reference_stops_in_lock(dut):
    """The reference stops in lock: the watchdog drops lock without clk_ref, and lol is read after."""
    loop = await locked_loop(dut)
    await loop.write(CTRL, DCC_EN)
    start = len(loop.history)
    loop.reference = False
    await loop.run(30)
    stopped = history_since(loop, start)
    first_low = next((i for i, entry in enumerate(stopped) if not entry["lock"]), None)
    assert first_low is not None and first_low <= 6, f"lock low only after {first_low} periods"
    assert not any(entry["lock"] for entry in stopped[first_low:]), "lock came back while stopped"
    loop.reference = True
    await loop.run(10)
    status = await loop.read(STATUS)
    assert status & LOL and not status & LOCK, f"status {status:#04x}"


# registers


RESET_VALUES = {CTRL: RELOCK_EN | DCC_EN, DIV: 1, BAND: 8, ICP: 36, STATUS: BUSY, GAIN_LOW: 0, GAIN_HIGH: 0}


@cocotb.test()
async def registers(dut):
    """Reset values, write and read-back of every register, and the refused div value 3."""
    loop, release = await power_up(dut, Plant(corner()))
    await loop.run(2)

    # read within the bias wait and the first trial of band 8
    for address, value in RESET_VALUES.items():
        got = await loop.read(address)
        assert got == value, f"register {address} reads {got:#04x} after reset, not {value:#04x}"
    assert loop.history[-1]["dcc_en"] == 1

    # a calibration under override skips the search, so band and icp stay with the bus
    await loop.write(CTRL, CAL_START | OVERRIDE | DCC_EN | RELOCK_EN)
    assert await loop.read(CTRL) == OVERRIDE | DCC_EN | RELOCK_EN, "cal_start did not clear itself"
    await loop.run(20)
    for address, value in ((BAND, 11), (BAND, 4), (ICP, 45), (ICP, 18)):
        await loop.write(address, value | (0xC0 if address == ICP else 0xF0))
        got = await loop.read(address)
        assert got == value, f"register {address} reads {got:#04x} after writing {value:#04x}"
        assert loop.history[-1]["band" if address == BAND else "icp"] == value

    # without override the bus cannot move them
    await loop.write(CTRL, DCC_EN)
    assert await loop.read(CTRL) == DCC_EN
    await loop.write(BAND, 9)
    await loop.write(ICP, 60)
    assert await loop.read(BAND) == 4 and await loop.read(ICP) == 18, "written without override"
    await loop.write(CTRL, 0)
    assert await loop.read(CTRL) == 0
    assert loop.history[-1]["dcc_en"] == 0

    # div, with 3 refused
    for value, expected in ((2, 2), (0, 0), (3, 1), (2, 2), (3, 1)):
        await loop.write(DIV, value)
        got = await loop.read(DIV)
        assert got == expected, f"div reads {got} after writing {value}"
        assert loop.history[-1]["div_sel"] == expected

    # gain is read-only, status takes only the lol clear
    await loop.write(GAIN_LOW, 0x55)
    await loop.write(GAIN_HIGH, 0x0A)
    assert await loop.read(GAIN_LOW) == 0 and await loop.read(GAIN_HIGH) == 0, "gain written"
    before = await loop.read(STATUS)
    await loop.write(STATUS, 0xFD)
    assert await loop.read(STATUS) == before, "status bits other than lol written"
    assert await loop.read(7) == 0


# harness


@cocotb.test()
async def harness_edges(dut):
    """The controller sees exactly the cnt_clk rising edges that the plant returned, with none merged."""
    from cocotb.triggers import RisingEdge

    seen = []

    async def count():
        while True:
            await RisingEdge(dut.cnt_clk)
            seen.append(1)

    loop, _ = await power_up(dut, Plant(corner()))
    await loop.run(5)
    start = len(loop.history)
    seen.clear()
    counter = cocotb.start_soon(count())
    await loop.run(600)
    counter.cancel()
    returned = sum(entry["edges"] for entry in history_since(loop, start))
    assert len(seen) == returned, f"{len(seen)} edges seen, {returned} returned by the plant"
