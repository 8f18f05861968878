# ------------------------------------------------------------------------------
# test_wickfin.py          wickfin_logic trained on the link model
# ------------------------------------------------------------------------------
import json
import os
import pickle
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [path for path in (str(ROOT), str(ROOT / "benches")) if path not in sys.path]
from model import bitlink, channel, link, reach  # noqa: E402
from logic_bus import (ADAPT, BITS, CHECK, CK0_PS, CODES, CTLE_SWEEP, CTRL, ERRORS, FAILED,  # noqa: E402
                       OFFSET_CAL, OVERRIDE, READY, RESET, STATES, STATUS, TRIMS, level, read, signed, start,
                       unknown_bits, write)

# ------------------------------------------------------------------------------
# Slice and logic constants
# ------------------------------------------------------------------------------
MAX_BITS          = 200_000             # model bits of one training, from its reset or restart
TEST_LIMIT_US     = 40                  # simulated time a test may take, a guard against hangs
CHECK_BITS        = 65_536
AFTER_READY_WORDS = 64
EYE_SHARE         = 0.9                 # chosen CTLE eye against the best
TRIM_SLACK        = 1.0                 # codes
TAP_SLACK         = 5.0                 # tap LSBs, sign-sign dither and its bias under crosstalk
SKIPPED_UI        = 64                  # a skipped state lasts one clk_logic cycle

TRIM_PINS = ("trim_d0", "trim_d1", "trim_e0", "trim_e1")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@dataclass
class Case:
    pattern:    str = "prbs7"
    prbs31:     bool = False
    offsets:    tuple = (0.0, 0.0, 0.0, 0.0)     # V, d0 d1 e0 e1
    host:       float | str | None = None        # m of host trace, a channel of the reach file, or None
    amplitude:  float = link.AMPLITUDE           # V, open-circuit differential drive of a one
    seed:       int = 1
    expect:     tuple = (READY,)                 # READY, or the states whose time-out may end the case
    reference:  bool = False                     # judge the CTLE code against the model's eyes
    stuck_in:   int | None = None                # driver stuck at zero from this state on
    failed:     int | None = None                # STATUS failed-slicer bits expected


CASES = {
    "train_at_corner":    Case(),
    "nominal":            Case(offsets=(+0.012, -0.018, +0.007, -0.025), seed=1, reference=True),
    "nominal_seed2":      Case(offsets=(-0.021, +0.009, +0.016, -0.004), seed=2, reference=True),
    "nominal_seed3":      Case(offsets=(+0.003, +0.024, -0.013, +0.019), seed=3, reference=True),
    "prbs31":             Case(pattern="prbs31", prbs31=True, offsets=(-0.006, 0.011, 0.0, -0.015), seed=4),
    "offset_beyond_trim": Case(offsets=(0.0, 0.0, 0.0, +0.180), expect=(OFFSET_CAL,), failed=0b1000),
    "beyond_reach":       Case(host=0.60, expect=(CTLE_SWEEP, ADAPT, CHECK)),
    "far_beyond_reach":   Case(host=1.00, expect=(CTLE_SWEEP, ADAPT, CHECK)),
    "reach_inside":       Case(host="reach_inside", offsets=(-0.010, +0.015, -0.020, +0.006), seed=7,
                               reference=True),
    "reach_beyond":       Case(host="reach_beyond", seed=8, expect=(CTLE_SWEEP, ADAPT, CHECK)),
    "driver_stuck":       Case(pattern="zeros", expect=(CTLE_SWEEP,)),
    "stuck_at_zero":      Case(stuck_in=CHECK, expect=(CHECK,)),
    "prbs_mismatch":      Case(pattern="prbs31", prbs31=False, expect=(CHECK,)),
    "reset_mid_adaptation": Case(seed=5),
    "register_override":  Case(seed=6),
}


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
def receiver():
    path = os.environ.get("WICKFIN_RECEIVER")
    if not path or not Path(path).is_file():
        raise RuntimeError(f"WICKFIN_RECEIVER names no file: {path!r}")
    with open(path, "rb") as handle:
        return pickle.load(handle)


