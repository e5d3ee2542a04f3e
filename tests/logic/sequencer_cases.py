import copy
import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

import harness
from harness import (BAND, BIAS, CODES0, CODES1, COUNT, CTRL, DETECT, FAILED, IDLE, LOCK_WAIT, LOCKED, PUMP, RATE,
                     SEARCH, STATUS, TRIM, TRIM_I, TRIM_Q, Harness, codes_word, now_s)
from sorqclk import model

LOCK_LIMIT_CYCLES = 3000      # 25 us, far past the 8 us cold-start limit
COLD_START_LIMIT_US = 8.0     # the specification's cold-start row
RELOCK_LIMIT_US = 2.0         # the project's relock row
REFERENCE_SWITCH_CYCLES = 12  # the chip's reference switch between the two RATE writes
FB_DEAD_LIMIT_CYCLES = 40     # 16 cycles without a flip, synchronisers and the toggle period
BIAS_MARGIN = 1.2             # bias wait against the slowest enable-to-valid time
CLAMP_COUNT_ERROR = 0.25      # counts, against a quantisation of one count
MEAN_TRIM_ERROR_PCT = 0.5
SWEPT_CORNERS = ("tt", "slow", "fast")
CLK_S = harness.CLK_PERIOD_FS * 1e-15


class Case:
    def __init__(self, name):
        self.name = name
        self.passed = True
        self.notes = []
        self.figures = {}

    def check(self, condition, note):
        if not condition:
            self.passed = False
            self.notes.append(note)
        return condition


# COMMON SEQUENCES

async def cold_start(bench, case, limit=LOCK_LIMIT_CYCLES, rate=0):
    """Reset release to locked; returns the time in microseconds and counts the failed detections.

    At the second rate the reference runs at its frequency from power-up, and RATE is written
    in the bias wait.
    """
    if rate:
        bench.set_reference(model.reference_hz(bench.plant.parameters, rate))
    await bench.reset()
    if rate:
        await bench.wait_for(lambda: bench.state() == BIAS, 20)
        await bench.write(RATE, rate)
        case.check(bench.state() == BIAS, f"RATE written in state {bench.state()}, not the bias wait")
    bench.failed_detections = 0
    last = [None]

    def finished():
        state = bench.state()
        if last[0] == DETECT and state in (LOCK_WAIT, FAILED):
            bench.failed_detections += 1
        last[0] = state
        return int(bench.dut.locked.value) or state == FAILED

    cycles = await bench.wait_for(finished, limit)
    case.figures["failed_detections"] = bench.failed_detections
    if cycles is None or not int(bench.dut.locked.value):
        return None
    return (now_s() - bench.released_s) * 1e6


async def settle_trim(bench, limit=400):
    return await bench.wait_for(lambda: bench.state() != TRIM, limit)


def nearest_band(plant):
    """Band whose count at the hold voltage lies nearest the reference's (256 at 240 MHz), with the counts."""
    loop = plant.loop
    target = plant.count_of(loop.divide * loop.f_ref)
    saved = loop.band, loop.vctrl
    counts = []
    for band in range(8):
        loop.band = band
        loop.vctrl = plant.hold_vctrl
        counts.append(plant.count())
    loop.band, loop.vctrl = saved
    return min(range(8), key=lambda band: abs(counts[band] - target)), counts


def lockable(plant):
    """Whether any band reaches the target with vctrl inside the monitor's window."""
    loop = plant.loop
    target = loop.divide * loop.f_ref
    saved = loop.band
    reach = []
    for band in range(8):
        loop.band = band
        reach.append(float(loop.frequency(plant.window[0])) <= target <= float(loop.frequency(plant.window[1])))
    loop.band = saved
    return any(reach)


def with_bands(parameters, mid_counts, slopes):
    """Linear tuning curves with the given count at the hold voltage and fractional slopes per volt."""
    changed = copy.deepcopy(parameters)
    hold = float(parameters["hold_vctrl_v"])
    target = float(parameters["divide"]) * float(parameters["f_ref_hz"])
    changed["bands"] = []
    for code, (count, slope) in enumerate(zip(mid_counts, slopes)):
        middle = target * count / 256
        points = [hold - 0.25, hold, hold + 0.25]
        changed["bands"].append(dict(code=code, vctrl_v=points,
                                     f_hz=[middle * (1 + slope * (v - hold)) for v in points]))
    return changed


# CASES

