# ------------------------------------------------------------------------------
# test_ami.py              IBIS-AMI receiver model, its tables and lane view
# ------------------------------------------------------------------------------
import ctypes
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT), str(ROOT / "ami")]
import gen_tables  # noqa: E402
from model import ami_view, channel, eye, link, reach, stimulus  # noqa: E402
from model.receiver import CTLE_CODES, VGA_CODES, Curve, MeasurementError  # noqa: E402
from wickfin import lane  # noqa: E402

UI       = link.UI
SOURCE   = ROOT / "ami" / "wickfin_rx.cpp"
AMI_FILE = ROOT / "ami" / "wickfin_rx.ami"
TABLES   = ROOT / "ami" / "wickfin_rx_tables.h"
KIT      = ami_view.LIBRARY

# test tables: 10 ps samples, flat transfers up to their Nyquist frequency, curves linear to +-1 V
STEP      = 10e-12
PER_UI    = 8
LATENCY   = 4 * 100         # samples, 1 ns per block
TAP_LSB   = 1e-3
TAP_DELAY = 10e-12
TAP_TAU   = 1e-12


class StubPin:
    """50 ohm per leg in parallel with 250 fF per leg, differential."""
    def zin(self, freq):
        return 2 / (1 / 50 + 2j * np.pi * np.asarray(freq) * 250e-15)


# ------------------------------------------------------------------------------
# Test tables and libraries
# ------------------------------------------------------------------------------
def flat_receiver(corner="tt"):
    """Receiver-like blocks: frontend[v] = (v + 1) / 32, ctle1[c] = ctle2[c] = (c + 1) / 16, summer 1.

    Every curve is linear with unit slope, the summer's clipped at +-1 V.
    """
    freq = np.linspace(50e9 / 16, 50e9, 16)
    ones = np.ones(freq.size, complex)
    linear = Curve(np.linspace(-10, 10, 81), np.linspace(-10, 10, 81))
    clipped = Curve(np.linspace(-10, 10, 81), np.clip(np.linspace(-10, 10, 81), -1, 1))
    return SimpleNamespace(
        corner=corner, freq=freq,
        frontend={code: ones * (code + 1) / 32 for code in VGA_CODES},
        ctle1={code: ones * (code + 1) / 16 for code in CTLE_CODES},
        ctle2={code: ones * (code + 1) / 16 for code in CTLE_CODES},
        summer=ones.copy(),
        curve_frontend={code: linear for code in VGA_CODES},
        curve_ctle1=linear, curve_ctle2=linear, curve_summer=clipped,
        tap_lsb=TAP_LSB, tap_sign_factor=-1, tap_delay=TAP_DELAY, tap_tau=TAP_TAU, slicer_noise=1e-3,
        slicer_lsb=1e-3)


DEFAULTS = {"vga": 31, "ctle": 15, "tap": 0, "tap_sign": 0}


@pytest.fixture(scope="module")
def flat_kit(tmp_path_factory):
    return ami_view.build_kit(flat_receiver(), DEFAULTS, tmp_path_factory.mktemp("ami_flat"), "test tables")


@pytest.fixture(scope="module")
def flat_library(flat_kit):
    return flat_kit.library


@pytest.fixture(scope="module")
def kit():
    if not KIT.is_file():
        pytest.fail(f"{KIT.relative_to(ROOT)} is missing; make ami builds it")
    return KIT


