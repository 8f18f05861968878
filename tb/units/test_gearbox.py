# ------------------------------------------------------------------------------
# test_gearbox.py          gearbox unit cases
# ------------------------------------------------------------------------------
import random

import cocotb
import cocotb.utils
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TIME_LIMIT_US = 50
WORD_PS       = 640

# UI j of a beat -> slice pin and bit
BEAT_MAP = (("0", 0), ("1", 0), ("0", 1), ("1", 1), ("0", 2), ("1", 2), ("0", 3), ("1", 3))


def level(handle):
    value = handle.value
    assert value.is_resolvable, f"{handle._path} is {value}"
    return int(value)


def pins(beat):
    """Phase 0 and phase 1 nibbles of an 8-bit beat, bit j = UI j."""
    nibbles = {"0": 0, "1": 0}
    for ui, (phase, bit) in enumerate(BEAT_MAP):
        nibbles[phase] |= (beat >> ui & 1) << bit
    return nibbles["0"], nibbles["1"]


def word_of(beats):
    return sum(beat << (8 * index) for index, beat in enumerate(beats))


class Stream:
    """Beats driven on falling edges; the beats each rising edge captured since reset release."""

    def __init__(self, dut, data, errors):
        self.dut = dut
        self.data = data
        self.errors = errors
        self.index = 0
        self.captured = []
        self.driven = None
        self.task = None
        self.clock = None

    def drive(self):
        data0, data1 = pins(self.data[self.index])
        err0, err1 = pins(self.errors[self.index])
        self.dut.data0.value = data0
        self.dut.data1.value = data1
        self.dut.err0.value = err0
        self.dut.err1.value = err1
        self.driven = (self.data[self.index], self.errors[self.index])
        self.index += 1

    async def run(self):
        while True:
            await RisingEdge(self.dut.clk_word)
            if level(self.dut.rst_n) == 1:
                self.captured.append(self.driven)
            await FallingEdge(self.dut.clk_word)
            self.drive()

    def stop(self):
        self.task.cancel()
        self.clock.stop()


async def start(dut, data, errors, offset):
    """Reset held over 3 + offset beats of the stream, then released on a falling edge."""
    dut.rst_n.value = 0
    for name in ("data0", "data1", "err0", "err1"):
        getattr(dut, name).value = 0
    dut.clk_word.value = 0
    await Timer(WORD_PS, unit="ps")
    assert level(dut.clk_div4) == 0
    assert level(dut.word_valid) == 0
    assert level(dut.data_word) == 0 and level(dut.err_word) == 0

    clock = Clock(dut.clk_word, WORD_PS, unit="ps")
    clock.start(start_high=False)
    stream = Stream(dut, data, errors)
    await FallingEdge(dut.clk_word)
    stream.drive()
    for _ in range(3 + offset):
        await FallingEdge(dut.clk_word)
        assert level(dut.clk_div4) == 0, "clk_div4 ran in reset"
        stream.drive()
    dut.rst_n.value = 1
    stream.task = cocotb.start_soon(stream.run())
    stream.clock = clock
    return stream


async def collect(dut, count):
    """Words at the clk_div4 rising edges, with their valid flags and clk_word edge numbers."""
    words = []
    edges = 0

    async def count_edges():
        nonlocal edges
        while True:
            await RisingEdge(dut.clk_word)
            edges += 1

    counter = cocotb.start_soon(count_edges())
    while len(words) < count:
        await RisingEdge(dut.clk_div4)
        edge = edges
        await FallingEdge(dut.clk_word)
        words.append((edge, level(dut.word_valid), level(dut.data_word), level(dut.err_word)))
    counter.cancel()
    return words


def random_beats(seed, count):
    generator = random.Random(seed)
    return [generator.randrange(256) for _ in range(count)]


