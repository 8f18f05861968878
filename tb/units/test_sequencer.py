# ------------------------------------------------------------------------------
# test_sequencer.py        sequencer states, time-outs and the clean-word count
# ------------------------------------------------------------------------------
import cocotb
from cocotb.triggers import FallingEdge

from loop_slices import bring_up

RESET, OFFSET_CAL, CTLE_SWEEP, ADAPT, CHECK, READY, FAILED = range(7)
NAMES = ("RESET", "OFFSET_CAL", "CTLE_SWEEP", "ADAPT", "CHECK", "READY", "FAILED")
CLEAN_WORDS = 2048
OUTPUTS = ("cal_start", "sweep_start", "lms_load", "lms_enable", "mute", "checker_enable", "reseed", "ready",
           "timeout")


def limits(offset_cal=16, ctle_sweep=60, adapt=32, check=48):
    return offset_cal | ctle_sweep << 8 | adapt << 16 | check << 24


async def start(dut, limit_word=None):
    await bring_up(dut, restart=0, limits=limits() if limit_word is None else limit_word, skip_cal=0,
                   skip_sweep=0, cal_done=0, cal_fail=0, sweep_done=0, sweep_fail=0, settled=0, word_valid=0,
                   prbs_locked=0, prbs_error=0)


class Slice:
    """Stand-in for the loops and the checker. Each loop finishes a set number of cycles after its start; done
    stays until the next start, as the loops hold it. The checker locks a set number of words after it is enabled
    and judges every word."""

    def __init__(self, dut, cal_cycles=40, sweep_cycles=60, settle_cycles=30, lock_words=20, cal_fail=0,
                 sweep_fail=0, never=None, keeps_lock=False):
        self.dut = dut
        self.cal = self.sweep = self.settle = None
        self.cal_cycles, self.sweep_cycles, self.settle_cycles = cal_cycles, sweep_cycles, settle_cycles
        self.lock_words = lock_words
        self.cal_fail, self.sweep_fail = cal_fail, sweep_fail
        self.never = never
        self.keeps_lock = keeps_lock
        self.words = 0
        self.errors = set()
        self.trace = []

    async def cycle(self):
        dut = self.dut
        outputs = {name: int(getattr(dut, name).value) for name in OUTPUTS}
        state = int(dut.state.value)
        self.trace.append((state, outputs))

        # A loop clears done on the edge that takes its start, so done may still be high in the first cycle
        if outputs["cal_start"]:
            self.cal = 0
        elif self.cal is not None:
            self.cal += 1
            if self.cal == 1:
                dut.cal_done.value = 0
                dut.cal_fail.value = 0
            if self.cal == self.cal_cycles and self.never != OFFSET_CAL:
                dut.cal_done.value = 1
                dut.cal_fail.value = self.cal_fail

        # The LMS adapts inside the sweep, so settled may be high when ADAPT is entered
        if outputs["sweep_start"]:
            self.sweep = 0
        elif self.sweep is not None:
            self.sweep += 1
            if self.sweep == 1:
                dut.sweep_done.value = 0
                dut.sweep_fail.value = 0
            if self.sweep == self.sweep_cycles and self.never != CTLE_SWEEP:
                dut.sweep_done.value = 1
                dut.sweep_fail.value = self.sweep_fail
                dut.settled.value = 1

        if outputs["lms_load"]:
            self.settle = 0
        elif self.settle is not None and outputs["lms_enable"]:
            self.settle += 1
            dut.settled.value = int(self.never != ADAPT and self.settle >= self.settle_cycles)

        if outputs["checker_enable"] and (self.keeps_lock or not outputs["reseed"]):
            self.words += 1
        else:
            self.words = 0
        dut.word_valid.value = 1
        dut.prbs_locked.value = int(self.never != CHECK and self.words > self.lock_words)
        error = self.words in self.errors
        self.errors.discard(self.words)
        dut.prbs_error.value = int(error)
        await FallingEdge(dut.clk)
        return state

    async def run_until(self, states, cycles):
        for _ in range(cycles):
            state = await self.cycle()
            if int(self.dut.state.value) in states:
                return
        raise AssertionError(f"still in {NAMES[state]} after {cycles} cycles")

    def cycles_in(self, state):
        return sum(1 for entry in self.trace if entry[0] == state)


# ------------------------------------------------------------------------------
# Normal path
# ------------------------------------------------------------------------------

@cocotb.test()
async def normal_path_reaches_ready(dut):
    await start(dut)
    assert int(dut.state.value) == RESET
    slice_ = Slice(dut)
    await slice_.run_until({READY}, 6000)
    for _ in range(100):
        await slice_.cycle()
    assert int(dut.state.value) == READY and dut.ready.value == 1 and dut.timeout.value == 0

    visited = [state for state, _ in slice_.trace]
    order = [state for index, state in enumerate(visited) if index == 0 or visited[index - 1] != state]
    assert order == [RESET, OFFSET_CAL, CTLE_SWEEP, ADAPT, CHECK, READY]
    assert slice_.cycles_in(RESET) == 16

    # Outputs by state
    for state, outputs in slice_.trace:
        assert outputs["mute"] == int(state in (RESET, OFFSET_CAL))
        assert outputs["lms_enable"] == int(state in (ADAPT, CHECK, READY))
        assert outputs["checker_enable"] == int(state in (CHECK, READY))
        assert outputs["ready"] == int(state == READY)
        assert outputs["reseed"] == 0 and outputs["timeout"] == 0

    # One start pulse on entry to each loop, a load on entry to the sweep and to ADAPT
    pulses = {name: [state for state, outputs in slice_.trace if outputs[name]] for name in
              ("cal_start", "sweep_start", "lms_load")}
    assert pulses == {"cal_start": [OFFSET_CAL], "sweep_start": [CTLE_SWEEP], "lms_load": [CTLE_SWEEP, ADAPT]}

    # Each loop's own time, not a done left from before
    assert slice_.cycles_in(OFFSET_CAL) == slice_.cal_cycles + 1
    assert slice_.cycles_in(CTLE_SWEEP) == slice_.sweep_cycles + 1
    assert slice_.cycles_in(ADAPT) == slice_.settle_cycles + 1

    # Lock after 20 words, then 2048 clean words
    assert slice_.cycles_in(CHECK) in range(20 + CLEAN_WORDS, 20 + CLEAN_WORDS + 4)