class Raw:
    """The three AMI functions of a library, called directly."""

    def __init__(self, library):
        self.library = ctypes.CDLL(str(library))
        self.library.AMI_Init.restype = ctypes.c_long
        self.library.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long,
                                          ctypes.c_double, ctypes.c_double, ctypes.c_char_p,
                                          ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                                          ctypes.POINTER(ctypes.c_char_p)]
        self.library.AMI_GetWave.restype = ctypes.c_long
        self.library.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long,
                                             ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_char_p),
                                             ctypes.c_void_p]
        self.library.AMI_Close.restype = ctypes.c_long
        self.library.AMI_Close.argtypes = [ctypes.c_void_p]
        self.handle = None

    def init(self, parameters, columns, step=STEP, ui=UI):
        columns = np.atleast_2d(np.asarray(columns, float))
        matrix = (ctypes.c_double * columns.size)(*columns.reshape(-1))
        out, message, handle = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
        status = self.library.AMI_Init(matrix, columns.shape[1], columns.shape[0] - 1, step, ui, parameters,
                                       ctypes.byref(out), ctypes.byref(handle), ctypes.byref(message))
        self.handle = handle
        result = np.array(matrix[:]).reshape(columns.shape)
        return status, result, (out.value or b"").decode(), (message.value or b"").decode()

    def get_wave(self, wave):
        buffer = (ctypes.c_double * len(wave))(*wave)
        clocks = (ctypes.c_double * (len(wave) // 2 + 8))()
        out = ctypes.c_char_p()
        status = self.library.AMI_GetWave(buffer, len(wave), clocks, ctypes.byref(out), self.handle)
        times = np.array(clocks[:])
        return status, np.array(buffer[:]), times[:np.flatnonzero(times == -1)[0]]

    def close(self):
        if self.handle:
            self.library.AMI_Close(self.handle)
            self.handle = None


def parameters(vga=31, ctle=15, tap=0, tap_sign=0, adapt=False, tx_swing=0.8):
    return (f"(wickfin_rx (adapt {adapt})(tx_swing {tx_swing})(vga_code {vga})(ctle_code {ctle})(tap_code {tap})"
            f"(tap_sign {tap_sign}))").encode()


def smooth_impulse(count=1024, peak=0.2):
    """A smooth impulse response (1/s) whose pulse over one UI peaks near peak volts."""
    n = np.arange(count)
    shape = np.exp(-0.5 * ((n - 120) / 6.0) ** 2) - 0.3 * np.exp(-0.5 * ((n - 150) / 10.0) ** 2)
    return shape / (shape.sum() * STEP) * peak


# ------------------------------------------------------------------------------
# Init on known tables
# ------------------------------------------------------------------------------
def test_flat_tables_give_back_the_impulse_delayed_by_the_latency(flat_library):
    model = Raw(flat_library)
    impulse = smooth_impulse()
    aggressor = np.roll(impulse, 40) * -0.3
    status, result, out, message = model.init(parameters(), [impulse, aggressor])
    model.close()
    assert status == 1, message
    assert float(re.search(r"\(latency ([^)]+)\)", out).group(1)) == pytest.approx(LATENCY * STEP, rel=1e-12)
    for column, given in zip(result, (impulse, aggressor)):
        expected = np.concatenate((np.zeros(LATENCY), given[:-LATENCY]))
        assert np.max(np.abs(column - expected)) < 1e-9 * np.max(np.abs(given))


@pytest.mark.parametrize("vga, ctle, gain", [(31, 15, 1.0), (15, 15, 0.5), (31, 7, 0.25), (15, 7, 0.125),
                                             (7, 3, 0.25 * 0.25 * 0.25)])
def test_codes_pick_their_own_transfers(flat_library, vga, ctle, gain):
    model = Raw(flat_library)
    impulse = smooth_impulse()
    status, result, _, message = model.init(parameters(vga, ctle), impulse)
    model.close()
    assert status == 1, message
    assert result[0][LATENCY + 120] == pytest.approx(gain * impulse[120], rel=1e-9)


@pytest.mark.parametrize("tx_swing, gain", [(1.0, 1.0), (1.6, 0.75), (2.0, 0.625)])
@pytest.mark.parametrize("size", [1.0, 0.01])
def test_init_gain_is_the_chord_of_a_clipping_curve_at_the_swing(flat_library, tx_swing, gain, size):
    # One UI of pulse, which peaks the step response, over a tail that brings a steady stream to a quarter
    # of it. Init scales the step's peak to tx_swing / 2 = s, so the summer (clipped at +-1 V) sees a stream
    # at -s / 4 and an isolated one rising 2 s from it: the chord is 1 to s = 0.5, 1.2 / 1.6 at 0.8 and
    # 1.25 / 2 at 1, whatever the size of the given impulse.
    impulse = np.zeros(1024)
    impulse[100:100 + PER_UI] = size / (PER_UI * STEP)
    impulse[100 + PER_UI:300 + PER_UI] = -0.75 * size / (200 * STEP)
    model = Raw(flat_library)
    status, result, _, message = model.init(parameters(tx_swing=tx_swing), impulse)
    model.close()
    assert status == 1, message
    assert f"summer {gain:.4f}" in message
    assert result[0][LATENCY + 100] == pytest.approx(gain * impulse[100], rel=1e-9)


@pytest.mark.parametrize("text", [b"(wickfin_rx (adapt False)(tx_swing 0.8))", b"(wickfin_rx (tx_swing 0.8))"])
def test_init_is_linear_in_the_impulse(flat_library, text):
    # a pulse that drives the clipping summer hard at 1, far below it at 0.01, were the gains taken from it
    impulse = smooth_impulse(peak=3.0)
    results = []
    for size in (1.0, 0.8, 0.1, 0.01):
        model = Raw(flat_library)
        status, result, out, message = model.init(text, size * impulse)
        model.close()
        assert status == 1, message
        results.append((result[0] / size, out))
    for result, out in results[1:]:
        assert np.max(np.abs(result - results[0][0])) < 1e-6 * np.max(np.abs(results[0][0]))
        assert out == results[0][1]


def test_kit_init_is_linear_through_pyibisami(kit):
    impulse = ami_view.victim_impulse(StubPin(), link.STEP)
    areas, outputs = [], []
    for size in (1.0, 0.8, 0.1, 0.01):
        model, _, codes = ami_view.initialise(link.Codes(18, 11, 3, 0), StubPin(), link.STEP, kit,
                                              impulse=size * impulse)
        output = np.asarray(model.initOut) / size
        outputs.append(output)
        areas.append(np.sum(output) * link.STEP)
    for output in outputs[1:]:
        assert np.max(np.abs(output - outputs[0])) < 1e-6 * np.max(np.abs(outputs[0]))
    assert areas == pytest.approx([areas[0]] * 4, rel=1e-6)


@pytest.mark.parametrize("tx_swing, tap, cursors", [(0.26, 0, [0, 0.1, 0.03, 0, 0]), (0.26, 30, [0, 0.1, 0, 0, 0]),
                                                     (0.26, 20, [0, 0.1, 0.01, 0, 0]),
                                                     (0.52, 30, [0, 0.1, 0.015, 0, 0])])
def test_tap_enters_the_init_impulse_one_ui_after_the_main_cursor(flat_library, tx_swing, tap, cursors):
    # Pulse 100 mV then 30 mV, so the step peaks at 130 mV. At a swing of 0.26 V the operating copy is the
    # impulse itself and a tap of 30 mV against the last decision cancels the 30 mV; at 0.52 V the copy is
    # twice the impulse and the same tap takes 15 mV off the returned one.
    start = 5
    impulse = np.zeros(800)
    impulse[start] = 0.1 / STEP
    impulse[start + PER_UI] = 0.03 / STEP
    model = Raw(flat_library)
    status, result, _, message = model.init(parameters(tap=tap, tap_sign=1, tx_swing=tx_swing), impulse)
    model.close()
    assert status == 1, message
    pulse = np.convolve(result[0], np.ones(PER_UI))[:result.shape[1]] * STEP
    sampled = (LATENCY + start + 3.5) * STEP
    found = np.interp(sampled + np.arange(-1, 4) * UI, np.arange(pulse.size) * STEP, pulse)
    assert found == pytest.approx(cursors, abs=1e-12)


def test_init_refuses_an_impulse_whose_step_never_rises(flat_library):
    model = Raw(flat_library)
    status, result, _, message = model.init(parameters(), np.zeros(800))
    model.close()
    assert status == 0 and message.startswith("error: ") and "step response" in message


def flat_top_impulse(start=5):
    """Pulse of 100 mV for one UI then 30 mV for the next."""
    impulse = np.zeros(800)
    impulse[start] = 0.1 / STEP
    impulse[start + PER_UI] = 0.03 / STEP
    return impulse


@pytest.mark.parametrize("tap", [0, 30])
def test_clock_is_placed_mid_flat_top_of_a_known_pulse(flat_library, tap):
    # With the tap cancelling h1 the eye is open over the whole scan of 64 instants, so the clock sits at
    # the scan's middle, half a scan step ahead of the flat top's middle. Without it the eye closes
    # first on the early side and the clock moves later.
    model = Raw(flat_library)
    status, _, _, message = model.init(parameters(tap=tap, tap_sign=1, tx_swing=0.26), flat_top_impulse())
    assert status == 1, message
    _, _, clocks = model.get_wave(np.zeros(16 * PER_UI))
    model.close()
    sampled = clocks + UI / 2
    middle = (LATENCY + 5 + 3.5) * STEP
    assert np.diff(clocks) == pytest.approx(UI, rel=1e-12)
    if tap:
        assert (sampled[0] % UI) == pytest.approx((middle - UI / 128) % UI, abs=1e-15)
    else:
        assert middle % UI < sampled[0] % UI < (middle + UI / 8) % UI


@pytest.mark.parametrize("shape, tap", [("flat", 0), ("flat", 30), ("flat", 12), ("smooth", 0), ("smooth", 20)])
def test_clock_is_the_link_models_eye_centre(flat_library, shape, tap):
    # The operating copy is the impulse itself at tx_swing of twice its step's peak, so the held tap
    # acts on the same levels as in link.one_tap_eye.
    impulse = flat_top_impulse() if shape == "flat" else smooth_impulse(peak=0.1)
    swing = 2 * np.max(np.abs(np.cumsum(impulse) * STEP))
    model = Raw(flat_library)
    status, _, _, message = model.init(parameters(tap=tap, tap_sign=1, tx_swing=swing), impulse)
    assert status == 1, message
    _, _, clocks = model.get_wave(np.zeros(16 * PER_UI))
    model.close()
    response = 2 * np.convolve(impulse, np.ones(PER_UI))[:impulse.size] * STEP
    eye = link.one_tap_eye(flat_receiver(), np.arange(impulse.size) * STEP, response, tap, 1)
    assert ((clocks[0] + UI / 2) % UI) == pytest.approx(eye.centre % UI, abs=1e-14)


# ------------------------------------------------------------------------------
# GetWave and the DFE
# ------------------------------------------------------------------------------
def dfe_impulse(h0=0.1, h1=0.03):
    impulse = np.zeros(800)
    impulse[0] = h0 / STEP
    impulse[PER_UI] = h1 / STEP
    return impulse


def dfe_run(library, tap, tap_sign, h0=0.1, h1=0.03, bits=300):
    """Values at the sampling instants and the sent symbols, for a pulse of h0 then h1, one UI each."""
    model = Raw(library)
    status, _, _, message = model.init(parameters(tap=tap, tap_sign=tap_sign), dfe_impulse(h0, h1))
    assert status == 1, message
    symbols = 2.0 * stimulus.prbs7(bits, 0x5A) - 1
    wave = np.repeat(symbols * h0 + np.concatenate(([-1.0], symbols[:-1])) * h1, PER_UI)
    status, out, clocks = model.get_wave(wave)
    model.close()
    assert status == 1
    sampled = clocks + UI / 2
    values = np.interp(sampled, np.arange(out.size) * STEP, out)
    index = np.round((sampled - LATENCY * STEP - 3.5 * STEP + UI / 128) / UI).astype(int)
    keep = (index >= 2) & (index < bits)
    return values[keep], symbols[index[keep]]


def test_tap_of_the_right_sign_cancels_the_post_cursor(flat_library):
    # tap_sign 1 with tap_sign_factor -1 moves the summer against the last decision
    values, symbols = dfe_run(flat_library, tap=30, tap_sign=1)
    assert np.all(np.sign(values) == symbols)
    assert np.max(np.abs(np.abs(values) - 0.1)) < 1e-9


def test_tap_of_the_wrong_sign_doubles_the_post_cursor(flat_library):
    values, symbols = dfe_run(flat_library, tap=30, tap_sign=0)
    assert np.all(np.sign(values) == symbols)
    assert np.max(np.abs(np.abs(values) - 0.1)) == pytest.approx(0.06, abs=1e-9)


def test_tap_at_zero_leaves_the_post_cursor(flat_library):
    values, _ = dfe_run(flat_library, tap=0, tap_sign=1)
    assert np.max(np.abs(np.abs(values) - 0.1)) == pytest.approx(0.03, abs=1e-9)


def test_latches_hold_minus_one_before_the_first_decision(flat_library):
    # the first instant is 3.5 samples in, so the first three samples carry the tap at -1 alone
    model = Raw(flat_library)
    status, _, _, message = model.init(parameters(tap=30, tap_sign=1), dfe_impulse())
    assert status == 1, message
    _, out, _ = model.get_wave(np.zeros(3))
    model.close()
    assert out == pytest.approx([0.03, 0.03, 0.03], abs=1e-12)


def test_decisions_include_the_tap(flat_library):
    # with no signal each decision follows the tap alone, so the two phases' taps flip in turn
    model = Raw(flat_library)
    status, _, _, message = model.init(parameters(tap=30, tap_sign=1), dfe_impulse())
    assert status == 1, message
    _, out, clocks = model.get_wave(np.zeros(12 * PER_UI))
    model.close()
    values = np.interp(clocks + UI / 2, np.arange(out.size) * STEP, out)
    assert values == pytest.approx(0.03 * (-1.0) ** np.arange(values.size), abs=1e-12)


def test_getwave_applies_the_static_curve(flat_library):
    model = Raw(flat_library)
    status, _, _, message = model.init(parameters(), smooth_impulse())
    assert status == 1, message
    _, out, _ = model.get_wave(np.concatenate((np.full(1000, 3.0), np.full(1000, -0.4))))
    model.close()
    assert out[LATENCY + 500] == pytest.approx(1.0, abs=1e-12)
    assert out[LATENCY + 1500] == pytest.approx(-0.4, abs=1e-9)


def pad_like_wave(count, seed=3):
    symbols = 2.0 * stimulus.prbs7(count // 160 + 2, 0x11) - 1
    wave = np.repeat(symbols, 160)[:count] * 0.3
    kernel = np.exp(-np.arange(400) / 60.0)
    return np.convolve(wave, kernel / kernel.sum())[:count] + 0.001 * np.random.default_rng(seed).standard_normal(count)


def test_getwave_in_one_call_equals_getwave_in_many(kit):
    step = link.STEP
    impulse = ami_view.victim_impulse(StubPin(), step)
    wave = pad_like_wave(30000)
    whole, pieces = Raw(kit), Raw(kit)
    for model in (whole, pieces):
        status, _, _, message = model.init(parameters(18, 11, 3, 0), impulse, step=step)
        assert status == 1, message
    _, one, one_clocks = whole.get_wave(wave)
    outs, clocks, first = [], [], 0
    sizes = [1, 7, 64, 65, 159, 160, 161, 1000, 4999, 5120, 1, 2]
    for size in sizes + [wave.size - sum(sizes)]:
        status, out, times = pieces.get_wave(wave[first:first + size])
        assert status == 1
        outs.append(out)
        clocks.append(times)
        first += size
    assert first == wave.size
    whole.close()
    pieces.close()
    assert np.max(np.abs(np.concatenate(outs) - one)) < 1e-9
    assert np.array_equal(np.concatenate(clocks), one_clocks)
    assert one_clocks.size == pytest.approx(wave.size / 160, abs=1)


# ------------------------------------------------------------------------------
# Parameter string
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    b"", b"(", b"wickfin_rx", b"(wickfin_rx", b"()", b"((wickfin_rx))",
    b"(wickfin_rx (vga_code 32))", b"(wickfin_rx (vga_code -1))", b"(wickfin_rx (ctle_code 16))",
    b"(wickfin_rx (tap_code 64))", b"(wickfin_rx (tap_sign 2))", b"(wickfin_rx (vga_code 2.5))",
    b"(wickfin_rx (vga_code abc))", b'(wickfin_rx (vga_code "21"))', b"(wickfin_rx (gain_code 3))",
    b"(wickfin_rx (vga_code 21)(vga_code 20))", b"(wickfin_rx (vga_code 21 22))", b"(wickfin_rx (vga_code))",
    b"(wickfin_rx (Model_Specific (vga_code 21)))", b"(wickfin_rx) (vga_code 21)", b"(wickfin_rx (vga_code 21)",
    b'(wickfin_rx (vga_code "21))', b"(wickfin_rx (vga_code 99999999999))", b"(wickfin_rx (adapt yes))",
    b"(wickfin_rx (adapt 1))", b"(wickfin_rx (tx_swing 5))", b"(wickfin_rx (tx_swing 0))", b"(wickfin_rx (tx_swing abc))",
    b"(wickfin_rx (tx_swing nan))", b"(wickfin_rx (tx_swing 0.8V))", b'(wickfin_rx (tx_swing "0.8"))', None])
def test_garbled_or_out_of_range_parameters_fail(kit, text):
    model = Raw(kit)
    status, result, _, message = model.init(text, smooth_impulse())
    model.close()
    assert status == 0
    assert message.startswith("error: ")
    assert np.array_equal(result[0], smooth_impulse())


@pytest.mark.parametrize("text", [b"(wickfin_rx (adapt False))", b" ( wickfin_rx ( adapt False)( vga_code +21 ) ) ",
                                  b"(wickfin_rx (adapt false)(tx_swing 1.2e0))",
                                  b"(wickfin_rx (tap_sign 1)(tap_code 63)(ctle_code 0)(vga_code 0)(adapt False))",
                                  b"(wickfin_rx\n  (vga_code 31)\n  (adapt False)\n  (ctle_code 15))"])
def test_well_formed_parameters_pass(kit, text):
    model = Raw(kit)
    status, _, _, message = model.init(text, smooth_impulse(), step=link.STEP)
    model.close()
    assert status == 1, message


@pytest.mark.parametrize("step, ui", [(0.0, UI), (-1e-12, UI), (UI, UI), (float("nan"), UI), (STEP, float("inf"))])
def test_bad_sampling_fails(kit, step, ui):
    model = Raw(kit)
    status, _, _, message = model.init(parameters(), smooth_impulse(), step=step, ui=ui)
    model.close()
    assert status == 0 and message.startswith("error: ")


def test_getwave_after_a_failed_init_fails(kit):
    model = Raw(kit)
    status, *_ = model.init(b"(wickfin_rx (vga_code 40))", smooth_impulse())
    assert status == 0
    wave = np.full(100, 0.25)
    status, out, _ = model.get_wave(wave)
    model.close()
    assert status == 0
    assert np.array_equal(out, wave)


# ------------------------------------------------------------------------------
# Kit through pyibisami
# ------------------------------------------------------------------------------
def test_pyibisami_reads_the_parameter_file_and_its_defaults_match_the_tables():
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.parser import parse_ami_file_contents
    errors, warnings, root, _, reserved, _ = parse_ami_file_contents(AMI_FILE.read_text())
    assert errors == [] and warnings == [] and root == "wickfin_rx"
    assert reserved["Init_Returns_Impulse"].pvalue is True and reserved["GetWave_Exists"].pvalue is True
    header = TABLES.read_text()
    defaults = {name: int(value) for name, value in re.findall(r"constexpr int\s+default_(\w+)\s*=\s*(\d+);", header)}
    sent = AMIParamConfigurator(AMI_FILE.read_text()).input_ami_params
    swing = float(re.search(r"constexpr double default_tx_swing\s*=\s*(\S+);", header).group(1))
    assert sent == {"root_name": "wickfin_rx", "adapt": True, "tx_swing": swing, "vga_code": defaults["vga"],
                    "ctle_code": defaults["ctle"], "tap_code": defaults["tap"], "tap_sign": defaults["tap_sign"]}
    assert swing == pytest.approx(0.8, rel=1e-12)
    noise = float(re.search(r"constexpr double slicer_noise\s*=\s*(\S+);", header).group(1))
    assert reserved["Rx_GaussianNoise"].pvalue == pytest.approx(noise, rel=1e-9)


def test_committed_parameter_file_is_the_generators():
    found = gen_tables.read_header(TABLES.read_text())
    receiver = SimpleNamespace(corner=found["corner"], slicer_noise=found["slicer_noise"], tap_lsb=found["tap_lsb"])
    codes = {name: found[f"default_{name}"] for name in ("vga", "ctle", "tap", "tap_sign")}
    assert AMI_FILE.read_text() == gen_tables.ami_text(receiver, codes)


def test_pyibisami_initialises_the_kit_and_reads_its_impulse(kit):
    codes = link.Codes(18, 11, 3, 0)
    model, latency, used = ami_view.initialise(codes, StubPin(), link.STEP, kit)
    assert latency == pytest.approx(4e-9, rel=1e-12)
    assert used == codes
    impulse = np.asarray(model.initOut)
    assert impulse.size == model.row_size and np.all(np.isfinite(impulse))
    time, response = ami_view.init_pulse(codes, library=kit, ibs=StubPin())
    peak = int(np.argmax(response))
    # twice the main cursor, near 107 mV about 2.20 ns after launch at the logic's codes
    assert 2.0e-9 < time[peak] < 2.4e-9
    assert 0.090 < response[peak] < 0.130


def test_init_pulse_is_within_a_few_percent_of_the_getwave_pulse(kit):
    codes = link.Codes(18, 11, 0, 0)
    init_time, init = ami_view.init_pulse(codes, library=kit, ibs=StubPin())
    time, wave = ami_view.pulse(codes, library=kit, ibs=StubPin())
    assert np.max(wave) == pytest.approx(np.max(init), rel=0.05)
    span = (time > time[np.argmax(wave)] - 4 * UI) & (time < time[np.argmax(wave)] + 16 * UI)
    error = np.max(np.abs(np.interp(time[span], init_time, init) - wave[span])) / np.max(wave)
    assert error < 0.06


def test_run_lane_returns_the_grid_and_clocks_one_ui_apart(kit):
    plan = lane.Plan(ui_count=60)
    sent = stimulus.prbs7(plan.ui_count, lane.SENT_STATE)
    time, wave, clocks = ami_view.run_lane(link.Codes(18, 11, 3, 0), sent, plan.start, [], plan.stop,
                                           library=kit, ibs=StubPin())
    assert time[0] == 0 and time[-1] == pytest.approx(plan.stop, abs=link.STEP)
    assert wave.shape == time.shape and np.all(np.isfinite(wave))
    assert np.diff(clocks) == pytest.approx(UI, rel=1e-9)
    assert clocks.size == pytest.approx(plan.stop / UI, abs=1)
    assert np.max(np.abs(wave[time > 3e-9])) > 0.05


def test_missing_library_fails_clearly(tmp_path):
    with pytest.raises(ami_view.AmiError, match="missing"):
        ami_view.initialise(link.Codes(21, 10), StubPin(), link.STEP, tmp_path / "wickfin_rx_x86_64.so")


def test_out_of_range_codes_fail_through_pyibisami(kit):
    with pytest.raises(ami_view.AmiError, match="vga_code 32 is outside"):
        ami_view.initialise(link.Codes(32, 10), StubPin(), link.STEP, kit)


def test_step_that_does_not_divide_the_ui_fails():
    with pytest.raises(ValueError, match="divide the UI"):
        ami_view.samples_per_ui(0.3e-12)


# ------------------------------------------------------------------------------
# Against the link model
# ------------------------------------------------------------------------------
def synthetic_receiver(boost_db=6, gain_db=0):
    """Single-pole front end, CTLE stages with a zero and two poles, tanh curves, 100 ohm || 100 fF input."""
    freq = np.arange(1, 401) * 100e6
    s = 2j * np.pi * freq
    gains = {code: 10 ** ((gain_db - 2.5 - (31 - code) * 0.8) / 20) for code in VGA_CODES}

    def ctle(code):
        boost = 10 ** (code / 15 * boost_db / 20)
        zero = 2 * np.pi * 2e9
        return 1.6 / boost * (1 + s / zero) / (1 + s / (zero * boost)) / (1 + s / (2 * np.pi * 25e9))

    def tanh(gain, limit):
        vin = np.linspace(-0.6, 0.6, 121)
        return Curve(vin, limit * np.tanh(gain * vin / limit))

    quiet = np.full(freq.size, 1e-17)
    zin = 100 / (1 + s * 100 * 100e-15)
    from model.receiver import Receiver
    return Receiver(
        corner="tt", freq=freq, zin={code: zin for code in VGA_CODES},
        frontend={code: gains[code] / (1 + s / (2 * np.pi * 20e9)) for code in VGA_CODES},
        ctle1={code: ctle(code) for code in CTLE_CODES}, ctle2={code: ctle(code) for code in CTLE_CODES},
        summer=1.5 / (1 + s / (2 * np.pi * 15e9)),
        noise_frontend={code: quiet for code in VGA_CODES}, noise_ctle1={code: quiet for code in CTLE_CODES},
        noise_ctle2={code: quiet for code in CTLE_CODES}, noise_summer=quiet,
        curve_frontend={code: tanh(gains[code], 1.0) for code in VGA_CODES},
        curve_ctle1=tanh(1.6, 0.6), curve_ctle2=tanh(1.6, 0.6), curve_summer=tanh(1.5, 0.5),
        tap_lsb=2e-3, tap_sign_factor=-1, tap_delay=20e-12, tap_tau=6e-12, slicer_zero=0.0, slicer_lsb=2e-3,
        slicer_range=(-0.12, 0.12), clk_to_sample=30e-12, slicer_noise=1e-3, tx_rj=0.3e-12, clk_rj=0.3e-12)


class SyntheticPin:
    def zin(self, freq):
        return 100 / (1 + 2j * np.pi * np.asarray(freq) * 100 * 100e-15)


def test_lane_eye_and_pulse_agree_with_the_link_model(tmp_path):
    receiver = synthetic_receiver()
    codes = link.Codes(vga=20, ctle=10, tap=11, tap_sign=1)
    library = ami_view.build_kit(receiver, codes, tmp_path, "test").library
    found = link.place(receiver, codes)
    plan = lane.Plan(ui_count=160, aggressor_phases=found.aggressor_phases)
    sent = stimulus.prbs7(plan.ui_count, lane.SENT_STATE)
    aggressors = [(bits, UI * (1 + ppm), edge)
                  for (*_, ppm), bits, edge in zip(lane.AGGRESSORS, lane.aggressor_bits(plan), lane.aggressor_edges(plan))]
    time, summer0, summer1 = link.simulate(receiver, codes, sent, plan.start, aggressors, plan.stop, found.sample)
    expected = eye.summer_eye(time, summer0, summer1, sent, plan, found.sample)[0]
    time, wave, _ = ami_view.run_lane(codes, sent, plan.start, aggressors, plan.stop, library=library,
                                      ibs=SyntheticPin())
    height, _ = ami_view.lane_eye(time, wave, sent, plan, found.sample)
    assert expected > 0.02
    assert height == pytest.approx(expected, rel=0.01)

    # a long lead of -1 stands in for the link model's circular record ahead of the stream
    pulse_time, response = link.pulse(receiver, codes)
    wave_time, wave = ami_view.pulse(codes, lead=256, library=library, ibs=SyntheticPin())
    at = pulse_time[np.argmax(response)]
    assert np.interp(at, wave_time, wave) == pytest.approx(response.max(), rel=0.005)


# ------------------------------------------------------------------------------
# Adaptation
# ------------------------------------------------------------------------------
NOMINAL     = channel.SECTIONS
SHORT_TRACE = 0.0881        # m of host trace for 8 dB at the Nyquist frequency


@pytest.fixture(scope="module")
def strong_kit(tmp_path_factory):
    """Kit of the synthetic receiver with 18 dB of CTLE boost, enough to move the code with the channel."""
    receiver = synthetic_receiver(boost_db=18, gain_db=8)
    kit = ami_view.build_kit(receiver, link.Codes(20, 10, 0, 0), tmp_path_factory.mktemp("ami_strong"), "test")
    return receiver, kit


def model_choice(receiver, sections):
    """The model's codes by the logic's criteria: gain target, tap on h1 and the CTLE score."""
    target = gen_tables.target_code() * receiver.slicer_lsb
    reference = link.ctle_reference(receiver, target, sections)
    ctle = link.pick_ctle({code: trial.score for code, trial in reference.items()})
    eye = reference[ctle].eye
    return link.Codes(reference[ctle].vga, ctle, eye.tap, eye.tap_sign)


def test_short_trace_is_the_8_db_channel():
    assert reach.loss_db(reach.with_host_trace(SHORT_TRACE)) == pytest.approx(8.0, abs=0.05)
    assert reach.loss_db(NOMINAL) == pytest.approx(16.3, abs=0.1)


def test_adaptation_follows_the_model_and_the_channel(strong_kit):
    receiver, kit = strong_kit
    chosen = {}
    for name, sections in (("nominal", NOMINAL), ("short", reach.with_host_trace(SHORT_TRACE))):
        _, _, used = ami_view.initialise(None, SyntheticPin(), link.STEP, kit.library, sections)
        expected = model_choice(receiver, sections)
        # Init's main cursor runs a few % above the model's, which takes its launch at the pads, not at
        # tx_swing, so the tap may round one code apart
        assert (used.vga, used.ctle, used.tap_sign) == (expected.vga, expected.ctle, expected.tap_sign)
        assert abs(used.tap - expected.tap) <= 1
        chosen[name] = used
    assert chosen["short"].ctle < chosen["nominal"].ctle


def test_adapted_eye_on_the_8_db_channel_agrees_with_the_link_model(strong_kit):
    receiver, kit = strong_kit
    sections = reach.with_host_trace(SHORT_TRACE)
    _, _, codes = ami_view.initialise(None, SyntheticPin(), link.STEP, kit.library, sections)
    found = link.place(receiver, codes, sections)
    plan = lane.Plan(ui_count=160, aggressor_phases=found.aggressor_phases)
    sent = stimulus.prbs7(plan.ui_count, lane.SENT_STATE)
    aggressors = [(bits, UI * (1 + ppm), edge)
                  for (*_, ppm), bits, edge in zip(lane.AGGRESSORS, lane.aggressor_bits(plan), lane.aggressor_edges(plan))]
    time, summer0, summer1 = link.simulate(receiver, codes, sent, plan.start, aggressors, plan.stop, found.sample,
                                           sections=sections)
    expected = eye.summer_eye(time, summer0, summer1, sent, plan, found.sample)[0]
    time, wave, _ = ami_view.run_lane(None, sent, plan.start, aggressors, plan.stop, library=kit.library,
                                      ibs=SyntheticPin(), sections=sections)
    height, _ = ami_view.lane_eye(time, wave, sent, plan, found.sample)
    assert expected > 0.02
    assert height == pytest.approx(expected, rel=0.02)


# Init against the model on the committed tables and pin model at the nominal channel. Both take each CTLE
# code at its own gain code and the highest code within 1 % of the best score, but Init scores the linear
# cascade at its chord gains and sets its levels from tx_swing with the channel's DC loss left out, so its
# main cursors run about 5 % above the model's. The top is flat: on the model ctle 10 to 13 score within
# 0.7 % of the best, and on Init ctle 13 falls 1.1 % below 12, so Init settles on ctle 12 where the model
# takes 13. On the model, Init's codes score 0.7 % above the model's own (inner eye over main cursor) and
# open an eye 5.3 % lower, their main cursor short of the gain loop's target.
ADAPTED_CODES = 1           # CTLE, gain and tap codes, each
ADAPTED_SCORE = link.TIE    # fraction of the model's score at its own codes
ADAPTED_EYE   = 0.06        # fraction of the model's eye at its own codes


def committed_receiver():
    """Receiver of the committed tables, its zin that of the committed pin model at typ, noise quiet."""
    found = gen_tables.read_header(TABLES.read_text())
    freq = found["freq"]
    zin = ami_view.pin_of(ROOT / "ami" / "wickfin_rx.ibs").zin(freq)
    quiet = np.zeros(freq.size)

    def curve(name):
        return Curve(found[name]["vin"], found[name]["vout"])

    from model.receiver import Receiver
    return Receiver(
        corner=found["corner"], freq=freq, zin={code: zin for code in VGA_CODES},
        frontend={code: found["frontend"][code] for code in VGA_CODES},
        ctle1={code: found["ctle1"][code] for code in CTLE_CODES},
        ctle2={code: found["ctle2"][code] for code in CTLE_CODES}, summer=found["summer"],
        noise_frontend={code: quiet for code in VGA_CODES}, noise_ctle1={code: quiet for code in CTLE_CODES},
        noise_ctle2={code: quiet for code in CTLE_CODES}, noise_summer=quiet,
        curve_frontend={code: curve(f"curve_frontend[{code}]") for code in VGA_CODES},
        curve_ctle1=curve("curve_ctle1"), curve_ctle2=curve("curve_ctle2"), curve_summer=curve("curve_summer"),
        tap_lsb=found["tap_lsb"], tap_sign_factor=found["tap_sign_factor"], tap_delay=found["tap_delay"],
        tap_tau=found["tap_tau"], slicer_zero=0.0, slicer_lsb=found["main_target"] / gen_tables.target_code(),
        slicer_range=(-0.12, 0.12), clk_to_sample=30e-12, slicer_noise=found["slicer_noise"],
        tx_rj=0.3e-12, clk_rj=0.3e-12)


def test_committed_receiver_holds_the_tables():
    receiver = committed_receiver()
    text = gen_tables.read_header(TABLES.read_text())
    codes = {name: text[f"default_{name}"] for name in ("vga", "ctle", "tap", "tap_sign")}
    assert gen_tables.largest_difference(TABLES.read_text(), gen_tables.header_text(receiver, codes, "test")) < 1e-8


def test_committed_kit_adapts_as_the_model_does(kit):
    receiver = committed_receiver()
    target = gen_tables.target_code() * receiver.slicer_lsb
    expected = link.find_codes(receiver, target=target)
    _, _, used = ami_view.initialise(None, ami_view.pin_of(ROOT / "ami" / "wickfin_rx.ibs"), link.STEP, kit)
    assert used.tap_sign == expected.tap_sign
    for name in ("ctle", "vga", "tap"):
        assert abs(getattr(used, name) - getattr(expected, name)) <= ADAPTED_CODES, name
    own = expected.figures
    found = link.place(receiver, used).figures
    assert found["ctle_score"] >= (1 - ADAPTED_SCORE) * own["ctle_score"]
    assert found["eye_mv"] >= (1 - ADAPTED_EYE) * own["eye_mv"]


# ------------------------------------------------------------------------------
# Kit from a receiver
# ------------------------------------------------------------------------------
def test_kit_from_a_receiver_builds_and_loads(flat_kit):
    kit = flat_kit
    assert kit.header.parent == kit.library.parent == kit.ami.parent == kit.ibs.parent == kit.folder
    assert "Generated by ami/gen_tables.py" in kit.header.read_text()
    assert "(Default 31)" in kit.ami.read_text() and kit.ibs.read_bytes() == (ROOT / "ami" / "wickfin_rx.ibs").read_bytes()
    assert kit.seconds > 0
    model = Raw(kit.library)
    impulse = smooth_impulse()
    status, result, _, message = model.init(parameters(), impulse)
    model.close()
    assert status == 1, message
    assert result[0][LATENCY + 120] == pytest.approx(impulse[120], rel=1e-9)


def test_corrupted_header_fails_to_build_clearly(tmp_path):
    text = gen_tables.header_text(flat_receiver(), DEFAULTS, "test")
    header = tmp_path / "broken.h"
    header.write_text(text.replace("constexpr double summer[freq_count][2] = {", "constexpr double summer[freq_count][2] = {{"))
    with pytest.raises(ami_view.AmiError, match="does not build from .*broken.h: .*error"):
        ami_view.compile_library(SOURCE, header, tmp_path / "wickfin_rx_x86_64.so")
    assert not (tmp_path / "wickfin_rx_x86_64.so").exists()


def test_tables_difference_is_the_largest_relative_change():
    receiver = flat_receiver()
    text = gen_tables.header_text(receiver, DEFAULTS, "test")
    assert gen_tables.largest_difference(text, text) == 0
    for scale in (1.03, 0.97):
        changed = flat_receiver()
        changed.ctle2 = {code: value * (scale if code == 4 else 1) for code, value in receiver.ctle2.items()}
        fresh = gen_tables.header_text(changed, {"vga": 0, "ctle": 0, "tap": 0, "tap_sign": 1}, "other run")
        assert gen_tables.largest_difference(text, fresh) == pytest.approx(0.03, rel=1e-6)
        assert gen_tables.largest_difference(fresh, text) == pytest.approx(0.03 / scale, rel=1e-6)
    changed = flat_receiver()
    changed.tap_lsb = TAP_LSB * 1.5
    assert gen_tables.largest_difference(text, gen_tables.header_text(changed, DEFAULTS, "x")) == pytest.approx(0.5)


def test_tables_difference_fails_on_unlike_headers():
    text = gen_tables.header_text(flat_receiver(), DEFAULTS, "test")
    with pytest.raises(ValueError, match="corner"):
        gen_tables.largest_difference(text, gen_tables.header_text(flat_receiver("ss"), DEFAULTS, "test"))
    shorter = flat_receiver()
    shorter.curve_ctle1 = Curve(np.linspace(-10, 10, 41), np.linspace(-10, 10, 41))
    with pytest.raises(ValueError, match="values in one header"):
        gen_tables.largest_difference(text, gen_tables.header_text(shorter, DEFAULTS, "test"))
    with pytest.raises(ValueError):
        gen_tables.largest_difference(text, text.replace("constexpr double tap_lsb", "constexpr double tap_step"))


def test_tables_difference_of_a_receiver_against_a_header(tmp_path):
    header = tmp_path / "tables.h"
    header.write_text(gen_tables.header_text(flat_receiver(), {"vga": 18, "ctle": 11, "tap": 3, "tap_sign": 0}, "test"))
    assert ami_view.tables_difference_pct(flat_receiver(), header) == 0
    changed = flat_receiver()
    changed.summer = changed.summer * 1.02
    assert ami_view.tables_difference_pct(changed, header) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ami_view.AmiError, match="missing"):
        ami_view.tables_difference_pct(flat_receiver(), tmp_path / "absent.h")