def results_folder():
    folder = Path(os.environ.get("WICKFIN_RESULTS", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def reach_channels():
    path = os.environ.get("WICKFIN_REACH")
    if not path or not Path(path).is_file():
        raise RuntimeError(f"WICKFIN_REACH names no file: {path!r}")
    return json.loads(Path(path).read_text())["cases"]


def host_of(case):
    """m of host trace, or None for the nominal channel."""
    if isinstance(case.host, str):
        return float(reach_channels()[case.host]["host_m"])
    return case.host


def sections_of(case):
    host = host_of(case)
    return channel.SECTIONS if host is None else reach.with_host_trace(host)


# ------------------------------------------------------------------------------
# Slice on the link model
# ------------------------------------------------------------------------------
@dataclass
class Trace:
    rows:    list = field(default_factory=list)     # (ui, state, vga, ctle, tap, tap_sign, trims...)
    entered: dict = field(default_factory=dict)     # state -> UI of first entry
    ready:   bool = False


class Slice:
    """The slice as the logic sees it: one beat of the model per clk_word."""

    def __init__(self, dut, model, case):
        self.dut = dut
        self.model = model
        self.case = case
        self.trace = Trace()
        self.done = Event()
        self.stuck = False
        self.last = None
        self.begin = 0

    def restart(self):
        """A new training: its trace and its bit count start here."""
        self.trace = Trace()
        self.last = None
        self.begin = self.model.ui

    def codes(self):
        dut = self.dut
        trims = tuple(signed(level(getattr(dut, name)), 7) for name in TRIM_PINS)
        return bitlink.SliceCodes(vga=level(dut.vga_code), ctle=level(dut.ctle_code), tap=level(dut.tap),
                                  tap_sign=level(dut.tap_sign), trims=trims)

    def record(self, state, codes):
        row = (self.model.ui, state, codes.vga, codes.ctle, codes.tap, codes.tap_sign, *codes.trims)
        if self.last is None or row[1:] != self.last[1:]:
            self.trace.rows.append(row)
            self.last = row
        self.trace.entered.setdefault(state, self.model.ui)
        if state == READY:
            self.trace.ready = True

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_word)
            state = level(dut.state)
            codes = self.codes()
            self.record(state, codes)
            if self.case.stuck_in is not None and state == self.case.stuck_in:
                self.stuck = True
            data0, data1, err0, err1 = self.model.beat(codes)
            if self.stuck:
                data0 = data1 = err0 = err1 = 0
            dut.data0.value = data0
            dut.data1.value = data1
            dut.err0.value = err0
            dut.err1.value = err1
            if state in (READY, FAILED) or self.model.ui - self.begin >= MAX_BITS:
                self.done.set()


# ------------------------------------------------------------------------------
# One training run
# ------------------------------------------------------------------------------
async def train(dut, name, case, before=None, during=None):
    """Run case to its end and return its outcome; before and during are coroutines of the case."""
    rx = receiver()
    model = bitlink.BitLink(rx, sections=sections_of(case), pattern=case.pattern, offsets=case.offsets,
                            seed=case.seed, amplitude=case.amplitude)
    await start(dut)
    slice_ = Slice(dut, model, case)
    cocotb.start_soon(slice_.run())

    # settings, then a restart so that training begins with them
    if case.prbs31:
        await write(dut, CTRL, (await read(dut, CTRL)) | 1)
    if before is not None:
        await before(dut)
    await write(dut, CTRL, (await read(dut, CTRL)) | 0b10)
    slice_.restart()
    if during is not None:
        await during(dut, slice_)
    await slice_.done.wait()

    if level(dut.state) == READY:
        for _ in range(AFTER_READY_WORDS):
            await RisingEdge(dut.clk_logic)
    registers = {label: await read(dut, address) for label, address in
                 (("ctrl", CTRL), ("codes", CODES), ("trims", TRIMS), ("status", STATUS), ("errors", ERRORS),
                  ("bits", BITS))}
    codes = slice_.codes()
    return outcome(name, rx, case, slice_, codes, registers)


def outcome(name, rx, case, slice_, codes, registers):
    status = registers["status"]
    entered = slice_.trace.entered
    settle = ready = None
    if ADAPT in entered and CHECK in entered:
        settle = (entered[CHECK] - entered[ADAPT]) * link.UI * 1e6
    if READY in entered:
        ready = (entered[READY] - slice_.begin) * link.UI * 1e6
    sections = sections_of(case)
    return {
        "case": name, "corner": rx.corner, "ui": slice_.model.ui, "training_ui": slice_.model.ui - slice_.begin,
        "state": STATES[status & 7], "ready_seen": slice_.trace.ready,
        "timeout": bool(status >> 4 & 1), "timeout_state": STATES[status >> 5 & 7],
        "failed_slicers": status >> 24 & 0xF, "best_code": status >> 12 & 0xF, "best_score": status >> 16 & 0xFF,
        "codes": {"vga": codes.vga, "ctle": codes.ctle, "tap": codes.tap, "tap_sign": codes.tap_sign,
                  "trim_d0": codes.trims[0], "trim_d1": codes.trims[1], "trim_e0": codes.trims[2],
                  "trim_e1": codes.trims[3]},
        "registers": registers, "target_codes": registers["ctrl"] >> 8 & 0x7F,
        "errors": registers["errors"], "bits": registers["bits"],
        "entered_ui": {STATES[state]: ui for state, ui in entered.items()},
        "settle_us": settle, "ready_us": ready,
        "host_m": host_of(case), "loss_db": reach.loss_db(sections),
        "trace": slice_.trace.rows,
    }


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
def judge(rx, case, result):
    """Failed checks of one case, as sentences."""
    failures = []
    if case.expect == (READY,):
        if result["state"] != "READY":
            failures.append(f"ended in {result['state']} (time-out in {result['timeout_state']}), not READY")
            return failures
        if result["errors"] != 0:
            failures.append(f"{result['errors']} errors counted in READY")
        if result["bits"] < CHECK_BITS:
            failures.append(f"only {result['bits']} bits checked")
        failures += judge_codes(rx, case, result)
    else:
        expected = [STATES[state] for state in case.expect]
        if result["ready_seen"]:
            failures.append("READY was reached")
        if not (result["state"] == "FAILED" and result["timeout"] and result["timeout_state"] in expected):
            failures.append(f"ended in {result['state']} with time-out {result['timeout']} in "
                            f"{result['timeout_state']}, not a time-out in {' or '.join(expected)}")
        if case.failed is not None and result["failed_slicers"] != case.failed:
            failures.append(f"failed slicers {result['failed_slicers']:04b}, not {case.failed:04b}")
    return failures


def judge_codes(rx, case, result):
    failures = []
    codes = result["codes"]

    # trims against the offsets they cancel; the error slicers sit at the target
    lsb = rx.slicer_lsb
    for index, name in enumerate(TRIM_PINS):
        ideal = -(case.offsets[index] + rx.slicer_zero) / lsb
        if name.startswith("trim_e"):
            ideal += result["target_codes"]
        if abs(codes[name] - ideal) > TRIM_SLACK:
            failures.append(f"{name} = {codes[name]}, ideal {ideal:.2f}")

    # tap against the first post-cursor at the model's sampling instant for these codes
    sections = sections_of(case)
    time, response = link.pulse(rx, link.Codes(codes["vga"], codes["ctle"]), sections=sections)
    lags, cursors = link.cursors(time, response, link.one_tap_eye(rx, time, response).centre)
    post = float(cursors[lags == 1][0])
    settled = float(link.tap_settling(rx, [1])[0])
    residual = post + link.tap_step(rx, codes["tap"], codes["tap_sign"]) * settled
    result["model_post_mv"] = post * 1e3
    result["tap_residual_mv"] = residual * 1e3
    if abs(residual) > TAP_SLACK * rx.tap_lsb:
        failures.append(f"tap {codes['tap']} sign {codes['tap_sign']} leaves {residual * 1e3:.2f} mV of h1 "
                        f"{post * 1e3:.2f} mV")

    # CTLE code against the model's eye at every code
    if case.reference:
        target = result["target_codes"] * abs(lsb)
        eyes = {code: trial.eye.height for code, trial in link.ctle_reference(rx, target, sections).items()}
        best = max(eyes.values())
        result["reference_eye_mv"] = {str(code): height * 1e3 for code, height in eyes.items()}
        result["chosen_eye_share"] = eyes[codes["ctle"]] / best
        if eyes[codes["ctle"]] < EYE_SHARE * best:
            failures.append(f"CTLE code {codes['ctle']} eye {eyes[codes['ctle']] * 1e3:.1f} mV is under "
                            f"{EYE_SHARE:.0%} of the best {best * 1e3:.1f} mV")
    return failures


def finish(rx, case, result):
    result["failures"] = judge(rx, case, result)
    path = results_folder() / f"{result['case']}.json"
    path.write_text(json.dumps(result, indent=1, default=float))
    assert not result["failures"], "; ".join(result["failures"])


async def run_case(dut, name, before=None, during=None):
    case = CASES[name]
    result = await train(dut, name, case, before, during)
    finish(receiver(), case, result)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def train_at_corner(dut):
    await run_case(dut, "train_at_corner")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def nominal(dut):
    await run_case(dut, "nominal")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def nominal_seed2(dut):
    await run_case(dut, "nominal_seed2")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def nominal_seed3(dut):
    await run_case(dut, "nominal_seed3")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def prbs31(dut):
    await run_case(dut, "prbs31")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def offset_beyond_trim(dut):
    await run_case(dut, "offset_beyond_trim")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def beyond_reach(dut):
    await run_case(dut, "beyond_reach")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def far_beyond_reach(dut):
    await run_case(dut, "far_beyond_reach")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def reach_inside(dut):
    await run_case(dut, "reach_inside")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def reach_beyond(dut):
    await run_case(dut, "reach_beyond")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def stuck_at_zero(dut):
    await run_case(dut, "stuck_at_zero")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def prbs_mismatch(dut):
    await run_case(dut, "prbs_mismatch")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def driver_stuck(dut):
    await run_case(dut, "driver_stuck")


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def reset_mid_adaptation(dut):
    """Reset while the sweep adapts: clk_word stops, outputs stay known, and training starts again."""
    seen = {}

    async def during(dut, slice_):
        while level(dut.state) != CTLE_SWEEP:
            if slice_.done.is_set():
                return
            await RisingEdge(dut.clk_logic)
        for _ in range(100):
            await RisingEdge(dut.clk_logic)
        dut.rst_n.value = 0
        await Timer(20, unit="ns")
        seen["unknown"] = unknown_bits(dut)
        seen["state"] = level(dut.state)
        seen["codes"] = (level(dut.vga_code), level(dut.tap))
        slice_.restart()
        dut.rst_n.value = 1

    await run_case(dut, "reset_mid_adaptation", during=during)
    assert seen, "the sweep was never reached, so no reset was applied"
    assert seen["unknown"] == 0, f"{seen['unknown']} unknown output bits in reset"
    assert seen["state"] == RESET and seen["codes"] == (0, 0), f"in reset: state {seen['state']}, codes {seen['codes']}"


@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def register_override(dut):
    """A CTLE code written over the sweep is applied and read back; a held gain code stays."""
    forced_ctle = 11

    async def before(dut):
        await write(dut, OVERRIDE, (forced_ctle << 16) | 0b0010)

    await run_case(dut, "register_override", before=before)
    assert level(dut.ctle_code) == forced_ctle
    entered = json.loads((results_folder() / "register_override.json").read_text())["entered_ui"]
    assert entered["ADAPT"] - entered["CTLE_SWEEP"] <= SKIPPED_UI, f"the sweep ran: {entered}"

    held = level(dut.vga_code) + 2
    await write(dut, OVERRIDE, (forced_ctle << 16) | (held << 8) | 0b0011)
    for _ in range(64):
        await RisingEdge(dut.clk_logic)
    assert level(dut.vga_code) == held
    codes = await read(dut, CODES)
    assert codes & 0x1F == held and codes >> 8 & 0xF == forced_ctle
    assert codes >> 16 & 0x3F == level(dut.tap) and codes >> 24 & 1 == level(dut.tap_sign)
    trims = await read(dut, TRIMS)
    for index, name in enumerate(TRIM_PINS):
        assert trims >> (8 * index) & 0x7F == level(getattr(dut, name))


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=TEST_LIMIT_US, timeout_unit="us")
async def reset_unknowns(dut):
    """Every output bit known from reset on, with clk_word stopped in reset, and training leaves RESET."""
    for name in ("data0", "data1", "err0", "err1", "reg_write", "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    Clock(dut.ck0, CK0_PS, unit="ps").start()
    unknown = 0
    samples = 0
    for _ in range(8):
        await Timer(500, unit="ps")
        unknown += unknown_bits(dut)
        samples += 1
    stopped = str(dut.clk_word.value) == "0"
    dut.rst_n.value = 1
    reached = False
    for _ in range(256):
        await RisingEdge(dut.clk_word)
        unknown += unknown_bits(dut)
        samples += 1
        reached |= str(dut.state.value) == format(OFFSET_CAL, "03b")
    (results_folder() / "reset_unknowns.json").write_text(json.dumps(
        {"case": "reset_unknowns", "unknown_outputs": unknown, "samples": samples, "clk_word_stopped": stopped,
         "reached_offset_cal": reached}))
    assert stopped, "clk_word ran while rst_n was low"
    assert unknown == 0, f"{unknown} unknown output bits after reset"
    assert reached, "the sequencer never reached OFFSET_CAL"
