# ------------------------------------------------------------------------------
# ami_view.py              lane and pulse through the IBIS-AMI receiver
# ------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
import sys
import time as clock
from ctypes import c_double
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import channel, eye, link, stimulus

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
KIT          = ROOT / "build" / "ami"
LIBRARY      = KIT / "wickfin_rx_x86_64.so"
IBS          = KIT / "wickfin_rx.ibs"
SOURCES      = ROOT / "ami"
ROOT_NAME    = "wickfin_rx"
TX_SWING     = stimulus.SWING   # V peak-to-peak differential into 100 ohm
COMPILE_TIME = 300          # s allowed to g++
UI           = link.UI
BAND         = 50e9         # Hz, top of the blocks' measured grid, above which the model passes nothing
IMPULSE_SPAN = 20e-9        # s of pad impulse response given to AMI_Init
CALL_BITS    = 32           # UIs of waveform per AMI_GetWave call


class AmiError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Kit from a receiver
# ------------------------------------------------------------------------------
@dataclass
class Kit:
    folder:   Path
    header:   Path
    library:  Path
    ami:      Path
    ibs:      Path
    seconds:  float         # g++ run time


def code_values(codes):
    """Codes as the dict gen_tables takes, from a dict or an object with vga, ctle, tap and tap_sign."""
    names = ("vga", "ctle", "tap", "tap_sign")
    if isinstance(codes, dict):
        return {name: codes[name] for name in names}
    return {name: getattr(codes, name) for name in names}


def tables_module():
    if str(SOURCES) not in sys.path:
        sys.path.insert(0, str(SOURCES))
    import gen_tables
    return gen_tables


def compile_library(source, header, library):
    """The model library built against header; seconds taken. A failed build raises AmiError with g++'s
    first lines."""
    compiler = shutil.which("g++")
    if compiler is None:
        raise AmiError("g++ is missing")
    command = [compiler, "-std=c++17", "-O2", "-fPIC", "-shared", f'-DWICKFIN_TABLES="{Path(header).resolve()}"',
               "-o", str(library), str(source)]
    started = clock.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_TIME)
    except subprocess.TimeoutExpired as error:
        raise AmiError(f"g++ took over {COMPILE_TIME} s on {header}") from error
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if "error" in line][:3] or result.stderr.splitlines()[:3]
        raise AmiError(f"the model library does not build from {header}: " + " | ".join(lines))
    return clock.monotonic() - started


def build_kit(receiver, codes, folder, source="the lane's own blocks"):
    """Tables header from receiver, the library built from it, and the .ami and .ibs beside them in folder."""
    gen_tables = tables_module()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / gen_tables.HEADER
    header.write_text(gen_tables.header_text(receiver, code_values(codes), source))
    library = folder / LIBRARY.name
    seconds = compile_library(SOURCES / "wickfin_rx.cpp", header, library)
    ami = folder / gen_tables.AMI_OUTPUT.name
    ami.write_text(gen_tables.ami_text(receiver, code_values(codes)))
    ibs = folder / IBS.name
    shutil.copy(SOURCES / IBS.name, ibs)
    return Kit(folder, header, library, ami, ibs, seconds)


def tables_difference_pct(receiver, committed=None):
    """Largest difference, %, of the committed tables from tables written now from receiver."""
    gen_tables = tables_module()
    committed = Path(committed or gen_tables.OUTPUT)
    if not committed.is_file():
        raise AmiError(f"{committed} is missing")
    text = committed.read_text()
    found = gen_tables.read_header(text)
    codes = {name: found[f"default_{name}"] for name in ("vga", "ctle", "tap", "tap_sign")}
    fresh = gen_tables.header_text(receiver, codes, "comparison")
    return 100 * gen_tables.largest_difference(text, fresh)


def pin_difference_pct(receiver, ibs=None):
    """Largest difference, %, of the committed pin model at typ from the receiver's own zin, every gain code."""
    from model import ibis_view
    path = Path(ibs or SOURCES / IBS.name)
    if not path.is_file():
        raise AmiError(f"{path} is missing")
    pin = ibis_view.read(path, "typ")
    return ibis_view.pin_difference_pct(pin, receiver.freq, [receiver.zin[code] for code in sorted(receiver.zin)])


# ------------------------------------------------------------------------------
# Pads
# ------------------------------------------------------------------------------
def pin_of(ibs):
    """The receiver pin: an object with zin(freq), or read from an .ibs file at its typical corner."""
    if hasattr(ibs, "zin"):
        return ibs
    path = Path(ibs)
    if not path.is_file():
        raise AmiError(f"{path} is missing")
    from model import ibis_view
    return ibis_view.read(path, "typ")