# ------------------------------------------------------------------------------
# Beat map
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def every_bit_of_the_beat_map(dut):
    """A single one walks over the 8 UI of a beat, on data and error pins apart, into every word bit."""
    data = [1 << (index // 4 % 8) for index in range(64)] + [0] * 16
    errors = [1 << ((index // 4 + 5) % 8) for index in range(64)] + [0] * 16
    stream = await start(dut, data, errors, 0)
    words = await collect(dut, 14)

    seen_data = 0
    seen_errors = 0
    valid = [row for row in words if row[1]]
    assert len(valid) >= 10
    for number, (_, _, data_word, err_word) in enumerate(valid):
        beats = stream.captured[3 + 4 * number: 7 + 4 * number]
        assert data_word == word_of([beat[0] for beat in beats]), f"word {number}: data {data_word:08x}"
        assert err_word == word_of([beat[1] for beat in beats]), f"word {number}: errors {err_word:08x}"
        seen_data |= data_word
        seen_errors |= err_word
    assert seen_data == 0xFFFF_FFFF, f"data bits never set: {~seen_data & 0xFFFF_FFFF:08x}"
    assert seen_errors == 0xFFFF_FFFF, f"error bits never set: {~seen_errors & 0xFFFF_FFFF:08x}"
    stream.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def single_ui_positions(dut):
    """A one at UI j of the first beat of a word lands on word bit j, for data0 and data1 pins alike."""
    for ui in range(8):
        data = [0] * 6 + [1 << ui] + [0] * 13
        errors = [0] * 6 + [0x80 >> ui] + [0] * 13
        stream = await start(dut, data, errors, 0)
        words = await collect(dut, 4)
        hits = [(data_word, err_word) for _, valid, data_word, err_word in words if valid and (data_word or err_word)]
        assert hits == [(1 << ui, 0x80 >> ui)], f"UI {ui}: {[(hex(d), hex(e)) for d, e in hits]}"
        stream.stop()


# ------------------------------------------------------------------------------
# Words from a known stream
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def words_at_every_start_phase(dut):
    """Contiguous words from a random stream for each of the four beat offsets of reset release."""
    for offset in range(4):
        data = random_beats(10 + offset, 160)
        errors = random_beats(20 + offset, 160)
        stream = await start(dut, data, errors, offset)
        words = await collect(dut, 30)

        # clk_div4 rises on clk_word edges 2, 6, 10 after release
        assert [row[0] for row in words[:3]] == [2, 6, 10], f"offset {offset}: edges {[row[0] for row in words[:3]]}"
        assert [row[1] for row in words] == [0, 0] + [1] * 28, f"offset {offset}: valid {[row[1] for row in words]}"
        first = stream.captured[0][0]
        assert first == data[3 + offset], f"offset {offset}: first captured beat"
        for number, (_, _, data_word, err_word) in enumerate(words[2:]):
            beats = stream.captured[3 + 4 * number: 7 + 4 * number]
            assert data_word == word_of([beat[0] for beat in beats]), f"offset {offset}, word {number}"
            assert err_word == word_of([beat[1] for beat in beats]), f"offset {offset}, word {number}"
        stream.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def first_word_after_reset(dut):
    """Nothing valid before the first whole word, which holds beats 4 to 7 after release; again after a reset."""
    data = [0xA0 + index for index in range(40)]
    errors = [0x50 + index for index in range(40)]
    for attempt in range(2):
        stream = await start(dut, data, errors, attempt)
        words = await collect(dut, 4)
        assert [row[1] for row in words] == [0, 0, 1, 1]
        assert words[0][2:] == (0, 0), "word before any load is not the reset value"
        assert words[1][2] == word_of([0] + [beat[0] for beat in stream.captured[0:3]])
        assert words[2][2] == word_of([beat[0] for beat in stream.captured[3:7]])
        assert words[2][3] == word_of([beat[1] for beat in stream.captured[3:7]])

        # asynchronous reset while running
        await FallingEdge(dut.clk_word)
        await Timer(WORD_PS // 4, unit="ps")
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        assert level(dut.clk_div4) == 0
        assert level(dut.word_valid) == 0
        assert level(dut.data_word) == 0 and level(dut.err_word) == 0
        stream.stop()


@cocotb.test(timeout_time=TIME_LIMIT_US, timeout_unit="us")
async def hold_register_steady_at_clk_div4_rise(dut):
    """The word holding register never changes in the time step in which clk_div4 rises."""
    data = random_beats(30, 120)
    errors = random_beats(31, 120)
    stream = await start(dut, data, errors, 1)
    changes = set()
    rises = set()

    async def watch(signal, times):
        while True:
            await signal.value_change
            times.add(cocotb.utils.get_sim_time("ps"))

    async def watch_rises():
        while True:
            await RisingEdge(dut.clk_div4)
            rises.add(cocotb.utils.get_sim_time("ps"))

    watchers = [cocotb.start_soon(watch(dut.data_hold, changes)), cocotb.start_soon(watch(dut.err_hold, changes)),
                cocotb.start_soon(watch(dut.hold_valid, changes)), cocotb.start_soon(watch_rises())]
    await collect(dut, 24)
    for watcher in watchers:
        watcher.cancel()
    assert len(rises) >= 24 and len(changes) >= 20
    assert not changes & rises, f"hold register changed as clk_div4 rose at {sorted(changes & rises)} ps"
    stream.stop()
