# ------------------------------------------------------------------------------
# logic_bus.py             tb_top clocks, reset and register bus
# ------------------------------------------------------------------------------
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

CK0_PS = 160                    # 6.25 GHz half-rate clock

RESET, OFFSET_CAL, CTLE_SWEEP, ADAPT, CHECK, READY, FAILED = range(7)
STATES = ("RESET", "OFFSET_CAL", "CTLE_SWEEP", "ADAPT", "CHECK", "READY", "FAILED")
CTRL, OVERRIDE, CODES, TRIMS, STATUS, ERRORS, BITS, LIMITS = range(8)

OUTPUTS = ("clk_logic", "vga_code", "ctle_code", "tap", "tap_sign", "trim_d0", "trim_d1", "trim_e0", "trim_e1",
           "word", "word_valid", "reg_rdata", "ready", "timeout", "state")
INPUTS = ("data0", "data1", "err0", "err1", "reg_write", "reg_addr", "reg_wdata")


def level(handle):
    """Integer value of a signal; an X or Z bit fails."""
    value = handle.value
    assert value.is_resolvable, f"{handle._path} is {value}"
    return int(value)


def signed(value, width=7):
    return value - (1 << width) if value >> (width - 1) else value


def unknown_bits(dut, names=OUTPUTS):
    """X and Z bits over the named signals."""
    return sum(1 for name in names for bit in str(getattr(dut, name).value) if bit not in "01")


async def start(dut):
    """Inputs at 0, ck0 running, reset held 4 ns with clk_word stopped, then released; returns at a clk_logic
    falling edge with its clock."""
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    clock = Clock(dut.ck0, CK0_PS, unit="ps")
    clock.start()
    await Timer(4, unit="ns")
    dut.rst_n.value = 1
    await FallingEdge(dut.clk_logic)
    return clock


async def write(dut, address, value):
    """One register write, taken on the next rising edge of clk_logic."""
    await FallingEdge(dut.clk_logic)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk_logic)
    dut.reg_write.value = 0


async def read(dut, address):
    """One register read; reg_rdata follows reg_addr one rising edge later."""
    await FallingEdge(dut.clk_logic)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk_logic)
    await FallingEdge(dut.clk_logic)
    return level(dut.reg_rdata)