def front_end(zin, freq=np.arange(1, 501) * 100e6):
    """Receiver-like object with the given differential zin at every gain code."""
    return SimpleNamespace(freq=freq, zin={code: zin(freq) for code in VGA_CODES})


def test_pin_difference_of_the_committed_pin_model():
    pin = ami_view.pin_of(ROOT / "ami" / "wickfin_rx.ibs")
    assert ami_view.pin_difference_pct(front_end(pin.zin)) < 1e-9
    receiver = front_end(pin.zin)
    # zin 3 % high at one gain code: its resistance 3 % above the pin's, its capacitance 3 % below
    receiver.zin[7] = receiver.zin[7] * 1.03
    assert ami_view.pin_difference_pct(receiver) == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_pin_difference_of_a_front_end_twice_off(factor):
    pin = ami_view.pin_of(ROOT / "ami" / "wickfin_rx.ibs")
    assert ami_view.pin_difference_pct(front_end(lambda freq: factor * pin.zin(freq))) > 40


def test_pin_difference_of_a_missing_or_garbled_file_fails(tmp_path):
    receiver = front_end(StubPin().zin)
    with pytest.raises(ami_view.AmiError, match="missing"):
        ami_view.pin_difference_pct(receiver, tmp_path / "absent.ibs")
    garbled = tmp_path / "garbled.ibs"
    garbled.write_text((ROOT / "ami" / "wickfin_rx.ibs").read_text().replace("[Model]", "[Modle]", 1))
    with pytest.raises(ValueError):
        ami_view.pin_difference_pct(receiver, garbled)