async def case_cold_start(dut, parameters, corner):
    case = Case(f"cold_start_{corner}")
    bench = Harness(dut, parameters)
    expected, counts = nearest_band(bench.plant)
    time_us = await cold_start(bench, case)
    status = await bench.status()
    case.figures.update(locked=status["locked"], search_failed=status["search_failed"], band=int(dut.band.value))
    if case.check(time_us is not None, "never locked"):
        case.figures[f"cold_start_us_{corner}"] = time_us
        case.check(bench.in_window(), f"vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
        band = int(dut.band.value)
        case.figures[f"cold_start_band_{corner}"] = band
        case.check(abs(band - expected) <= 1, f"band {band}, nearest by count {expected}")
        await settle_trim(bench)
        status = await bench.status()
        case.check(status["state"] == LOCKED and status["locked"], f"status {status}")
        case.check(not status["trim_failed"], "trim failed")
        for channel, name in ((0, "trim_i"), (1, "trim_q")):
            duty = bench.plant.duty(channel, int(getattr(dut, name).value))
            case.check(abs(duty - 50) <= MEAN_TRIM_ERROR_PCT, f"{name} leaves {duty:.2f} % duty")
    bench.stop()
    return case


async def case_bias_wait(dut, parameters, corner):
    """The bias wait covers the slowest of fb, pump, tail and clamp, and the clamp has settled for the first count."""
    case = Case(f"bias_wait_{corner}")
    bench = Harness(dut, parameters)
    plant = bench.plant
    await bench.reset()
    await bench.wait_for(lambda: int(dut.en.value), 20)
    start = now_s()
    await bench.wait_for(lambda: bench.state() != BIAS, 2000)
    wait_s = now_s() - start

    # fb_dead clears about 8 fb edges and 3 clk cycles after the first fb edge
    needs = dict(plant.settling, enable_to_fb_s=plant.enable_to_fb + 10 * CLK_S)
    slowest = max(needs, key=needs.get)
    margin = wait_s / needs[slowest]
    case.figures[f"bias_wait_ns_{corner}"] = wait_s * 1e9
    case.figures[f"bias_margin_{corner}"] = margin
    case.figures["bias_need"] = slowest
    case.check(margin >= BIAS_MARGIN,
               f"bias wait {wait_s * 1e9:.0f} ns against {needs[slowest] * 1e9:.0f} ns ({slowest})")

    # Mean vctrl over the first count window, against the clamp voltage
    samples = []
    window_end = bench.parameter("SETTLE_CYCLES") + bench.parameter("WINDOW_CYCLES")
    while bench.state() == SEARCH and int(dut.sequencer.timer.value) < window_end:
        if int(dut.count_enable.value):
            samples.append(plant.loop.vctrl)
        await RisingEdge(dut.clk)
    if case.check(len(samples) > bench.parameter("WINDOW_CYCLES") // 2, "first count window not seen"):
        loop = plant.loop
        mean = sum(samples) / len(samples)
        error = 256 * float(loop.frequency(mean) - loop.frequency(plant.hold_vctrl)) / (loop.divide * loop.f_ref)
        case.figures[f"clamp_count_error_{corner}"] = abs(error)
        case.check(abs(error) < CLAMP_COUNT_ERROR, f"unsettled clamp moves the first count by {error:.2f}")
    bench.stop()
    return case


async def case_tank(dut, parameters, offset, name):
    """Tank offset: lock inside the window, or search_failed with the loop left open."""
    case = Case(name)
    bench = Harness(dut, parameters)
    bench.plant.loop.tank_offset = offset
    await cold_start(bench, case)
    status = await bench.status()
    if status["search_failed"]:
        case.check(status["state"] == FAILED and int(dut.hold.value) and not status["locked"],
                   f"search failed but status {status}, hold {int(dut.hold.value)}")
        case.check(not lockable(bench.plant), "search failed although a band reaches 7.68 GHz inside the window")
    else:
        case.check(status["locked"], f"neither locked nor search_failed: {status}")
        case.check(bench.in_window(), f"vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
    case.figures["band"] = int(dut.band.value)
    bench.stop()
    return case, status


async def case_search_fails(dut, parameters, offset, name):
    case = Case(name)
    bench = Harness(dut, parameters)
    bench.plant.loop.tank_offset = offset
    await bench.reset()
    cycles = await bench.wait_for(lambda: bench.state() == FAILED, LOCK_LIMIT_CYCLES)
    case.check(not lockable(bench.plant), "a band still reaches 7.68 GHz, so the case is void")
    case.check(cycles is not None, "search did not end")
    await bench.cycles(200)
    status = await bench.status()
    case.check(status["search_failed"] and not status["locked"], f"status {status}")
    case.check(int(dut.hold.value) == 1, "loop not left open")
    case.check(not int(dut.locked.value), "locked output set")
    bench.stop()
    return case


async def case_rail_band(dut, parameters, band, name):
    """Target frequency at the middle of a rail band."""
    case = Case(name)
    bench = Harness(dut, parameters)
    loop = bench.plant.loop
    loop.band = band
    middle = float(loop.curve.frequency(bench.plant.hold_vctrl))
    loop.tank_offset = loop.divide * loop.f_ref / middle - 1
    time_us = await cold_start(bench, case)
    case.check(time_us is not None, "never locked")
    case.check(int(dut.band.value) == band, f"band {int(dut.band.value)}, expected {band}")
    case.check(bench.in_window(), f"vctrl {loop.vctrl:.3f} V outside the window")
    bench.stop()
    return case


async def start_manual(bench, band, trim_i=16, trim_q=16):
    await bench.reset()
    await bench.write(CTRL, 0b011)
    await bench.write(BAND, band)
    await bench.write(TRIM_I, trim_i)
    await bench.write(TRIM_Q, trim_q)


async def case_railed(dut, parameters, offset_hz, name):
    """Manual band whose rail stops offset_hz short of the target: it must never read locked."""
    case = Case(name)
    bench = Harness(dut, parameters)
    loop = bench.plant.loop
    band = 4
    loop.band = band
    target = loop.divide * loop.f_ref
    rail_v = loop.curve.high if offset_hz > 0 else loop.curve.low
    loop.tank_offset = (target - offset_hz) / float(loop.curve.frequency(rail_v)) - 1
    await start_manual(bench, band)
    ever = await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT_CYCLES)
    case.check(ever is None, f"read locked after {ever} cycles")
    status = await bench.status()
    case.check(status["lock_failed"], f"lock_failed not set: {status}")
    bench.stop()
    return case


async def case_temperature(dut, parameters, direction, name):
    """Tank drift after lock that takes vctrl 0.1 V past the window: the band steps and the loop relocks."""
    case = Case(name)
    bench = Harness(dut, parameters)
    time_us = await cold_start(bench, case)
    if not case.check(time_us is not None, "never locked"):
        bench.stop()
        return case
    await settle_trim(bench)
    start_band = int(dut.band.value)
    loop = bench.plant.loop
    edge = bench.plant.window[1] if direction < 0 else bench.plant.window[0]
    shift = float(loop.kvco(loop.vctrl)) * (abs(edge - loop.vctrl) + 0.1) / float(loop.frequency(loop.vctrl))
    drift = direction * shift
    case.figures["drift_pct"] = 100 * drift
    ramp_cycles = 1800          # 15 us
    drops = 0
    was_locked = True
    for cycle in range(ramp_cycles):
        bench.plant.loop.tank_offset = drift * (cycle + 1) / ramp_cycles
        await RisingEdge(dut.clk)
        locked = int(dut.locked.value)
        drops += was_locked and not locked
        was_locked = locked
    settled = await bench.wait_for(lambda: int(dut.locked.value), 1200)
    await bench.cycles(240)
    end_band = int(dut.band.value)
    case.figures["band_steps"] = end_band - start_band
    case.check(end_band != start_band, f"band stayed {start_band}")
    case.check(settled is not None and int(dut.locked.value), "not locked after the ramp")
    case.check(bench.in_window(), f"vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
    case.check((end_band - start_band) * drift < 0, f"band stepped the wrong way ({start_band} to {end_band})")
    bench.stop()
    return case


async def case_fb_static(dut, parameters, when, level, name):
    case = Case(name)
    bench = Harness(dut, parameters)
    if when == "reset":
        bench.fb_mode = level
        await bench.reset()
        stopped = bench.released_s
    else:
        await bench.reset()
        target = SEARCH if when == "search" else LOCKED
        reached = await bench.wait_for(lambda: bench.state() == target, LOCK_LIMIT_CYCLES)
        if not case.check(reached is not None, f"never reached state {target}"):
            bench.stop()
            return case
        await bench.cycles(100)
        bench.fb_mode = level
        stopped = now_s()
    limit = FB_DEAD_LIMIT_CYCLES + (400 if when == "reset" else 0)
    flagged = await bench.wait_for(lambda: bench.state() == FAILED, limit)
    case.check(flagged is not None, "fb loss not flagged in time")
    status = await bench.status()
    case.check(status["fb_dead"] and not status["locked"], f"status {status}")
    case.check(not int(dut.locked.value), "locked output set")
    case.figures["flag_ns"] = (now_s() - stopped) * 1e9
    bench.stop()
    return case


async def case_fb_phase(dut, parameters, step):
    """Locked at one of eight phases of fb to clk: fb_dead never rises."""
    case = Case(f"fb_phase_{step}")
    bench = Harness(dut, parameters)
    bench.reference_phase_s = step * harness.REFERENCE_S / 8
    time_us = await cold_start(bench, case)
    if case.check(time_us is not None, "never locked"):
        await RisingEdge(dut.fb)
        case.figures["fb_to_clk_ns"] = (now_s() % (harness.CLK_PERIOD_FS * 1e-15)) * 1e9
        dead = 0
        for _ in range(1500):
            await RisingEdge(dut.clk)
            dead += int(dut.fb_dead.value)
        case.check(dead == 0, f"fb_dead high for {dead} cycles in lock")
        case.check(int(dut.locked.value) == 1, "lost lock")
    bench.stop()
    return case


async def case_counts(dut, parameters, slopes, expected_band, name):
    """Bands 3 and 4 count 253.1 and 257.4 at the hold voltage."""
    case = Case(name)
    counts = [253.1 - 4.3 * (3 - band) if band <= 3 else 257.4 + 4.3 * (band - 4) for band in range(8)]
    bench = Harness(dut, with_bands(parameters, counts, slopes))
    time_us = await cold_start(bench, case, limit=2 * LOCK_LIMIT_CYCLES)
    count, _ = await bench.read(COUNT)
    case.figures["last_count"] = count
    if case.check(time_us is not None, "never locked"):
        case.check(int(dut.band.value) == expected_band, f"band {int(dut.band.value)}, expected {expected_band}")
        case.check(bench.in_window(), f"vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
    bench.stop()
    return case


async def case_counts_phase(dut, parameters, steps, name):
    """Bands 3 and 4 count 254.95 and 258.45 rising edges: band 3 is kept at every phase of the windows to fb."""
    case = Case(name)
    counts = [254.95 - 3.5 * (3 - band) if band <= 3 else 258.45 + 3.5 * (band - 4) for band in range(8)]
    changed = with_bands(parameters, counts, [0.06] * 8)
    kept, sums, rises = [], {3: set(), 4: set()}, {3: set(), 4: set()}
    for step in range(steps):
        bench = Harness(dut, changed)
        bench.reference_phase_s = step * harness.REFERENCE_S / steps
        await bench.reset()
        read_at = bench.parameter("SETTLE_CYCLES") + bench.parameter("WINDOW_CYCLES") + \
            bench.parameter("READ_CYCLES") - 1
        ended = False
        for _ in range(LOCK_LIMIT_CYCLES):
            await RisingEdge(dut.clk)
            await ReadOnly()
            state = bench.state()
            if state in (TRIM, FAILED):
                ended = True
                break
            band = int(dut.band.value)
            if state == SEARCH and int(dut.sequencer.timer.value) == read_at and band in sums:
                sums[band].add(int(dut.count.value))
                rises[band].add(int(dut.counter.rises.value))
        # The chosen band reaches the register a cycle after the search ends
        await bench.cycles(3)
        bench.stop()
        if not case.check(ended, f"search did not end at phase step {step}"):
            break
        kept.append(int(dut.band.value))

    case.check(kept == [3] * steps, f"bands kept {kept} over the phase steps, band 3 expected")
    for band in (3, 4):
        case.figures[f"sums_band_{band}"] = sorted(sums[band])
        case.figures[f"rises_band_{band}"] = sorted(rises[band])
    # Band 4's rising count alone reads 258 or 259, so both show that the steps moved the windows
    case.check(rises[4] == {258, 259}, f"band 4 read {sorted(rises[4])} rising edges, not 258 and 259")
    return case


async def case_duty_offset(dut, parameters, offsets, name):
    case = Case(name)
    bench = Harness(dut, parameters)
    bench.plant.detector_offset_pct = list(offsets)
    time_us = await cold_start(bench, case)
    if case.check(time_us is not None, "never locked"):
        await settle_trim(bench)
        status = await bench.status()
        case.check(not status["trim_failed"], "trim failed")
        for channel, signal in ((0, dut.trim_i), (1, dut.trim_q)):
            duty = bench.plant.duty(channel, int(signal.value))
            case.figures[f"duty_{'iq'[channel]}_pct"] = duty
            case.check(abs(duty - 50) <= MEAN_TRIM_ERROR_PCT, f"duty {duty:.2f} % after trim")
    bench.stop()
    return case


async def case_trim_rail(dut, parameters, duty_start, name):
    case = Case(name)
    changed = copy.deepcopy(parameters)
    changed["duty_offset_pct"] = list(duty_start)
    bench = Harness(dut, changed)
    time_us = await cold_start(bench, case)
    if case.check(time_us is not None, "never locked"):
        await settle_trim(bench)
        status = await bench.status()
        case.check(status["trim_failed"] == 1, f"trim_failed not set: {status}")
        case.check(status["locked"] == 1, "lock dropped")
    bench.stop()
    return case


async def case_registers(dut, parameters):
    case = Case("registers")
    bench = Harness(dut, parameters)
    bench.fb_mode = "low"
    await bench.reset()

    # Reset values
    for address, expected in ((CTRL, 1), (PUMP, 1), (BAND, 4), (TRIM_I, 16), (TRIM_Q, 16), (COUNT, 0)):
        value, error = await bench.read(address)
        case.check(value == expected and not error, f"reset value {value:#x} at {address:#04x}")
    case.check(int(dut.icp.value) == 1, "icp output not 1 after reset")

    # Unmapped and unaligned addresses
    for address in (0x28, 0x40, 0xFC, 0x02, 0x05, 0x1E):
        value, error = await bench.read(address)
        case.check(error == 1 and value == 0, f"read of {address:#04x} gave error {error}, data {value:#x}")
        error, ready = await bench.write(address, 0xFFFFFFFF)
        case.check(error == 1 and ready == 1, f"write of {address:#04x} gave error {error}")
    for address in (CTRL, PUMP, BAND, TRIM_I, TRIM_Q, STATUS, COUNT):
        _, error = await bench.read(address)
        case.check(error == 0, f"read of {address:#04x} flagged an error")

    # Automatic mode keeps band and trim for the sequencer
    await bench.write(BAND, 2)
    value, _ = await bench.read(BAND)
    case.check(value != 2 or int(dut.band.value) != 2, "BAND written in automatic mode")

    # Manual mode: every code
    await bench.write(CTRL, 0b011)
    value, _ = await bench.read(CTRL)
    case.check(value == 0b011, f"CTRL reads {value:#x}")
    for code in range(4):
        await bench.write(PUMP, code | 0xFFFFFFFC)
        value, _ = await bench.read(PUMP)
        case.check(value == code and int(dut.icp.value) == code, f"PUMP {code} reads {value}")
    for code in range(8):
        await bench.write(BAND, code)
        value, _ = await bench.read(BAND)
        case.check(value == code and int(dut.band.value) == code, f"BAND {code} reads {value}")
    for code in (0, 31, 21, 10):
        await bench.write(TRIM_I, code)
        await bench.write(TRIM_Q, 31 - code)
        value_i, _ = await bench.read(TRIM_I)
        value_q, _ = await bench.read(TRIM_Q)
        case.check(value_i == code and int(dut.trim_i.value) == code, f"TRIM_I {code} reads {value_i}")
        case.check(value_q == 31 - code and int(dut.trim_q.value) == 31 - code, f"TRIM_Q reads {value_q}")

    # Read-only registers
    before_status, _ = await bench.read(STATUS)
    await bench.write(STATUS, 0xFF)
    await bench.write(COUNT, 0x3FF)
    after_status, _ = await bench.read(STATUS)
    count, _ = await bench.read(COUNT)
    case.check(after_status == before_status, "STATUS changed by a write")
    case.check(count == 0, f"COUNT {count} after a write")

    # Stop: the analog core is disabled
    await bench.write(CTRL, 0b010)
    await bench.cycles(3)
    case.check(int(dut.en.value) == 0 and bench.state() == IDLE, "start = 0 left the core enabled")
    bench.stop()
    return case


async def case_manual(dut, parameters):
    case = Case("manual_mode")
    bench = Harness(dut, parameters)
    band, _ = nearest_band(bench.plant)
    await start_manual(bench, band, 12, 20)
    locked = await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT_CYCLES)
    case.check(locked is not None, "never locked")
    await bench.cycles(200)
    status = await bench.status()
    case.check(status["state"] == LOCKED, f"status {status}")
    case.check(int(dut.band.value) == band, "band moved")
    case.check(int(dut.trim_i.value) == 12 and int(dut.trim_q.value) == 20, "trims moved")
    case.check(int(dut.det_clk.value) == 0, "duty detectors clocked")
    bench.stop()
    return case


async def case_mode_change(dut, parameters):
    case = Case("mode_change")
    bench = Harness(dut, parameters)
    if not case.check(await cold_start(bench, case) is not None, "never locked"):
        bench.stop()
        return case
    await settle_trim(bench)
    found = int(dut.band.value)

    await bench.write(CTRL, 0b011)
    await bench.write(BAND, found)
    left = await bench.wait_for(lambda: not int(dut.locked.value), 20)
    case.check(left is not None, "mode change did not restart lock detection")
    relocked = await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT_CYCLES)
    case.check(relocked is not None, "no lock in manual mode")

    await bench.write(CTRL, 0b001)
    biasing = await bench.wait_for(lambda: bench.state() == BIAS, 20)
    case.check(biasing is not None, "automatic mode did not restart the bias wait")
    searching = await bench.wait_for(lambda: bench.state() == SEARCH, bench.parameter("BIAS_CYCLES") + 20)
    case.check(searching is not None, "automatic mode did not search again")
    relocked = await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT_CYCLES)
    case.check(relocked is not None, "no lock after the return to automatic mode")
    case.check(int(dut.band.value) == found, f"band {int(dut.band.value)} after the second search, {found} before")
    bench.stop()
    return case


async def case_soft_reset(dut, parameters):
    case = Case("soft_reset_in_search")
    bench = Harness(dut, parameters)
    await bench.reset()
    await bench.wait_for(lambda: bench.state() == SEARCH, 400)
    await bench.cycles(250)
    await bench.write(CTRL, 0b101)
    back = await bench.wait_for(lambda: bench.state() == BIAS, 5)
    case.check(back is not None, "soft reset did not return to the bias wait")
    value, _ = await bench.read(CTRL)
    case.check(value == 0b001, f"CTRL reads {value:#x} after a soft reset")
    locked = await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT_CYCLES)
    case.check(locked is not None, "no lock after the soft reset")
    status = await bench.status()
    case.check(not (status["search_failed"] or status["lock_failed"] or status["fb_dead"]), f"status {status}")
    bench.stop()
    return case