def pad_transfers(pin, bins, sections=channel.SECTIONS):
    """Differential pad voltage over each driver's open-circuit drive, per source, the pads loaded by the pin.

    DC is taken with the coupling capacitors shorted and the pin's resistance at the lowest bin, as the
    link model takes it.
    """
    inside = (bins > 0) & (bins <= BAND)
    zin = np.asarray(pin.zin(bins[inside]), dtype=complex)
    if zin.shape != (np.count_nonzero(inside),) or not np.all(np.isfinite(zin)) or np.any(zin == 0):
        raise AmiError("the pin's input impedance must be finite and nonzero at every bin")
    result = np.zeros((bins.size, len(link.SOURCES)), complex)
    result[inside] = link.pad_voltages(channel.channel_chain(bins[inside], sections), zin)
    direct = channel.channel_chain(np.zeros(1), sections, shorted=True)
    result[0] = link.pad_voltages(direct, np.array([zin[0].real]))[0]
    return {source: result[:, index] for index, source in enumerate(link.SOURCES)}


def victim_impulse(pin, step, sections=channel.SECTIONS):
    """Pad impulse response of the victim driver in 1/s: its swing and edge included, AMI_Init's input."""
    count = link.record_length(IMPULSE_SPAN, step)
    bins = np.fft.rfftfreq(count, step)
    edge = np.sinc(bins * stimulus.RAMP)
    transfer = pad_transfers(pin, bins, sections)["victim"]
    return link.AMPLITUDE * np.fft.irfft(transfer * edge, count) / step


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def samples_per_ui(step):
    count = round(UI / step)
    if count < 2 or abs(UI / step - count) > 1e-6:
        raise ValueError(f"step {step:g} s must divide the UI into two or more samples")
    return count


def reserved_parameters(library):
    from pyibisami.ami.parser import parse_ami_file_contents
    path = Path(library).with_name(f"{ROOT_NAME}.ami")
    if not path.is_file():
        raise AmiError(f"{path} is missing")
    errors, _, root, _, reserved, _ = parse_ami_file_contents(path.read_text())
    if errors or root != ROOT_NAME:
        raise AmiError(f"{path} does not parse as the {ROOT_NAME} parameters: {'; '.join(errors)}")
    return reserved


def init_parameters(codes, tx_swing=TX_SWING):
    """AMI parameters for pyibisami: the given codes with adaptation off, or adaptation when codes is None."""
    parameters = {"root_name": ROOT_NAME, "adapt": codes is None, "tx_swing": float(tx_swing)}
    if codes is not None:
        parameters |= {"vga_code": int(codes.vga), "ctle_code": int(codes.ctle), "tap_code": int(codes.tap),
                       "tap_sign": int(codes.tap_sign)}
    return parameters


def chosen_codes(text):
    """The codes AMI_Init reports in its output parameters."""
    found = {name: re.search(rf"\(chosen_{name}\s+(\d+)\)", text) for name in
             ("vga_code", "ctle_code", "tap_code", "tap_sign")}
    missing = [name for name, match in found.items() if match is None]
    if missing:
        raise AmiError(f"AMI_Init reported no chosen {', '.join(missing)} in {text!r}")
    return link.Codes(*(int(match.group(1)) for match in found.values()))