# ------------------------------------------------------------------------------
# Eye of a known waveform
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("main, post", [(0.05, 0.01), (0.05, -0.01), (0.02, 0.005), (0.005, 0.02)])
def test_eye_of_a_known_waveform(main, post):
    plan = lane.Plan(ui_count=200)
    sent = stimulus.prbs7(plan.ui_count, lane.SENT_STATE)
    symbols = 2.0 * sent - 1
    sample = 0.5 * UI
    time = np.arange(0, plan.stop, link.STEP)
    index = np.floor((time - plan.start) / UI).astype(int)
    inside = (index >= 1) & (index < sent.size)
    wave = np.zeros(time.size)
    wave[inside] = symbols[index[inside]] * main + symbols[index[inside] - 1] * post
    height, width = ami_view.lane_eye(time, wave, sent, plan, sample)
    assert height == pytest.approx(2 * (main - abs(post)), abs=1e-12)
    assert (width > 0.9) == (main > abs(post))


def test_eye_of_a_garbled_waveform_fails():
    plan = lane.Plan(ui_count=200)
    sent = stimulus.prbs7(plan.ui_count, lane.SENT_STATE)
    time = np.arange(0, plan.stop, link.STEP)
    with pytest.raises(ValueError):
        ami_view.lane_eye(time, np.zeros(time.size - 3), sent, plan, 0.5 * UI)
    with pytest.raises(ValueError):
        ami_view.lane_eye(time, np.zeros(time.size), np.ones(sent.size, np.uint8), plan, 0.5 * UI)


