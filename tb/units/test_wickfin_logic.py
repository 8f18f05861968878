# ------------------------------------------------------------------------------
# test_wickfin_logic.py    top: reset, code multiplexers and register words
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from logic_bus import (BITS, CK0_PS, CODES, CTRL, ERRORS, INPUTS, LIMITS, OFFSET_CAL, OUTPUTS,  # noqa: E402
                       OVERRIDE, RESET, STATUS, TRIMS, level, read, signed, start, write)
from logic_bus import unknown_bits as unknown_outputs  # noqa: E402

TIME_LIMIT_US = 50
TARGET_RESET  = 36
RESET_CYCLES  = 16


def unknown_bits(dut):
    return unknown_outputs(dut, ("clk_word", *OUTPUTS))


def code(value, width=7):
    return value & ((1 << width) - 1)


def clamp(value):
    return max(-64, min(63, value))


class Nets:
    """Internal nets of the top, forced and released together."""

    def __init__(self, dut):
        self.top = dut.receiver_logic
        self.forced = set()

    def force(self, **values):
        for name, value in values.items():
            getattr(self.top, name).value = Force(value)
            self.forced.add(name)

    def release(self):
        for name in self.forced:
            getattr(self.top, name).value = Release()
        self.forced.clear()


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def reset_with_clk_word_stopped(dut):
    """Every output known from the assertion of rst_n on; clk_word stops in reset; RESET leads to OFFSET_CAL."""
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    clock = Clock(dut.ck0, CK0_PS, unit="ps")
    clock.start()
    for _ in range(16):
        await Timer(250, unit="ps")
        assert unknown_bits(dut) == 0
        assert level(dut.clk_word) == 0 and level(dut.clk_logic) == 0
        assert level(dut.state) == RESET
        assert (level(dut.vga_code), level(dut.tap), level(dut.tap_sign)) == (0, 0, 0)

    dut.rst_n.value = 1
    edges = 0
    entered = None
    while edges < 200:
        await RisingEdge(dut.clk_logic)
        edges += 1
        assert unknown_bits(dut) == 0
        state = level(dut.state)
        if state != RESET and entered is None:
            entered = (edges, state)
    assert entered is not None and entered[1] == OFFSET_CAL, f"left RESET into {entered}"
    assert RESET_CYCLES <= entered[0] <= RESET_CYCLES + 4, f"RESET lasted {entered[0]} clk_logic cycles"

    # reset again while running: outputs known and muted with clk_word stopped
    await Timer(300, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert unknown_bits(dut) == 0
    assert level(dut.clk_word) == 0 and level(dut.state) == RESET
    clock.stop()


# ------------------------------------------------------------------------------
# Code multiplexers
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def error_trims_saturate(dut):
    """Error trims are cal + target, or cal + level while scanning, clipped to 63, and the bare cal codes while
    calibration runs; data trims are the cal codes."""
    clock = await start(dut)
    nets = Nets(dut)
    cases = [  # cal_e0, cal_e1, target, scanning, level
        (-64, -63, 0, 0, 0), (-64, -20, 127, 0, 0), (-20, 30, 44, 0, 0), (19, 20, 44, 0, 0),
        (63, 62, 1, 0, 0), (-1, 5, 0, 0, 0), (-64, 0, 44, 1, 63), (10, -30, 44, 1, 53), (0, -64, 127, 1, 0),
        (-5, 40, 12, 1, 23),
    ]
    for number, (cal_e0, cal_e1, target, scanning, scan_level) in enumerate(cases):
        await write(dut, CTRL, target << 8)
        nets.force(cal_e0=code(cal_e0), cal_e1=code(cal_e1), cal_d0=code(number - 30), cal_d1=code(21 - number),
                   scanning=scanning, scan_level=scan_level, cal_busy=0)
        await FallingEdge(dut.clk_logic)
        offset = scan_level if scanning else target
        expected = (clamp(cal_e0 + offset), clamp(cal_e1 + offset))
        found = (signed(level(dut.trim_e0)), signed(level(dut.trim_e1)))
        assert found == expected, f"case {number}: {found}, expected {expected}"
        assert (signed(level(dut.trim_d0)), signed(level(dut.trim_d1))) == (number - 30, 21 - number)
        trims = await read(dut, TRIMS)
        assert trims == (code(expected[1]) << 24 | code(expected[0]) << 16 | code(21 - number) << 8
                         | code(number - 30)), f"case {number}: TRIMS {trims:08x}"

    # calibrating: the error slicers sit at their own trial codes
    for scanning in (0, 1):
        nets.force(cal_e0=code(-17), cal_e1=code(23), scanning=scanning, scan_level=40, cal_busy=1)
        await FallingEdge(dut.clk_logic)
        assert (signed(level(dut.trim_e0)), signed(level(dut.trim_e1))) == (-17, 23), f"scanning {scanning}"
    nets.release()
    clock.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def gain_tap_and_ctle(dut):
    """Mute zeroes gain and tap; tap is |w| and tap_sign is 1 for w >= 0; the CTLE code follows the sweep."""
    clock = await start(dut)
    nets = Nets(dut)
    for mute, vga, weight, ctle in ((1, 17, 9, 3), (0, 17, 9, 3), (0, 1, -9, 15), (0, 31, 0, 0), (0, 5, 63, 7),
                                    (0, 6, -63, 8), (1, 31, -63, 12)):
        nets.force(mute=mute, lms_vga=vga, lms_tap=code(weight), sweep_ctle=ctle)
        await FallingEdge(dut.clk_logic)
        expected = (0, 0, 0) if mute else (vga, abs(weight), int(weight >= 0))
        found = (level(dut.vga_code), level(dut.tap), level(dut.tap_sign))
        assert found == expected, f"mute {mute}, vga {vga}, w {weight}: {found}"
        assert level(dut.ctle_code) == ctle
        codes = await read(dut, CODES)
        assert codes == expected[2] << 24 | expected[1] << 16 | ctle << 8 | expected[0], f"CODES {codes:08x}"
    nets.release()
    clock.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def gain_above_the_ceiling_never_ends_adaptation(dut):
    """ADAPT ends only on a settled loop whose gain has stayed at code 28 or lower since the LMS was loaded, or
    is held by an override."""
    clock = await start(dut)
    nets = Nets(dut)
    cases = (  # gain codes in turn, settled, override, expected
        ((28,), 1, 0, 1), ((29,), 1, 0, 0), ((31,), 1, 0, 0), ((20,), 0, 0, 0), ((5,), 1, 0, 1),
        ((31,), 1, 0b0001, 1), ((27, 29, 27), 1, 0, 0), ((27, 28, 27), 1, 0, 1))
    for gains, settled, override, expected in cases:
        await write(dut, OVERRIDE, 20 << 8 | override)
        nets.force(lms_load=1, settled=0, lms_vga=gains[0])
        await FallingEdge(dut.clk_logic)
        nets.force(lms_load=0)
        for gain in gains:
            nets.force(lms_vga=gain)
            await FallingEdge(dut.clk_logic)
        nets.force(settled=settled)
        await FallingEdge(dut.clk_logic)
        assert level(dut.receiver_logic.adapted) == expected, f"gains {gains}, settled {settled}, override {override}"
    nets.release()
    clock.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def overrides_replace_the_codes(dut):
    """OVERRIDE replaces the codes and TRIMS written over the bus stand in for the calibration codes, the error
    slicers still at their target above them; mute still wins over gain and tap."""
    clock = await start(dut)
    nets = Nets(dut)
    nets.force(mute=0, lms_vga=20, lms_tap=code(-12), sweep_ctle=4, cal_d0=code(3), cal_d1=code(-3),
               cal_e0=code(40), cal_e1=code(41), scanning=0, cal_busy=0)
    await write(dut, TRIMS, code(-7) << 24 | code(63) << 16 | code(-64) << 8 | code(11))
    assert (level(dut.trim_d0), level(dut.trim_e0)) == (3, 63), "trims changed without their override"

    for weight, tap, sign in ((-5, 5, 0), (5, 5, 1), (0, 0, 1), (-64, 63, 0), (63, 63, 1)):
        await write(dut, OVERRIDE, code(weight) << 24 | 9 << 16 | 27 << 8 | 0b1111)
        await FallingEdge(dut.clk_logic)
        assert (level(dut.vga_code), level(dut.tap), level(dut.tap_sign)) == (27, tap, sign), f"w {weight}"
        assert level(dut.ctle_code) == 9
        assert [signed(level(getattr(dut, name))) for name in ("trim_d0", "trim_d1", "trim_e0", "trim_e1")] == \
            [11, -64, 63, -7 + TARGET_RESET]
        assert await read(dut, CODES) == sign << 24 | tap << 16 | 9 << 8 | 27

    # one override at a time
    for bits, expected in ((0b0001, (27, 12, 0, 4, 3)), (0b0010, (20, 12, 0, 9, 3)), (0b0100, (20, 5, 0, 4, 3)),
                           (0b1000, (20, 12, 0, 4, 11))):
        await write(dut, OVERRIDE, code(-5) << 24 | 9 << 16 | 27 << 8 | bits)
        await FallingEdge(dut.clk_logic)
        found = (level(dut.vga_code), level(dut.tap), level(dut.tap_sign), level(dut.ctle_code),
                 signed(level(dut.trim_d0)))
        assert found == expected, f"override bits {bits:04b}: {found}"

    nets.force(mute=1)
    await write(dut, OVERRIDE, code(-5) << 24 | 9 << 16 | 27 << 8 | 0b1111)
    await FallingEdge(dut.clk_logic)
    assert (level(dut.vga_code), level(dut.tap), level(dut.tap_sign)) == (0, 0, 0)
    assert level(dut.ctle_code) == 9
    nets.release()
    clock.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def status_and_counters(dut):
    """STATUS, ERRORS and BITS carry their sources at the documented bits."""
    clock = await start(dut)
    nets = Nets(dut)
    nets.force(cal_failed=0b0101, best_score=0xA7, best_code=0xC, prbs_locked=1, settled=0, cal_fail=1,
               timeout_state=0b011, timeout=1, ready=0, state=0b110, error_count=0x1234_5678,
               bit_count=0x9ABC_DEF0)
    await FallingEdge(dut.clk_logic)
    status = await read(dut, STATUS)
    assert status == 0b0101 << 24 | 0xA7 << 16 | 0xC << 12 | 1 << 10 | 1 << 8 | 0b011 << 5 | 1 << 4 | 0b110, \
        f"STATUS {status:08x}"
    nets.force(cal_failed=0b1010, prbs_locked=0, settled=1, cal_fail=0, timeout_state=0b100, timeout=0, ready=1,
               state=0b101)
    await FallingEdge(dut.clk_logic)
    status = await read(dut, STATUS)
    assert status == 0b1010 << 24 | 0xA7 << 16 | 0xC << 12 | 1 << 9 | 0b100 << 5 | 1 << 3 | 0b101, \
        f"STATUS {status:08x}"
    assert await read(dut, ERRORS) == 0x1234_5678
    assert await read(dut, BITS) == 0x9ABC_DEF0
    assert await read(dut, CTRL) == TARGET_RESET << 8
    nets.release()
    clock.stop()