async def case_soft_reset_locked(dut, parameters, manual):
    """Locked, then a CTRL write of the soft-reset bit alone: the same mode relocks with start kept."""
    mode = "manual" if manual else "automatic"
    case = Case(f"soft_reset_alone_locked_{mode}")
    bench = Harness(dut, parameters)
    control = 0b011 if manual else 0b001
    if manual:
        band, _ = nearest_band(bench.plant)
        await start_manual(bench, band, 12, 20)
        locked = await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT_CYCLES)
    else:
        locked = await cold_start(bench, case)
    if not case.check(locked is not None and int(dut.locked.value), "never locked before the soft reset"):
        bench.stop()
        return case
    await bench.cycles(100)
    band, codes = int(dut.band.value), bench.trims()

    written_s = now_s()
    await bench.write(CTRL, 0b100)
    back = await bench.wait_for(lambda: bench.state() == BIAS, 5)
    case.check(back is not None, f"soft reset left state {bench.state()}, not the bias wait")
    value, _ = await bench.read(CTRL)
    case.check(value == control, f"CTRL reads {value:#x} after the soft reset, {control:#x} before")

    disabled = [0]

    def relocked():
        disabled[0] += not int(dut.en.value)
        return int(dut.locked.value)

    cycles = await bench.wait_for(relocked, LOCK_LIMIT_CYCLES)
    case.check(cycles is not None, "no lock after the soft reset")
    case.check(disabled[0] == 0, f"en low for {disabled[0]} cycles after the soft reset")
    if cycles is not None:
        case.figures[f"soft_reset_relock_us_{mode}"] = (now_s() - written_s) * 1e6
    await bench.cycles(100)
    status = await bench.status()
    case.check(status["state"] == LOCKED and not (status["search_failed"] or status["lock_failed"]
                                                  or status["fb_dead"]), f"status {status}")
    value, _ = await bench.read(CTRL)
    case.check(value == control, f"CTRL reads {value:#x} after the relock")
    case.check(int(dut.band.value) == band, f"band {int(dut.band.value)} after the relock, {band} before")
    if manual:
        case.check(bench.trims() == codes, f"trim codes {bench.trims()} after the relock, {codes} before")
    bench.stop()
    return case