# ------------------------------------------------------------------------------
# Table writer
# ------------------------------------------------------------------------------
def test_tables_round_trip():
    receiver = flat_receiver()
    rng = np.random.default_rng(7)
    receiver.ctle1 = {code: rng.standard_normal(16) + 1j * rng.standard_normal(16) for code in CTLE_CODES}
    receiver.curve_ctle2 = Curve(np.linspace(-0.5, 0.5, 21), 0.3 * np.tanh(np.linspace(-0.5, 0.5, 21) / 0.3) + 0.01)
    codes = {"vga": 21, "ctle": 10, "tap": 8, "tap_sign": 0}
    text = gen_tables.header_text(receiver, codes, "test run")
    assert text == gen_tables.header_text(receiver, codes, "test run")
    assert "from the transistor blocks at tt. Do not edit." in text and "Run: test run" in text
    found = gen_tables.read_header(text)
    assert found["corner"] == "tt"
    assert [found[f"default_{name}"] for name in codes] == list(codes.values())
    assert found["tap_sign_factor"] == -1
    assert found["tap_lsb"] == pytest.approx(TAP_LSB, rel=1e-9)
    assert found["tap_delay"] == pytest.approx(TAP_DELAY, rel=1e-9)
    assert found["freq"] == pytest.approx(receiver.freq, rel=1e-9)
    assert found["ctle1"].shape == (16, 16)
    for code in CTLE_CODES:
        assert found["ctle1"][code] == pytest.approx(receiver.ctle1[code], rel=1e-8, abs=1e-12)
    assert found["frontend"][5] == pytest.approx(receiver.frontend[5], rel=1e-9)
    assert found["summer"] == pytest.approx(receiver.summer, rel=1e-9)
    curve = found["curve_ctle2"]
    assert curve["vout"] == pytest.approx(receiver.curve_ctle2.vout, rel=1e-8)
    assert curve["slope"] == pytest.approx(link.slope_at_zero(receiver.curve_ctle2), rel=1e-8)
    assert curve["rest"] == pytest.approx(0.01, rel=1e-8)
    assert found["curve_frontend[31]"]["vin"] == pytest.approx(receiver.curve_frontend[31].vin, rel=1e-9)


