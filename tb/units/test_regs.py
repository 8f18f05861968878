# ------------------------------------------------------------------------------
# test_regs.py             register bank unit cases
# ------------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TIME_LIMIT_US = 20
PERIOD_PS     = 2560
FULL          = 0xFFFF_FFFF
CTRL, OVERRIDE, CODES, TRIMS, STATUS, ERRORS, BITS, LIMITS = range(8)

TARGET_RESET    = 36
LIMITS_RESET    = 40 << 24 | 32 << 16 | 60 << 8 | 16
OVERRIDE_FIELDS = 0x7F0F_1F0F
TRIMS_FIELDS    = 0x7F7F_7F7F

# distinct words on the read-only inputs, so that a swapped address shows
INPUTS = {"codes": 0x0123_4567, "trims": 0x1A2B_3C4D, "status": 0x0F1E_2D3C, "errors": 0x5566_7788,
          "bits": 0x99AA_BBCC}
READ_ONLY = {CODES: "codes", TRIMS: "trims", STATUS: "status", ERRORS: "errors", BITS: "bits"}


def level(handle):
    value = handle.value
    assert value.is_resolvable, f"{handle._path} is {value}"
    return int(value)


def outputs(dut):
    return {name: level(getattr(dut, name)) for name in
            ("prbs31", "restart", "target", "override", "trims_override", "limits")}


RESET_OUTPUTS = {"prbs31": 0, "restart": 0, "target": TARGET_RESET, "override": 0, "trims_override": 0,
                 "limits": LIMITS_RESET}


async def start(dut):
    """Clock running, reset released, bus idle; returns at a falling edge."""
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    for name, value in INPUTS.items():
        getattr(dut, name).value = value
    await Timer(PERIOD_PS // 2, unit="ps")
    clock = Clock(dut.clk, PERIOD_PS, unit="ps")
    clock.start(start_high=False)
    await FallingEdge(dut.clk)
    assert level(dut.reg_rdata) == 0
    assert outputs(dut) == RESET_OUTPUTS
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    return clock


async def write(dut, address, value):
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def read(dut, address):
    dut.reg_addr.value = address
    await FallingEdge(dut.clk)
    return level(dut.reg_rdata)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def reset_values(dut):
    clock = await start(dut)
    assert await read(dut, CTRL) == TARGET_RESET << 8
    assert await read(dut, OVERRIDE) == 0
    assert await read(dut, LIMITS) == LIMITS_RESET
    for address, name in READ_ONLY.items():
        assert await read(dut, address) == INPUTS[name], f"address {address}"
    clock.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def read_back(dut):
    """Every writable field reads back; unmapped bits read zero; the outputs follow."""
    clock = await start(dut)
    await write(dut, CTRL, FULL & ~0b10)
    assert await read(dut, CTRL) == 0x7F01
    assert outputs(dut)["prbs31"] == 1 and outputs(dut)["target"] == 0x7F
    await write(dut, CTRL, 37 << 8)
    assert await read(dut, CTRL) == 37 << 8
    assert outputs(dut)["prbs31"] == 0 and outputs(dut)["target"] == 37

    await write(dut, OVERRIDE, FULL)
    assert await read(dut, OVERRIDE) == OVERRIDE_FIELDS
    assert outputs(dut)["override"] == OVERRIDE_FIELDS
    value = 0x5A << 24 | 0xB << 16 | 0x13 << 8 | 0b1010
    await write(dut, OVERRIDE, value)
    assert await read(dut, OVERRIDE) == value
    assert outputs(dut)["override"] == value

    await write(dut, TRIMS, FULL)
    assert outputs(dut)["trims_override"] == TRIMS_FIELDS
    assert await read(dut, TRIMS) == INPUTS["trims"], "TRIMS reads the applied trims, not the override"
    await write(dut, TRIMS, 0x4000_7F3F)
    assert outputs(dut)["trims_override"] == 0x4000_7F3F

    for value in (0x0102_0304, 0xFFEE_DDCC):
        await write(dut, LIMITS, value)
        assert await read(dut, LIMITS) == value
        assert outputs(dut)["limits"] == value
    clock.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def read_data_is_registered(dut):
    """reg_rdata shows the word at reg_addr one clock later and holds between edges."""
    clock = await start(dut)
    dut.reg_addr.value = ERRORS
    await RisingEdge(dut.clk)
    await Timer(10, unit="ps")
    assert level(dut.reg_rdata) == INPUTS["errors"]
    dut.reg_addr.value = BITS
    await Timer(PERIOD_PS // 4, unit="ps")
    assert level(dut.reg_rdata) == INPUTS["errors"], "read data followed the address between edges"
    await RisingEdge(dut.clk)
    await Timer(10, unit="ps")
    assert level(dut.reg_rdata) == INPUTS["bits"]
    dut.bits.value = 0x0BAD_F00D
    await Timer(PERIOD_PS // 4, unit="ps")
    assert level(dut.reg_rdata) == INPUTS["bits"]
    await RisingEdge(dut.clk)
    await Timer(10, unit="ps")
    assert level(dut.reg_rdata) == 0x0BAD_F00D
    await FallingEdge(dut.clk)
    clock.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def restart_pulse(dut):
    """CTRL bit 1 gives one restart cycle, reads 0, and a write without it gives none."""
    clock = await start(dut)
    await write(dut, CTRL, 1 | 50 << 8)
    assert outputs(dut)["restart"] == 0

    dut.reg_addr.value = CTRL
    dut.reg_wdata.value = 0b11 | 50 << 8
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0
    pulse = [outputs(dut)["restart"]]
    for _ in range(4):
        await FallingEdge(dut.clk)
        pulse.append(outputs(dut)["restart"])
    assert pulse == [1, 0, 0, 0, 0]
    assert await read(dut, CTRL) == 1 | 50 << 8

    # held write: one pulse a write cycle, none with reg_write low
    dut.reg_wdata.value = 0b10
    dut.reg_write.value = 0
    await FallingEdge(dut.clk)
    assert outputs(dut)["restart"] == 0
    await write(dut, OVERRIDE, 0b10)
    assert outputs(dut)["restart"] == 0
    clock.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def read_only_words(dut):
    """Writes to CODES, STATUS, ERRORS and BITS change nothing; each reads its own input."""
    clock = await start(dut)
    before = outputs(dut)
    for address in (CODES, STATUS, ERRORS, BITS):
        await write(dut, address, FULL)
    assert outputs(dut) == before
    for address, name in READ_ONLY.items():
        assert await read(dut, address) == INPUTS[name], f"address {address}"
    assert await read(dut, CTRL) == TARGET_RESET << 8
    assert await read(dut, OVERRIDE) == 0
    assert await read(dut, LIMITS) == LIMITS_RESET
    clock.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def reset_while_running(dut):
    """Reset returns every register to its reset value without a clock edge."""
    clock = await start(dut)
    await write(dut, CTRL, 0x3F01)
    await write(dut, OVERRIDE, FULL)
    await write(dut, TRIMS, FULL)
    await write(dut, LIMITS, 0x0102_0304)
    await read(dut, LIMITS)
    clock.stop()
    await Timer(PERIOD_PS, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert outputs(dut) == RESET_OUTPUTS
    assert level(dut.reg_rdata) == 0