def four_window_offset(plant, share=0.4):
    """Tank offset that puts 7.68 GHz a share of the way from band 0 to band 1 at the hold voltage.

    Band 1 then counts over 256 and every trial too, so the search counts band 0 in a fourth window.
    """
    loop = plant.loop
    low = float(loop.curves[0].frequency(plant.hold_vctrl))
    high = float(loop.curves[1].frequency(plant.hold_vctrl))
    return loop.divide * loop.f_ref / (low + share * (high - low)) - 1


async def case_budget(dut, parameters, corner, retry):
    """Cold start with four search windows, and with a wide pulse in the last cycle of the first detection."""
    case = Case(f"budget_{corner}_four_windows{'_one_retry' if retry else ''}")
    bench = Harness(dut, parameters)
    plant = bench.plant
    plant.loop.tank_offset = four_window_offset(plant)
    detect_cycles = bench.parameter("DETECT_CYCLES")
    await bench.reset()

    counted = []     # bands of the search windows
    failures = []    # detection cycle of each failed attempt
    injected = False
    last_state, last_timer = None, None
    for _ in range(LOCK_LIMIT_CYCLES):
        await RisingEdge(dut.clk)
        if int(dut.locked.value):
            break
        state, timer = bench.state(), int(dut.sequencer.timer.value)
        if state == SEARCH and (not counted or counted[-1] != int(dut.band.value)):
            counted.append(int(dut.band.value))
        if last_state == DETECT and state in (LOCK_WAIT, FAILED):
            failures.append(last_timer)
        if retry and not injected and state == DETECT and timer == detect_cycles - 4:
            # Seen through the synchroniser in the last detection cycle
            plant.wide = True
            injected = True
        last_state, last_timer = state, timer

    case.figures["windows"] = len(counted)
    case.figures["failed_detections"] = len(failures)
    if failures:
        case.figures["failed_at_cycle"] = failures[0]
    case.check(len(counted) == 4, f"search counted bands {counted}, not four windows")
    if retry:
        case.check(len(failures) == 1 and failures[0] >= detect_cycles - 2,
                   f"failed detections at cycles {failures}, one in the last cycle expected")
    else:
        case.check(not failures, f"failed detections at cycles {failures}")
    if case.check(int(dut.locked.value) == 1, "never locked"):
        time_us = (now_s() - bench.released_s) * 1e6
        case.figures[f"budget_us_{corner}_{'retry' if retry else 'four'}"] = time_us
        case.check(time_us <= COLD_START_LIMIT_US, f"locked after {time_us:.2f} us")
        case.check(bench.in_window(), f"vctrl {plant.loop.vctrl:.3f} V outside the window")
    bench.stop()
    return case


async def locked_and_trimmed(bench, case):
    """Cold start to LOCKED; returns the trim codes, the band and the detector clock count, or None."""
    if not case.check(await cold_start(bench, case) is not None, "never locked"):
        return None
    status = await bench.status()
    if not case.check(status["state"] == LOCKED and not status["trim_failed"], f"status {status}"):
        return None
    return bench.trims(), int(bench.dut.band.value), bench.detector_clocks


async def check_trim_kept(bench, case, codes, clocks):
    """100 cycles after a relock: still LOCKED, the same trim codes and no new detector clock."""
    await bench.cycles(100)
    case.check(bench.state() == LOCKED, f"state {bench.state()} after the relock")
    case.check(bench.trims() == codes, f"trim codes {bench.trims()} after the relock, {codes} before")
    case.check(bench.detector_clocks == clocks, "duty detectors clocked again")


async def case_trim_after_failed_detection(dut, parameters):
    """Locked and trimmed: a wide pulse, then a second one in lock detection. The relock keeps the trim."""
    case = Case("trim_kept_after_failed_detection")
    bench = Harness(dut, parameters)
    start = await locked_and_trimmed(bench, case)
    if start is None:
        bench.stop()
        return case
    codes, band, clocks = start

    bench.plant.wide = True
    lost = await bench.wait_for(lambda: bench.state() == LOCK_WAIT, 10)
    detecting = await bench.wait_for(lambda: bench.state() == DETECT, 400)
    if case.check(lost is not None and detecting is not None, "no relock after the first wide pulse"):
        await bench.cycles(10)
        bench.plant.wide = True
        failed = await bench.wait_for(lambda: bench.state() == LOCK_WAIT, 10)
        case.check(failed is not None, "the wide pulse in lock detection was not seen")
        relocked = await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT_CYCLES)
        if case.check(relocked is not None, "no lock after the failed detection"):
            await check_trim_kept(bench, case, codes, clocks)
            case.check(int(dut.band.value) == band, f"band {int(dut.band.value)}, {band} before")
    bench.stop()
    return case


async def case_trim_after_band_step(dut, parameters):
    """Locked and trimmed: a tank drift steps the band. The relock keeps the trim."""
    case = Case("trim_kept_after_band_step")
    bench = Harness(dut, parameters)
    start = await locked_and_trimmed(bench, case)
    if start is None:
        bench.stop()
        return case
    codes, band, clocks = start

    # Slower tank until vctrl passes the high threshold by 0.1 V
    loop = bench.plant.loop
    drift = -float(loop.kvco(loop.vctrl)) * (bench.plant.window[1] - loop.vctrl + 0.1) / float(
        loop.frequency(loop.vctrl))
    ramp_cycles = 1200
    for cycle in range(ramp_cycles):
        loop.tank_offset = drift * (cycle + 1) / ramp_cycles
        await RisingEdge(dut.clk)
    relocked = await bench.wait_for(lambda: int(dut.locked.value), LOCK_LIMIT_CYCLES)
    if case.check(relocked is not None, "no lock after the drift"):
        await check_trim_kept(bench, case, codes, clocks)
        case.check(int(dut.band.value) == band + 1, f"band {int(dut.band.value)}, {band} before")
    bench.stop()
    return case