def test_committed_tables_read_back():
    found = gen_tables.read_header(TABLES.read_text())
    assert found["frontend"].shape == (32, found["freq_count"])
    assert found["ctle2"].shape == (16, found["freq_count"])
    assert found["corner"] == "tt"
    assert "Generated by ami/gen_tables.py from the transistor blocks at tt" in TABLES.read_text()


@pytest.mark.parametrize("field, change", [
    ("frontend", lambda value: {code: value[code] for code in VGA_CODES if code != 7}),
    ("ctle2", lambda value: {code: value[code] for code in CTLE_CODES if code != 15}),
    ("curve_frontend", lambda value: {code: value[code] for code in VGA_CODES if code != 0}),
    ("summer", lambda value: value[:-1]),
    ("tap_sign_factor", lambda value: 0),
    ("tap_tau", lambda value: -1e-12),
    ("freq", lambda value: value[::-1]),
    ("curve_summer", lambda value: None),
])
def test_writer_refuses_missing_or_bad_blocks(field, change):
    receiver = flat_receiver()
    setattr(receiver, field, change(getattr(receiver, field)))
    with pytest.raises((MeasurementError, ValueError)):
        gen_tables.header_text(receiver, DEFAULTS, "test")


@pytest.mark.parametrize("codes", [{"vga": 21, "ctle": 10, "tap": 8}, {"vga": 32, "ctle": 10, "tap": 8, "tap_sign": 0},
                                   {"vga": 21, "ctle": 16, "tap": 8, "tap_sign": 0},
                                   {"vga": 21, "ctle": 10, "tap": 64, "tap_sign": 0},
                                   {"vga": 21, "ctle": 10, "tap": 8, "tap_sign": -1}])
