# ------------------------------------------------------------------------------
# test_reset_sync.py       reset synchroniser unit cases
# ------------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

TIME_LIMIT_US = 20
PERIOD_PS     = 640


def level(handle):
    value = handle.value
    assert value.is_resolvable, f"{handle._path} is {value}"
    return int(value)


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def asserts_without_a_clock(dut):
    """Output low as soon as the input falls, with the clock stopped."""
    dut.clk.value = 0
    dut.rst_n_in.value = 1
    await Timer(100, unit="ps")
    dut.rst_n_in.value = 0
    await Timer(1, unit="ps")
    assert level(dut.rst_n_out) == 0
    await Timer(5000, unit="ps")
    assert level(dut.rst_n_out) == 0


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def releases_on_the_second_edge(dut):
    """Release after exactly two rising edges, never one."""
    dut.rst_n_in.value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
    for _ in range(4):
        await FallingEdge(dut.clk)
        assert level(dut.rst_n_out) == 0
    dut.rst_n_in.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert level(dut.rst_n_out) == 0, "released on the first edge"
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert level(dut.rst_n_out) == 1, "not released on the second edge"
    for _ in range(8):
        await FallingEdge(dut.clk)
        assert level(dut.rst_n_out) == 1


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def asserts_between_edges(dut):
    """A short pulse between two edges asserts at once and releases two edges later."""
    dut.rst_n_in.value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.rst_n_in.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)
    assert level(dut.rst_n_out) == 1

    await RisingEdge(dut.clk)
    await Timer(PERIOD_PS // 4, unit="ps")
    dut.rst_n_in.value = 0
    await Timer(10, unit="ps")
    assert level(dut.rst_n_out) == 0, "assertion waited for a clock edge"
    dut.rst_n_in.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert level(dut.rst_n_out) == 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert level(dut.rst_n_out) == 1