# RATE CHANGE

class Watch:
    """States seen while waiting for lock: search cycles, failed detections and the runs of each state."""

    def __init__(self, bench):
        self.bench = bench
        self.searched = 0
        self.failed = 0
        self.runs = []

    def __call__(self):
        state = self.bench.state()
        if self.runs and self.runs[-1][0] == DETECT and state != DETECT and state != LOCKED:
            self.failed += 1
        if self.runs and self.runs[-1][0] == state:
            self.runs[-1][1] += 1
        else:
            self.runs.append([state, 1])
        self.searched += state == SEARCH
        return int(self.bench.dut.locked.value) or state == FAILED


async def wait_locked(bench, limit=LOCK_LIMIT_CYCLES):
    """Cycles to the lock flag (None on FAILED or the limit), with the watch of the states seen."""
    watch = Watch(bench)
    cycles = await bench.wait_for(watch, limit)
    if cycles is None or not int(bench.dut.locked.value):
        return None, watch
    return cycles, watch


async def change_rate(bench, case, rate, while_held=None):
    """Two RATE writes around the chip's reference switch; returns the time of the hold-clear write."""
    dut = bench.dut
    reference = model.reference_hz(bench.plant.parameters, rate)
    await bench.write(RATE, rate | 0b10)
    await bench.cycles(3)
    case.check(not int(dut.locked.value) and int(dut.hold.value) and int(dut.rate.value) == rate,
               f"hold write left locked {int(dut.locked.value)}, hold {int(dut.hold.value)}, rate {int(dut.rate.value)}")
    bench.set_reference(reference)
    if while_held is not None:
        while_held()
    await bench.cycles(REFERENCE_SWITCH_CYCLES)
    written_s = now_s()
    await bench.write(RATE, rate)
    return written_s


def stored(bench, case, rate, label):
    """The rate's CODES hold the present band and trims, valid."""
    codes = bench.codes(rate)
    expected = dict(valid=1, band=int(bench.dut.band.value), trim_i=bench.trims()[0], trim_q=bench.trims()[1])
    case.check(codes == expected, f"{label}: CODES{rate} {codes}, expected {expected}")
    return codes


async def stored_after_lock(bench, case, rate, label):
    """Waits out the count window at lock, then checks the stored codes."""
    await bench.cycles(bench.parameter("SETTLE_CYCLES") + bench.parameter("WINDOW_CYCLES")
                       + bench.parameter("READ_CYCLES") + 4)
    case.check(int(bench.dut.locked.value), f"{label}: lock dropped in the count window")
    return stored(bench, case, rate, label)