def test_writer_refuses_missing_or_out_of_range_codes(codes):
    with pytest.raises(ValueError):
        gen_tables.header_text(flat_receiver(), codes, "test")


@pytest.mark.parametrize("text", ["vga=21,ctle=10,tap=8", "vga=21,ctle=10,tap=8,tap_sign=0,tap=8",
                                  "vga=21,ctle=10,tap=8,sign=0", "vga=21,ctle=ten,tap=8,tap_sign=0",
                                  "vga21,ctle=10,tap=8,tap_sign=0", ""])
def test_codes_text_must_be_whole(text):
    with pytest.raises(ValueError):
        gen_tables.parse_codes(text)


def test_codes_text_in_any_order():
    assert gen_tables.parse_codes("tap_sign=1, tap=63,ctle=0,vga=31") == {"vga": 31, "ctle": 0, "tap": 63,
                                                                         "tap_sign": 1}


def test_header_names_no_folder_outside_the_project(tmp_path):
    assert gen_tables.shown(tmp_path / "receiver.pkl") == "receiver.pkl, outside the project"
    assert gen_tables.shown(gen_tables.ROOT / "ami" / "wickfin_rx.ami") == "ami/wickfin_rx.ami"
    assert str(tmp_path) not in gen_tables.shown(tmp_path / "receiver.pkl")