def initialise(codes, pin, step, library=LIBRARY, sections=channel.SECTIONS, impulse=None, tx_swing=TX_SWING):
    """AMIModel initialised on the victim's pad impulse response, or on impulse when given.

    codes None lets AMI_Init choose them. Returns (model, latency in s, codes in use). AMI_Init's
    message begins with "error: " when it fails.
    """
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    library = Path(library)
    if not library.is_file():
        raise AmiError(f"{library} is missing; make ami builds it")
    initializer = AMIModelInitializer(init_parameters(codes, tx_swing), info_params=reserved_parameters(library),
                                      sample_interval=c_double(step), bit_time=c_double(UI))
    initializer.channel_response = victim_impulse(pin, step, sections) if impulse is None else impulse
    model = AMIModel(str(library))
    model.initialize(initializer)
    message = (model.msg or b"").decode(errors="replace")
    if not message or message.startswith("error"):
        raise AmiError(f"AMI_Init failed: {message or 'no message'}")
    found = re.search(r"\(latency\s+([^()\s]+)\)", model.ami_params_out)
    if found is None:
        raise AmiError(f"AMI_Init returned no latency in {model.ami_params_out!r}")
    return model, float(found.group(1)), chosen_codes(model.ami_params_out)


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------
def run_lane(codes, victim_bits, start, aggressors, stop, step=link.STEP, library=LIBRARY, ibs=IBS,
             sections=channel.SECTIONS):
    """Slicer input of the AMI model for the lane's drives, the same drives as link.simulate.

    codes None lets AMI_Init choose them for the channel. aggressors holds (bits, ui, first_edge) for agg1 and agg2 in that order. Returns (time, wave,
    clock_times) on a grid of step from 0 to stop. The model's latency is taken out of wave and
    clock_times, and clock_times keep the IBIS meaning: each is half a UI ahead of its sampling instant.
    """
    if len(aggressors) > 2:
        raise ValueError(f"the channel has two aggressors, not {len(aggressors)}")
    per_ui = samples_per_ui(step)
    pin = pin_of(ibs)
    model, latency, _ = initialise(codes, pin, step, library, sections)
    lag = round(latency / step)
    if abs(latency / step - lag) > 1e-6:
        raise AmiError(f"the latency {latency:g} s is not a whole number of steps")

    # pad voltage long enough to run the latency out
    kept = int(math.floor(stop / step + 0.5)) + 1
    fed = int(math.ceil((kept + lag) / per_ui)) * per_ui
    duration = max(stop + stimulus.RAMP + link.channel_delay(sections) + link.WAVE_TAIL, fed * step)
    count = link.record_length(duration, step)
    time = np.arange(count) * step
    drives = {"victim": link.drive(victim_bits, UI, start, stop, time)}
    for source, (bits, ui, first_edge) in zip(link.SOURCES[1:], aggressors):
        drives[source] = link.drive(bits, ui, first_edge, stop, time)
    transfers = pad_transfers(pin, np.fft.rfftfreq(count, step), sections)
    pads = np.fft.irfft(sum(np.fft.rfft(wave) * transfers[source] for source, wave in drives.items()), count)

    waves, clocks = [], []
    call = CALL_BITS * per_ui
    for first in range(0, fed, call):
        piece = pads[first:first + call]
        out, instants, _ = model.getWave(piece, bits_per_call=piece.size // per_ui)
        if out.size != piece.size:
            raise AmiError(f"AMI_GetWave returned {out.size} samples for {piece.size}")
        waves.append(out)
        ended = np.flatnonzero(instants < 0)
        clocks.append(instants[:ended[0]] if ended.size else instants)
    wave = np.concatenate(waves)[lag:lag + kept]
    clock_times = np.concatenate(clocks) - latency
    sampled = clock_times + UI / 2
    inside = (sampled >= 0) & (sampled <= time[kept - 1])
    return time[:kept], wave, clock_times[inside]


def lane_eye(time, wave, sent, plan, sample, skip_ui=12):
    """(height, width) of the inner eye of the model's wave, taken as on the transistor lane."""
    height, _, width, _ = eye.summer_eye(time, wave, wave, sent, plan, sample, skip_ui)
    return height, width


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------
def pulse(codes, lead=link.PULSE_LEAD, start=UI, step=link.STEP, library=LIBRARY, ibs=IBS,
          sections=channel.SECTIONS):
    """The model's slicer input for one isolated +1 in a stream of -1, less the steady -1 stream, tap at 0.

    On the footing of link.pulse: the stream starts at start with the isolated one as bit lead. Returns
    (time from the isolated one's launch, response).
    """
    held = link.Codes(codes.vga, codes.ctle, 0, codes.tap_sign)
    count = link.record_length(start + (lead + 1) * UI + link.channel_delay(sections) + link.PULSE_TAIL, step)
    stop = (count - 1) * step - stimulus.RAMP
    steady = np.zeros(int(stop / UI) + 1, np.uint8)
    single = steady.copy()
    single[lead] = 1
    time, one, _ = run_lane(held, single, start, [], stop, step, library, ibs, sections)
    _, rest, _ = run_lane(held, steady, start, [], stop, step, library, ibs, sections)
    return time - (start + lead * UI), one - rest


def init_pulse(codes, step=link.STEP, library=LIBRARY, ibs=IBS, sections=channel.SECTIONS):
    """AMI_Init's equalised pulse on the same footing as pulse(): twice the impulse over one UI, time from
    the launch with the latency taken out. The tap of codes is in it, one UI after the main cursor."""
    model, latency, _ = initialise(codes, pin_of(ibs), step, library, sections)
    impulse = np.asarray(model.initOut)
    response = 2 * np.convolve(impulse, np.ones(samples_per_ui(step)))[:impulse.size] * step
    return np.arange(impulse.size) * step - latency, response