async def visit(bench, case, rate, label, limit=LOCK_LIMIT_CYCLES):
    """Rate change to a rate without codes: it searches, locks and stores. Returns the microseconds to lock."""
    written_s = await change_rate(bench, case, rate)
    cycles, watch = await wait_locked(bench, limit)
    if not case.check(cycles is not None, f"{label}: never locked"):
        return None
    case.check(watch.searched > 0, f"{label}: no search on the first use of rate {rate}")
    case.check(bench.in_window(), f"{label}: vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
    await stored_after_lock(bench, case, rate, label)
    return (now_s() - written_s) * 1e6


async def relock_from_codes(bench, case, rate, label, while_held=None):
    """Rate change to a rate with stored codes; returns the microseconds to lock and the watch, or None."""
    codes = bench.codes(rate)
    case.check(codes["valid"] == 1, f"{label}: no valid codes for rate {rate}")
    written_s = await change_rate(bench, case, rate, while_held)
    cycles, watch = await wait_locked(bench)
    if not case.check(cycles is not None, f"{label}: never locked"):
        return None, watch
    time_us = (now_s() - written_s) * 1e6
    case.check(watch.searched == 0, f"{label}: a search ran for {watch.searched} cycles")
    case.check(bench.in_window(), f"{label}: vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
    return time_us, watch


async def both_rates_stored(bench, case):
    """Cold start at rate 0, the first visit of rate 1 and the return to rate 0: both rates' codes stored."""
    if not case.check(await cold_start(bench, case) is not None, "never locked at rate 0"):
        return False
    await stored_after_lock(bench, case, 0, "cold start")
    if await visit(bench, case, 1, "first visit of rate 1") is None:
        return False
    time_us, _ = await relock_from_codes(bench, case, 0, "return to rate 0")
    if time_us is None:
        return False
    case.figures["relock_back_us"] = time_us
    case.check(time_us <= RELOCK_LIMIT_US, f"return to rate 0 took {time_us:.3f} us")
    return case.passed


async def case_relock(dut, parameters, corner):
    """Both rates stored, then the change to rate 1 from rate 0's lock, timed from the hold-clear write."""
    case = Case(f"relock_{corner}")
    bench = Harness(dut, parameters)
    if await both_rates_stored(bench, case):
        await stored_after_lock(bench, case, 0, "after the return to rate 0")
        time_us, watch = await relock_from_codes(bench, case, 1, "measured relock")
        case.figures.update(locked=int(dut.locked.value), band=int(dut.band.value), searched=int(watch.searched > 0),
                            failed_detections=watch.failed)
        if time_us is not None:
            case.figures[f"relock_us_{corner}"] = time_us
            case.check(time_us <= RELOCK_LIMIT_US, f"relock took {time_us:.3f} us")
            case.check(watch.failed == 0, f"{watch.failed} failed detections in the relock")
            case.check(int(dut.band.value) == bench.codes(1)["band"], "relock left the stored band")
            runs = [run for run in watch.runs if run[0] != LOCKED]
            case.figures["relock_states"] = runs
            clamp, wait, detect = (bench.parameter(name) for name in ("CLAMP_CYCLES", "LOCK_WAIT_CYCLES",
                                                                      "DETECT_CYCLES_RATE2"))
            case.check([run[0] for run in runs[-3:]] == [BIAS, LOCK_WAIT, DETECT]
                       and [run[1] for run in runs[-2:]] == [wait, detect] and runs[-3][1] >= clamp,
                       f"relock states {runs}, not {clamp} clamp, {wait} wait and {detect} detection cycles")
    else:
        case.figures.update(locked=int(dut.locked.value), band=int(dut.band.value), searched=1)
    bench.stop()
    return case


async def case_cold_start_rate2(dut, parameters, corner):
    """Cold start at 234.375 MHz with RATE written in the bias wait: one bias wait, the search at 500, stored."""
    case = Case(f"cold_start_rate2_{corner}")
    bench = Harness(dut, parameters)
    bench.plant.loop.rate = 1
    bench.set_reference(model.reference_hz(parameters, 1))
    expected, _ = nearest_band(bench.plant)
    time_us = await cold_start(bench, case, rate=1)
    status = await bench.status()
    case.figures.update(locked=status["locked"], search_failed=status["search_failed"], band=int(dut.band.value))
    if case.check(time_us is not None, "never locked"):
        case.figures[f"cold_start_rate2_us_{corner}"] = time_us
        case.check(time_us <= COLD_START_LIMIT_US, f"locked after {time_us:.2f} us")
        band = int(dut.band.value)
        case.check(abs(band - expected) <= 1, f"band {band}, nearest by count {expected}")
        case.check(bench.in_window(), f"vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
        await stored_after_lock(bench, case, 1, "cold start at rate 1")
        case.check(bench.codes(0)["valid"] == 0, "rate 0 codes stored at rate 1")
        count, _ = await bench.read(COUNT)
        case.figures["lock_count"] = count
        case.check(abs(count - 500) <= 2, f"lock window counted {count}")
    bench.stop()
    return case


async def case_rewrite(dut, parameters, corner):
    """A RATE write that moves neither rate nor hold keeps the loop locked."""
    case = Case(f"rate_rewrite_{corner}")
    bench = Harness(dut, parameters)
    if case.check(await cold_start(bench, case) is not None, "never locked"):
        await stored_after_lock(bench, case, 0, "cold start")
        drops = 0
        for value in (0, 0xFFFFFFFC):
            await bench.write(RATE, value)
            for _ in range(250):
                await RisingEdge(dut.clk)
                drops += not int(dut.locked.value) or bench.state() != LOCKED
        case.check(drops == 0, f"locked low or state left LOCKED for {drops} cycles after the rewrites")
        case.check(int(dut.rate.value) == 0 and not int(dut.hold.value), "rate or hold output moved")
    bench.stop()
    return case


async def case_moved_reference(dut, parameters, corner):
    """The reference moves to 234.375 MHz with rate 0 locked and no RATE write: no codes are stored.

    The next two-write changes still relock from the codes stored before, within 2 us.
    """
    case = Case(f"moved_reference_{corner}")
    bench = Harness(dut, parameters)
    if await both_rates_stored(bench, case):
        await stored_after_lock(bench, case, 0, "before the move")
        before = bench.codes(0), bench.codes(1)
        bench.set_reference(model.reference_hz(parameters, 1))
        left = await bench.wait_for(lambda: not int(dut.locked.value), 400)
        case.check(left is not None, "lock kept with the reference moved")
        cycles, _ = await wait_locked(bench, 2500)
        case.figures["relocked_at_rate_0"] = int(cycles is not None)
        case.figures["band_after_move"] = int(dut.band.value)
        if cycles is not None:
            await bench.cycles(bench.parameter("SETTLE_CYCLES") + bench.parameter("WINDOW_CYCLES")
                               + bench.parameter("READ_CYCLES") + 4)
        case.check((bench.codes(0), bench.codes(1)) == before,
                   f"codes {bench.codes(0)}, {bench.codes(1)} after the move, {before[0]}, {before[1]} before")
        for rate in (1, 0):
            time_us, _ = await relock_from_codes(bench, case, rate, f"relock to rate {rate} after the move")
            if time_us is None:
                break
            case.figures[f"relock_after_move_us_rate{rate}"] = time_us
            case.check(time_us <= RELOCK_LIMIT_US, f"relock to rate {rate} after the move took {time_us:.3f} us")
            case.check(int(dut.band.value) == before[rate]["band"], f"rate {rate} relocked in band {int(dut.band.value)}")
    bench.stop()
    return case


async def case_rate_before_start(dut, parameters, corner):
    """RATE written with start low only sets the target and the capacitor; start then runs a cold start at 500."""
    case = Case(f"rate_before_start_{corner}")
    bench = Harness(dut, parameters)
    await bench.reset()
    await bench.write(CTRL, 0b000)
    await bench.cycles(3)
    await bench.write(RATE, 0b01)
    await bench.cycles(3)
    case.check(bench.state() == IDLE and int(dut.rate.value) == 1 and not int(dut.en.value),
               f"state {bench.state()}, rate {int(dut.rate.value)}, en {int(dut.en.value)} after RATE with start low")
    bench.set_reference(model.reference_hz(parameters, 1))
    started_s = now_s()
    await bench.write(CTRL, 0b001)
    cycles, watch = await wait_locked(bench)
    if case.check(cycles is not None, "never locked"):
        time_us = (now_s() - started_s) * 1e6
        case.figures["start_to_lock_us"] = time_us
        case.check(time_us <= COLD_START_LIMIT_US, f"locked after {time_us:.2f} us")
        bias = [run[1] for run in watch.runs if run[0] == BIAS]
        case.check(bias == [bench.parameter("BIAS_CYCLES")], f"bias runs {bias}")
        case.check(bench.in_window(), f"vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
        await stored_after_lock(bench, case, 1, "start at rate 1")
    bench.stop()
    return case


async def case_rate_write_in(dut, parameters, corner, when):
    """A rate change during the search, the trim, or a relock from codes."""
    case = Case(f"rate_write_in_{when}_{corner}")
    bench = Harness(dut, parameters)
    if when == "relock":
        if not await both_rates_stored(bench, case):
            bench.stop()
            return case
        await stored_after_lock(bench, case, 0, "before the relock")
        before = bench.codes(0)
        await change_rate(bench, case, 1)
        reached = await bench.wait_for(lambda: bench.state() == LOCK_WAIT, 100)
        case.check(reached is not None, "relock never reached the lock wait")
        await bench.cycles(30)
        time_us, _ = await relock_from_codes(bench, case, 0, "rate 0 during the relock to rate 1")
        if time_us is not None:
            case.figures["relock_us"] = time_us
            case.check(time_us <= RELOCK_LIMIT_US, f"relock took {time_us:.3f} us")
            case.check(int(dut.band.value) == before["band"], f"band {int(dut.band.value)}, stored {before['band']}")
            await stored_after_lock(bench, case, 0, "after the relock")
    else:
        target = SEARCH if when == "search" else TRIM
        await bench.reset()
        reached = await bench.wait_for(lambda: bench.state() == target, 1000)
        if case.check(reached is not None, f"state {target} never reached"):
            await bench.cycles(150 if when == "search" else 40)
            case.check(bench.state() == target, f"state {bench.state()} when RATE is written")
            time_us = await visit(bench, case, 1, f"rate 1 during the {when}")
            if time_us is not None:
                case.figures["lock_us"] = time_us
                case.check(bench.codes(0)["valid"] == 0, "rate 0 codes stored without a lock at rate 0")
                status = await bench.status()
                case.check(not status["trim_failed"], "trim failed")
                for channel in (0, 1):
                    duty = bench.plant.duty(channel, bench.trims()[channel])
                    case.check(abs(duty - 50) <= MEAN_TRIM_ERROR_PCT, f"duty {duty:.2f} % after the trim")
    bench.stop()
    return case


def miss_offset(parameters, band, rate, window, direction):
    """Tank offset that puts a band's lock point 0.1 V past the window, above it for a slower tank (-1)."""
    loop = model.Loop(parameters, band, 1, rate=rate)
    loop.set_reference(model.reference_hz(parameters, rate))
    vlock = loop.lock_point()
    distance = window[1] - vlock if direction < 0 else vlock - window[0]
    return direction * float(loop.kvco(vlock)) * (distance + 0.1) / float(loop.frequency(vlock))


async def case_stored_band_misses(dut, parameters, corner):
    """Rate 0's stored band no longer reaches 7.68 GHz inside the window: the relock steps it and stores the new one."""
    case = Case(f"stored_band_misses_{corner}")
    bench = Harness(dut, parameters)
    if await both_rates_stored(bench, case):
        await stored_after_lock(bench, case, 0, "rate 0 stored")
        band = bench.codes(0)["band"]
        direction = -1 if band < 7 else 1
        offset = miss_offset(parameters, band, 0, bench.plant.window, direction)
        case.figures["drift_pct"] = 100 * offset
        time_us, _ = await relock_from_codes(bench, case, 1, "relock to rate 1")

        def drift():
            bench.plant.loop.tank_offset = offset

        if time_us is not None:
            written_s = await change_rate(bench, case, 0, drift)
            cycles, watch = await wait_locked(bench)
            if case.check(cycles is not None, "never locked after the drift"):
                case.figures["relock_stepped_us"] = (now_s() - written_s) * 1e6
                case.check(watch.searched == 0, "a search ran")
                case.check(watch.failed >= 1, "detection never saw vctrl outside the window")
                case.check(int(dut.band.value) == band - direction, f"band {int(dut.band.value)}, stored {band}")
                case.check(bench.in_window(), f"vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
                await stored_after_lock(bench, case, 0, "after the step")
    bench.stop()
    return case


def written_codes(plant):
    """Band nearest by count and the trims nearest 50 % duty, as a chip would restore them."""
    band, _ = nearest_band(plant)
    step = model.number(plant.parameters, "duty_step_pct")
    trims = [min(31, max(0, round(16 + (50 - plant.duty(channel, 16)) / step))) for channel in (0, 1)]
    return band, trims


async def case_restored_at_power_up(dut, parameters, corner, rate):
    """CODES written with valid set in the bias wait: no search, the codes as written."""
    case = Case(f"restored_at_power_up_rate{rate}_{corner}")
    bench = Harness(dut, parameters)
    bench.plant.loop.rate = rate
    bench.set_reference(model.reference_hz(parameters, rate))
    band, trims = written_codes(bench.plant)
    await bench.reset()
    await bench.wait_for(lambda: bench.state() == BIAS, 20)
    if rate:
        await bench.write(RATE, rate)
    await bench.write(CODES1 if rate else CODES0, codes_word(band, *trims))
    cycles, watch = await wait_locked(bench)
    if case.check(cycles is not None, "never locked"):
        time_us = (now_s() - bench.released_s) * 1e6
        case.figures[f"restored_lock_us_rate{rate}"] = time_us
        case.check(watch.searched == 0, "a search ran")
        case.check(int(dut.band.value) == band and list(bench.trims()) == trims,
                   f"band {int(dut.band.value)} and trims {bench.trims()}, written {band} and {trims}")
        names = ("BIAS_CYCLES", "CLAMP_CYCLES", "LOCK_WAIT_CYCLES", ("DETECT_CYCLES", "DETECT_CYCLES_RATE2")[rate])
        expected = sum(bench.parameter(name) for name in names)
        cycles_seen = time_us * 1e-6 / CLK_S
        case.figures["restored_lock_cycles"] = cycles_seen
        # The reset synchroniser, the first IDLE cycle and the locked flop add about five
        case.check(expected <= cycles_seen <= expected + 6, f"locked {cycles_seen:.1f} cycles after reset, "
                   f"{expected} for the bias wait, clamp, lock wait and detection")
        case.check(bench.in_window(), f"vctrl {bench.plant.loop.vctrl:.3f} V outside the window")
    bench.stop()
    return case


async def case_search_fails_rate2(dut, parameters, corner, offset):
    """No band reaches 7.50 GHz: the search at 500 raises search_failed and leaves the loop open."""
    case = Case(f"search_fails_rate2_{'fast' if offset > 0 else 'slow'}_{corner}")
    bench = Harness(dut, parameters)
    bench.plant.loop.rate = 1
    bench.set_reference(model.reference_hz(parameters, 1))
    bench.plant.loop.tank_offset = offset
    case.check(not lockable(bench.plant), "a band still reaches 7.50 GHz, so the case is void")
    await cold_start(bench, case, rate=1)
    await bench.cycles(100)
    status = await bench.status()
    case.check(status["search_failed"] and status["state"] == FAILED and not status["locked"], f"status {status}")
    case.check(int(dut.hold.value) == 1 and not int(dut.locked.value), "loop not left open")
    case.check(bench.codes(1)["valid"] == 0, "codes stored")
    bench.stop()
    return case


async def case_failed_restore(dut, parameters, corner, persistent):
    """Restored codes whose detections all fail: the valid bit is cleared and the search runs once.

    Wide pulses are injected in the last cycles of the first eight detections, or of every one.
    """
    case = Case(f"failed_restore_{'twice' if persistent else 'once'}_{corner}")
    bench = Harness(dut, parameters)
    band, trims = written_codes(bench.plant)
    await bench.reset()
    await bench.wait_for(lambda: bench.state() == BIAS, 20)
    await bench.write(CODES0, codes_word(band, *trims))
    detect_end = bench.parameter("DETECT_CYCLES") - 4
    retries = bench.parameter("RETRIES")
    injected, searched, cleared_at = 0, 0, None
    for _ in range(2 * LOCK_LIMIT_CYCLES):
        await RisingEdge(dut.clk)
        state = bench.state()
        if int(dut.locked.value) or state == FAILED:
            break
        searched += state == SEARCH
        if cleared_at is None and bench.codes(0)["valid"] == 0:
            cleared_at = injected
        if state == DETECT and int(dut.sequencer.timer.value) == detect_end and (persistent or injected < retries):
            bench.plant.wide = True
            injected += 1
    status = await bench.status()
    case.figures.update(injected=injected, cleared_after=cleared_at if cleared_at is not None else -1)
    case.check(cleared_at == retries, f"valid bit cleared after {cleared_at} failed detections, not {retries}")
    case.check(searched > 0, "no search after the stored codes failed")
    if persistent:
        case.check(status["lock_failed"] and status["state"] == FAILED and not status["locked"], f"status {status}")
        case.check(injected == 2 * retries, f"{injected} failed detections before lock_failed")
    elif case.check(status["locked"] and not status["lock_failed"], f"status {status}"):
        case.check(abs(int(dut.band.value) - band) <= 1, f"band {int(dut.band.value)}, nearest by count {band}")
        await stored_after_lock(bench, case, 0, "after the search")
    bench.stop()
    return case


async def case_detect_cycles(dut, parameters, rate):
    """Detection lasts 34 clk cycles at rate 0 and 35 at rate 1 (64 reference cycles and the synchroniser)."""
    case = Case(f"detect_cycles_rate{rate}")
    bench = Harness(dut, parameters)
    expected = (34, 35)[rate]
    watch = Watch(bench)
    if rate:
        bench.set_reference(model.reference_hz(parameters, 1))
    await bench.reset()
    if rate:
        await bench.wait_for(lambda: bench.state() == BIAS, 20)
        await bench.write(RATE, rate)
    cycles = await bench.wait_for(watch, LOCK_LIMIT_CYCLES)
    if case.check(cycles is not None and int(dut.locked.value), "never locked"):
        detect = [run[1] for run in watch.runs if run[0] == DETECT]
        case.figures["detect_cycles"] = detect[-1] if detect else 0
        case.check(detect[-1:] == [expected], f"detection runs {detect}, {expected} expected")
        # Two of the cycles are the flags' synchroniser
        reference_cycles = (detect[-1] - 2) * CLK_S / bench.reference_s
        case.figures["reference_cycles"] = reference_cycles
        case.check(reference_cycles >= 64 - 1e-3, f"detection spans {reference_cycles:.2f} reference cycles")
    bench.stop()
    return case


async def case_registers_rate(dut, parameters):
    """RATE and CODES read and write, soft reset clears CODES and keeps RATE, unmapped addresses still err."""
    case = Case("registers_rate")
    bench = Harness(dut, parameters)
    bench.fb_mode = "low"
    await bench.reset()
    await bench.write(CTRL, 0b000)
    for address in (RATE, CODES0, CODES1):
        value, error = await bench.read(address)
        case.check(value == 0 and not error, f"reset value {value:#x} at {address:#04x}")
    case.check(int(dut.rate.value) == 0, "rate output not 0 after reset")

    for written, expected in ((0xFFFFFFFD, 0b01), (0b10, 0b10), (0b11, 0b11), (0, 0)):
        await bench.write(RATE, written)
        value, _ = await bench.read(RATE)
        case.check(value == expected and int(dut.rate.value) == expected & 1, f"RATE {written:#x} reads {value:#x}")
    for address, word in ((CODES0, 0x2A5B), (CODES1, 0x15A4), (CODES0, 0xFFFFFFFF), (CODES1, codes_word(5, 3, 28))):
        await bench.write(address, word)
        value, error = await bench.read(address)
        case.check(value == word & 0x3FFF and not error, f"CODES at {address:#04x} wrote {word:#x}, reads {value:#x}")
    fields = bench.codes(1)
    case.check(fields == dict(valid=1, band=5, trim_i=3, trim_q=28), f"CODES1 fields {fields}")

    await bench.write(RATE, 0b01)
    await bench.write(CTRL, 0b100)
    await bench.cycles(2)
    for address, expected in ((CODES0, 0), (CODES1, 0), (RATE, 0b01)):
        value, _ = await bench.read(address)
        case.check(value == expected, f"{address:#04x} reads {value:#x} after a soft reset")

    for address in (0x28, 0x2C, 0x22, 0x1D):
        value, error = await bench.read(address)
        case.check(error == 1 and value == 0, f"read of {address:#04x} gave error {error}, data {value:#x}")
        error, _ = await bench.write(address, 0xFFFFFFFF)
        case.check(error == 1, f"write of {address:#04x} gave no error")
    bench.stop()
    return case


# DRIVER

def plan(all_parameters, selected):
    tt = all_parameters.get("tt") or next(iter(all_parameters.values()))
    groups = dict(cold_start=[], cold_start_rate2=[], relock=[])
    for corner, parameters in all_parameters.items():
        groups["cold_start"].append((f"cold_start_{corner}",
                                     lambda dut, p=parameters, c=corner: case_cold_start(dut, p, c)))
        groups["cold_start_rate2"].append((f"cold_start_rate2_{corner}",
                                           lambda dut, p=parameters, c=corner: case_cold_start_rate2(dut, p, c)))
        groups["relock"].append((f"relock_{corner}", lambda dut, p=parameters, c=corner: case_relock(dut, p, c)))
    if selected in groups:
        return groups[selected]
    cases = list(groups["cold_start"])
    for corner, parameters in all_parameters.items():
        cases.append((f"bias_wait_{corner}", lambda dut, p=parameters, c=corner: case_bias_wait(dut, p, c)))
    for corner, parameters in all_parameters.items():
        for retry in (False, True):
            cases.append((f"budget_{corner}{'_retry' if retry else ''}",
                          lambda dut, p=parameters, c=corner, r=retry: case_budget(dut, p, c, r)))
    for corner, parameters in all_parameters.items():
        if corner not in SWEPT_CORNERS:
            continue
        for step in range(-25, 26):
            cases.append((f"tank_{corner}_{step:+d}", lambda dut, p=parameters, c=corner, s=step: case_tank(
                dut, p, s / 1000, f"tank_{c}_{s / 10:+.1f}pct")))
    cases += [
        ("search_fails_fast", lambda dut: case_search_fails(dut, tt, 0.10, "search_fails_fast")),
        ("search_fails_slow", lambda dut: case_search_fails(dut, tt, -0.10, "search_fails_slow")),
        ("band_0", lambda dut: case_rail_band(dut, tt, 0, "band_0")),
        ("band_7", lambda dut: case_rail_band(dut, tt, 7, "band_7")),
    ]
    for offset_mhz in (5, 15, 25, -5, -15, -25):
        cases.append((f"railed_{offset_mhz}", lambda dut, o=offset_mhz: case_railed(
            dut, tt, o * 1e6, f"railed_{'short' if o > 0 else 'over'}_{abs(o)}mhz")))
    cases += [
        ("temperature_up", lambda dut: case_temperature(dut, tt, -1, "temperature_slower_tank")),
        ("temperature_down", lambda dut: case_temperature(dut, tt, 1, "temperature_faster_tank")),
    ]
    for when in ("reset", "search", "locked"):
        cases.append((f"fb_low_{when}", lambda dut, w=when: case_fb_static(dut, tt, w, "low", f"fb_low_from_{w}")))
    cases.append(("fb_high_locked", lambda dut: case_fb_static(dut, tt, "locked", "high", "fb_high_from_locked")))
    for step in range(8):
        cases.append((f"fb_phase_{step}", lambda dut, s=step: case_fb_phase(dut, tt, s)))
    cases += [
        ("counts_nearer", lambda dut: case_counts(dut, tt, [0.06] * 8, 4, "counts_253_257_nearer_band")),
        ("counts_step", lambda dut: case_counts(dut, tt, [0.06] * 4 + [0.015] + [0.06] * 3, 3,
                                                 "counts_253_257_band_step")),
        ("counts_phase", lambda dut: case_counts_phase(dut, tt, 8, "counts_254.95_258.45_window_phases")),
        ("duty_offset_plus", lambda dut: case_duty_offset(dut, tt, (1.5, -1.5), "duty_detector_offset_plus")),
        ("duty_offset_minus", lambda dut: case_duty_offset(dut, tt, (-1.5, 1.5), "duty_detector_offset_minus")),
        ("trim_rail_high", lambda dut: case_trim_rail(dut, tt, (56.0, 50.0), "trim_failed_high_rail")),
        ("trim_rail_low", lambda dut: case_trim_rail(dut, tt, (50.0, 44.0), "trim_failed_low_rail")),
        ("trim_failed_detection", lambda dut: case_trim_after_failed_detection(dut, tt)),
        ("trim_band_step", lambda dut: case_trim_after_band_step(dut, tt)),
        ("registers", lambda dut: case_registers(dut, tt)),
        ("manual", lambda dut: case_manual(dut, tt)),
        ("mode_change", lambda dut: case_mode_change(dut, tt)),
        ("soft_reset", lambda dut: case_soft_reset(dut, tt)),
        ("soft_reset_manual", lambda dut: case_soft_reset_locked(dut, tt, True)),
        ("soft_reset_automatic", lambda dut: case_soft_reset_locked(dut, tt, False)),
    ]

    # Second rate
    cases += groups["cold_start_rate2"] + groups["relock"]
    for corner, parameters in all_parameters.items():
        cases += [
            (f"rate_rewrite_{corner}", lambda dut, p=parameters, c=corner: case_rewrite(dut, p, c)),
            (f"moved_reference_{corner}", lambda dut, p=parameters, c=corner: case_moved_reference(dut, p, c)),
            (f"rate_before_start_{corner}", lambda dut, p=parameters, c=corner: case_rate_before_start(dut, p, c)),
            (f"stored_band_misses_{corner}", lambda dut, p=parameters, c=corner: case_stored_band_misses(dut, p, c)),
        ]
        for when in ("search", "trim", "relock"):
            cases.append((f"rate_write_in_{when}_{corner}",
                          lambda dut, p=parameters, c=corner, w=when: case_rate_write_in(dut, p, c, w)))
        for rate in (0, 1):
            cases.append((f"restored_at_power_up_rate{rate}_{corner}",
                          lambda dut, p=parameters, c=corner, r=rate: case_restored_at_power_up(dut, p, c, r)))
        for offset in (0.10, -0.10):
            cases.append((f"search_fails_rate2_{'fast' if offset > 0 else 'slow'}_{corner}",
                          lambda dut, p=parameters, c=corner, o=offset: case_search_fails_rate2(dut, p, c, o)))
        for persistent in (False, True):
            cases.append((f"failed_restore_{'twice' if persistent else 'once'}_{corner}",
                          lambda dut, p=parameters, c=corner, t=persistent: case_failed_restore(dut, p, c, t)))
    cases += [
        ("detect_cycles_rate0", lambda dut: case_detect_cycles(dut, tt, 0)),
        ("detect_cycles_rate1", lambda dut: case_detect_cycles(dut, tt, 1)),
        ("registers_rate", lambda dut: case_registers_rate(dut, tt)),
    ]
    if selected != "all":
        wanted = set(selected.split(","))
        cases = [entry for entry in cases if entry[0] in wanted]
    return cases


@cocotb.test()
async def logic_bench(dut):
    paths = json.loads(os.environ["LOGIC_PARAMETERS"])
    all_parameters = {corner: json.loads(Path(path).read_text()) for corner, path in paths.items()}
    results_path = Path(os.environ["LOGIC_RESULTS"])
    results = []
    await harness.start_clock(dut)
    watch = harness.TrimWatch(dut)

    for name, run in plan(all_parameters, os.environ.get("LOGIC_CASES", "all")):
        moves = watch.moves
        try:
            outcome = await run(dut)
            case = outcome[0] if isinstance(outcome, tuple) else outcome
        except Exception:
            case = Case(name)
            case.check(False, traceback.format_exc(limit=3).replace("\n", " | "))
        errors = harness.stop_all()
        case.check(not errors, f"the plant stopped: {'; '.join(errors)}")
        moves = watch.moves - moves
        case.check(moves == 0, f"trim codes moved at {moves} clk edges while locked")
        results.append(dict(case=case.name, passed=case.passed, notes=case.notes, figures=case.figures,
                            simulated_us=now_s() * 1e6))
        results_path.write_text(json.dumps(dict(complete=False, cases=results), indent=1))

    results_path.write_text(json.dumps(dict(complete=True, cases=results), indent=1))