@cocotb.test()
async def skips_pass_the_loops(dut):
    await start(dut)
    dut.skip_cal.value = 1
    dut.skip_sweep.value = 1
    slice_ = Slice(dut)
    await slice_.run_until({CHECK}, 400)
    assert slice_.cycles_in(OFFSET_CAL) == 1 and slice_.cycles_in(CTLE_SWEEP) == 1
    assert not any(outputs["cal_start"] or outputs["sweep_start"] for _, outputs in slice_.trace)


# ------------------------------------------------------------------------------
# Time-outs and failures
# ------------------------------------------------------------------------------

@cocotb.test()
async def each_time_out_ends_in_failed(dut):
    for state, field in ((OFFSET_CAL, "offset_cal"), (CTLE_SWEEP, "ctle_sweep"), (ADAPT, "adapt"), (CHECK, "check")):
        # Two units in the state under test, the most elsewhere
        word = limits(**{name: 2 if name == field else 255 for name in ("offset_cal", "ctle_sweep", "adapt", "check")})
        await start(dut, word)
        slice_ = Slice(dut, never=state)
        await slice_.run_until({FAILED}, 8000)
        for _ in range(50):
            await slice_.cycle()
        assert int(dut.state.value) == FAILED and dut.timeout.value == 1 and dut.ready.value == 0
        assert int(dut.timeout_state.value) == state, f"time-out in {NAMES[state]}"
        assert slice_.cycles_in(state) in (128, 129), f"{NAMES[state]} lasted {slice_.cycles_in(state)} cycles"
        assert slice_.cycles_in(READY) == 0


@cocotb.test()
async def time_out_follows_the_limit(dut):
    for units in (1, 3):
        await start(dut, limits(offset_cal=units))
        slice_ = Slice(dut, never=OFFSET_CAL)
        await slice_.run_until({FAILED}, 1000)
        assert slice_.cycles_in(OFFSET_CAL) in (64 * units, 64 * units + 1)


@cocotb.test()
async def loop_failures_end_at_once(dut):
    for state, flags in ((OFFSET_CAL, {"cal_fail": 1}), (CTLE_SWEEP, {"sweep_fail": 1})):
        await start(dut)
        slice_ = Slice(dut, **flags)
        await slice_.run_until({FAILED}, 2000)
        assert int(dut.timeout_state.value) == state and dut.timeout.value == 1
        finished = slice_.cal_cycles if state == OFFSET_CAL else slice_.sweep_cycles
        assert slice_.cycles_in(state) in (finished + 1, finished + 2)


# ------------------------------------------------------------------------------
# CHECK and restart
# ------------------------------------------------------------------------------

@cocotb.test()
async def error_in_check_reseeds_and_counts_again(dut):
    await start(dut, limits(check=255))
    slice_ = Slice(dut)
    slice_.errors = {1000}
    await slice_.run_until({READY}, 8000)
    reseeds = [index for index, (_, outputs) in enumerate(slice_.trace) if outputs["reseed"]]
    assert len(reseeds) == 1
    after = len(slice_.trace) - reseeds[0]
    # Relock after 20 words, then the whole count again
    assert after in range(20 + CLEAN_WORDS, 20 + CLEAN_WORDS + 5)


@cocotb.test()
async def error_restarts_the_count_while_lock_holds(dut):
    await start(dut, limits(check=255))
    slice_ = Slice(dut, keeps_lock=True)
    slice_.errors = {1000}
    await slice_.run_until({READY}, 8000)
    reseeds = [index for index, (_, outputs) in enumerate(slice_.trace) if outputs["reseed"]]
    assert len(reseeds) == 1
    assert len(slice_.trace) - reseeds[0] in range(CLEAN_WORDS, CLEAN_WORDS + 3)


@cocotb.test()
async def restart_returns_to_reset(dut):
    await start(dut)
    slice_ = Slice(dut)
    await slice_.run_until({READY}, 6000)
    for source in (READY, ADAPT, FAILED):
        if source == ADAPT:
            await slice_.run_until({ADAPT}, 400)
        if source == FAILED:
            dut.limits.value = limits(adapt=1)
            slice_.never = ADAPT
            await slice_.run_until({FAILED}, 600)
            assert dut.timeout.value == 1
        await FallingEdge(dut.clk)
        dut.restart.value = 1
        await FallingEdge(dut.clk)
        dut.restart.value = 0
        assert int(dut.state.value) == RESET and dut.timeout.value == 0 and int(dut.timeout_state.value) == 0

    # The loops still hold done from the last run; it is ignored until their start has been seen
    dut.limits.value = limits()
    slice_ = Slice(dut)
    await slice_.run_until({READY}, 6000)
    assert slice_.cycles_in(OFFSET_CAL) >= slice_.cal_cycles
