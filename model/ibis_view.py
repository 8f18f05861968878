# ------------------------------------------------------------------------------
# ibis_view.py             pin load read from the receiver IBIS file
# ------------------------------------------------------------------------------
import dataclasses
import re
from pathlib import Path

import numpy as np

CORNERS  = ("typ", "min", "max")
MAX_ROWS = 100                       # IBIS limit on the rows of one I-V table
SCALES   = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER   = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)(V|A|F|H|s|Ohm|ohm)?")
KEYWORD  = re.compile(r"^\[([^\]]+)\](.*)$")
REQUIRED = ("ibis_ver", "file_name", "file_rev", "date", "source", "component", "manufacturer", "package",
            "pin", "diff_pin", "model", "voltage_range", "temperature_range", "gnd_clamp", "power_clamp",
            "algorithmic_model", "end_algorithmic_model", "end")
OPTIONAL = ("notes", "c_comp_corner")


class IbisError(ValueError):
    pass


# ------------------------------------------------------------------------------
# File contents
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Table:
    """One I-V table: its voltage column and the typ, min and max currents (A, into the pin) as rows x 3."""
    voltage: np.ndarray
    current: np.ndarray

    def column(self, corner):
        """(voltage, current) of one corner, in rising voltage."""
        current = self.current[:, corner_index(corner)]
        if self.voltage[0] > self.voltage[-1]:
            return self.voltage[::-1], current[::-1]
        return self.voltage, current


@dataclasses.dataclass(frozen=True)
class IbisFile:
    ibis_ver:          str
    file_name:         str
    file_rev:          str
    date:              str
    source:            str
    notes:             str
    component:         str
    manufacturer:      str
    package:           dict          # R_pkg, L_pkg, C_pkg -> (typ, min, max)
    pins:              tuple         # (pin, signal, model)
    diff_pins:         tuple         # (pin, inverting pin, vdiff, tdelay typ, min, max)
    model:             str
    model_type:        str
    vinl:              float
    vinh:              float
    c_comp:            tuple         # typ, smallest, largest
    c_comp_corner:     tuple | None  # typ, min, max corners, overriding c_comp
    voltage_range:     tuple
    temperature_range: tuple
    gnd_clamp:         Table
    power_clamp:       Table
    executables:       tuple         # (keyword, platform, executable, parameter file)


@dataclasses.dataclass(frozen=True)
class Pin:
    """Load of one input pin at one corner of the IBIS view."""
    corner: str
    c_comp: float        # F
    r_term: float        # ohm per leg, slope of the summed clamps at v_rest
    v_rest: float        # V, where the summed clamp current is zero
    r_pkg:  float        # ohm
    l_pkg:  float        # H
    c_pkg:  float        # F

    def zin(self, freq):
        """Differential impedance into the pins over freq (Hz), package included."""
        omega = 2j * np.pi * np.asarray(freq, dtype=float)
        die = self.r_term / (1 + omega * self.r_term * self.c_comp)
        leg = self.r_pkg + omega * self.l_pkg + die
        if self.c_pkg > 0:
            leg = leg / (1 + omega * self.c_pkg * leg)
        return 2 * leg


def corner_index(corner):
    if corner not in CORNERS:
        raise IbisError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    return CORNERS.index(corner)


# ------------------------------------------------------------------------------
# Numbers and lines
# ------------------------------------------------------------------------------

def number(word, where):
    """An IBIS number, with its optional scale letter and unit."""
    found = NUMBER.fullmatch(word)
    if not found:
        raise IbisError(f"{where}: '{word}' is not a number")
    value = float(found[1]) * SCALES.get(found[2], 1.0)
    if not np.isfinite(value):
        raise IbisError(f"{where}: '{word}' is not finite")
    return value


def typ_min_max(words, where):
    """typ, min, max; NA in min or max stands for typ."""
    if len(words) != 3:
        raise IbisError(f"{where}: {len(words)} values where typ, min and max belong")
    typ = number(words[0], where)
    return tuple(typ if word.upper() == "NA" and index else number(word, where) for index, word in enumerate(words))


def sections(text, where):
    """[keyword, rest of its line, [(line number, line)], line number] in file order, comments removed."""
    found = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        if found and found[-1][0] == "end":
            raise IbisError(f"{where}:{count}: text after [End]")
        match = KEYWORD.match(line)
        if match:
            name = re.sub(r"[ _]+", "_", match[1].strip()).lower()
            found.append([name, match[2].strip(), [], count])
        elif not found:
            raise IbisError(f"{where}:{count}: text before [IBIS Ver]")
        else:
            found[-1][2].append((count, line.strip()))
    return found


def no_lines(lines, where):
    if lines:
        raise IbisError(f"{where}:{lines[0][0]}: unexpected line '{lines[0][1]}'")


def one_word(rest, lines, where):
    no_lines(lines, where)
    if len(rest.split()) != 1:
        raise IbisError(f"{where}: one word expected, found '{rest}'")
    return rest


def text_of(rest, lines, where):
    text = "\n".join([rest] * bool(rest) + [line for _, line in lines])
    if not text:
        raise IbisError(f"{where}: empty")
    return text


def table(rest, lines, where):
    if rest:
        raise IbisError(f"{where}: unexpected '{rest}' after the keyword")
    if not 2 <= len(lines) <= MAX_ROWS:
        raise IbisError(f"{where}: {len(lines)} rows, not 2 to {MAX_ROWS}")
    voltage, current = [], []
    for count, line in lines:
        words = line.split()
        if len(words) != 4:
            raise IbisError(f"{where}:{count}: '{line}' is not a row of voltage, typ, min and max")
        voltage.append(number(words[0], f"{where}:{count}"))
        current.append(typ_min_max(words[1:], f"{where}:{count}"))
    voltage = np.array(voltage)
    steps = np.diff(voltage)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise IbisError(f"{where}: voltages are not strictly monotonic")
    return Table(voltage, np.array(current))


# ------------------------------------------------------------------------------
# Keywords
# ------------------------------------------------------------------------------

def package(rest, lines, where):
    if rest:
        raise IbisError(f"{where}: unexpected '{rest}' after the keyword")
    found = {}
    for count, line in lines:
        words = line.split()
        if words[0] not in ("R_pkg", "L_pkg", "C_pkg") or words[0] in found:
            raise IbisError(f"{where}:{count}: '{line}' is not a new R_pkg, L_pkg or C_pkg line")
        found[words[0]] = typ_min_max(words[1:], f"{where}:{count}")
        if min(found[words[0]]) < 0:
            raise IbisError(f"{where}:{count}: negative {words[0]}")
    if len(found) != 3:
        raise IbisError(f"{where}: lacks {', '.join(sorted({'R_pkg', 'L_pkg', 'C_pkg'} - set(found)))}")
    return found


def pin_rows(rest, lines, where):
    if rest.lower().split() != ["signal_name", "model_name"]:
        raise IbisError(f"{where}: header '{rest}' is not 'signal_name model_name'")
    rows = []
    for count, line in lines:
        words = line.split()
        if len(words) != 3:
            raise IbisError(f"{where}:{count}: '{line}' is not pin, signal and model")
        rows.append(tuple(words))
    if not rows or len({row[0] for row in rows}) != len(rows):
        raise IbisError(f"{where}: no pins, or a pin listed twice")
    return tuple(rows)


def diff_pin_rows(rest, lines, where):
    if rest.lower().split() != ["inv_pin", "vdiff", "tdelay_typ", "tdelay_min", "tdelay_max"]:
        raise IbisError(f"{where}: header '{rest}' is not 'inv_pin vdiff tdelay_typ tdelay_min tdelay_max'")
    rows = []
    for count, line in lines:
        words = line.split()
        if len(words) != 6:
            raise IbisError(f"{where}:{count}: '{line}' is not pin, inverting pin, vdiff and three delays")
        place = f"{where}:{count}"
        vdiff = number(words[2], place)
        if vdiff <= 0:
            raise IbisError(f"{place}: vdiff {vdiff:g} V is not positive")
        rows.append((words[0], words[1], vdiff, *typ_min_max(words[3:], place)))
    if not rows:
        raise IbisError(f"{where}: no pairs")
    return tuple(rows)


def model_lines(rest, lines, where):
    found = {"name": one_word(rest, [], where)}
    for count, line in lines:
        match = re.fullmatch(r"(Model_type|Vinl|Vinh|C_comp)\s*(=)?\s*(.+)", line)
        if not match or match[1] in found or bool(match[2]) != (match[1] in ("Vinl", "Vinh")):
            raise IbisError(f"{where}:{count}: '{line}' is not a new Model_type, Vinl =, Vinh = or C_comp line")
        place = f"{where}:{count}"
        if match[1] == "Model_type":
            found[match[1]] = one_word(match[3], [], place)
        elif match[1] == "C_comp":
            found[match[1]] = typ_min_max(match[3].split(), place)
        else:
            found[match[1]] = number(match[3], place)
    missing = {"Model_type", "Vinl", "Vinh", "C_comp"} - set(found)
    if missing:
        raise IbisError(f"{where}: lacks {', '.join(sorted(missing))}")
    if found["Model_type"] != "Input":
        raise IbisError(f"{where}: Model_type {found['Model_type']} is not Input")
    if not found["Vinl"] < found["Vinh"]:
        raise IbisError(f"{where}: Vinl {found['Vinl']:g} is not below Vinh {found['Vinh']:g}")
    if min(found["C_comp"]) <= 0:
        raise IbisError(f"{where}: C_comp is not positive")
    return found


def c_comp_corner(rest, lines, where):
    if rest or len(lines) != 1:
        raise IbisError(f"{where}: one C_comp line expected")
    count, line = lines[0]
    words = line.split()
    if words[0] != "C_comp":
        raise IbisError(f"{where}:{count}: '{line}' is not a C_comp line")
    found = typ_min_max(words[1:], f"{where}:{count}")
    if min(found) <= 0:
        raise IbisError(f"{where}:{count}: C_comp is not positive")
    return found


def executables(rest, lines, where):
    if rest or not lines:
        raise IbisError(f"{where}: no Executable lines")
    rows = []
    for count, line in lines:
        words = line.split()
        if len(words) != 4 or words[0] not in ("Executable", "Executable_Rx", "Executable_Tx"):
            raise IbisError(f"{where}:{count}: '{line}' is not an Executable line")
        rows.append(tuple(words))
    return tuple(rows)


def parse(text, where="IBIS file"):
    """Every keyword of a receiver IBIS file with one [Component] and one Input [Model]."""
    found = {}
    listed = sections(text, where)
    if not listed or listed[0][0] != "ibis_ver":
        raise IbisError(f"{where}: [IBIS Ver] is not the first keyword")
    for name, rest, lines, count in listed:
        place = f"{where}:{count} [{name}]"
        if name not in REQUIRED + OPTIONAL:
            raise IbisError(f"{place}: keyword not read by this view")
        if name in found:
            raise IbisError(f"{place}: keyword given twice")
        if name in ("ibis_ver", "file_name", "file_rev", "component"):
            found[name] = one_word(rest, lines, place)
        elif name in ("date", "source", "notes", "manufacturer"):
            found[name] = text_of(rest, lines, place)
        elif name in ("voltage_range", "temperature_range"):
            no_lines(lines, place)
            found[name] = typ_min_max(rest.split(), place)
        elif name in ("gnd_clamp", "power_clamp"):
            found[name] = table(rest, lines, place)
        elif name in ("end_algorithmic_model", "end"):
            no_lines(lines, place)
            if rest:
                raise IbisError(f"{place}: unexpected '{rest}'")
            found[name] = True
        else:
            found[name] = {"package": package, "pin": pin_rows, "diff_pin": diff_pin_rows, "model": model_lines,
                           "c_comp_corner": c_comp_corner, "algorithmic_model": executables}[name](rest, lines, place)
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise IbisError(f"{where}: no [{'], ['.join(missing)}]")
    number(found["ibis_ver"], f"{where} [IBIS Ver]")
    if min(found["voltage_range"]) <= 0:
        raise IbisError(f"{where}: [Voltage Range] is not positive")

    # pins against the model
    model = found["model"]
    for pin, signal, name in found["pin"]:
        if name not in (model["name"], "POWER", "GND", "NC"):
            raise IbisError(f"{where}: pin {pin} names model {name}, which the file lacks")
    listed_pins = {row[0] for row in found["pin"]}
    for row in found["diff_pin"]:
        if row[0] not in listed_pins or row[1] not in listed_pins:
            raise IbisError(f"{where}: [Diff Pin] {row[0]} {row[1]} names a pin not in [Pin]")

    return IbisFile(ibis_ver=found["ibis_ver"], file_name=found["file_name"], file_rev=found["file_rev"],
                    date=found["date"], source=found["source"], notes=found.get("notes", ""),
                    component=found["component"], manufacturer=found["manufacturer"], package=found["package"],
                    pins=found["pin"], diff_pins=found["diff_pin"], model=model["name"],
                    model_type=model["Model_type"], vinl=model["Vinl"], vinh=model["Vinh"], c_comp=model["C_comp"],
                    c_comp_corner=found.get("c_comp_corner"),
                    voltage_range=found["voltage_range"], temperature_range=found["temperature_range"],
                    gnd_clamp=found["gnd_clamp"], power_clamp=found["power_clamp"],
                    executables=found["algorithmic_model"])


# ------------------------------------------------------------------------------
# Summed clamps
# ------------------------------------------------------------------------------
# A tool adds the [GND Clamp] current at the pin voltage to the [POWER Clamp]
# current at the supply less the pin voltage. Both are currents into the pin.

def clamp_span(gnd, power, supply, corner):
    """Pin voltages that both tables cover at one corner."""
    gnd_voltage, _ = gnd.column(corner)
    power_voltage, _ = power.column(corner)
    low = max(gnd_voltage[0], supply - power_voltage[-1])
    high = min(gnd_voltage[-1], supply - power_voltage[0])
    if not low < high:
        raise IbisError(f"the clamp tables share no pin voltage at {corner}")
    return low, high


def clamp_total(gnd, power, supply, corner, pin_voltage):
    """Current into the pin (A) from both tables at pin_voltage (V to ground), never extrapolated."""
    pin_voltage = np.asarray(pin_voltage, dtype=float)
    low, high = clamp_span(gnd, power, supply, corner)
    if np.any(pin_voltage < low - 1e-9) or np.any(pin_voltage > high + 1e-9):
        raise IbisError(f"pin voltage outside {low:g} to {high:g} V, where both clamp tables are given")
    gnd_voltage, gnd_current = gnd.column(corner)
    power_voltage, power_current = power.column(corner)
    return np.interp(pin_voltage, gnd_voltage, gnd_current) + np.interp(supply - pin_voltage, power_voltage, power_current)


def rest_point(gnd, power, supply, corner):
    """(v_rest, r_term): where the summed current crosses zero, and the slope there as a resistance."""
    low, high = clamp_span(gnd, power, supply, corner)
    gnd_voltage, _ = gnd.column(corner)
    power_voltage, _ = power.column(corner)
    corners = np.union1d(gnd_voltage, supply - power_voltage)
    voltage = np.union1d(corners[(corners > low) & (corners < high)], [low, high])
    current = clamp_total(gnd, power, supply, corner, voltage)
    rising = np.nonzero((current[:-1] <= 0) & (current[1:] > 0))[0]
    falling = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if len(rising) != 1 or len(falling):
        raise IbisError(f"the summed clamp current at {corner} crosses zero {len(rising) + len(falling)} times, "
                        "so the pin has no single rest voltage")
    at = rising[0]
    conductance = (current[at + 1] - current[at]) / (voltage[at + 1] - voltage[at])
    rest = voltage[at] - current[at] / conductance
    if current[at] == 0 and at > 0:
        conductance = (conductance + (current[at] - current[at - 1]) / (voltage[at] - voltage[at - 1])) / 2
    return float(rest), float(1 / conductance)


# ------------------------------------------------------------------------------
# Pin load
# ------------------------------------------------------------------------------

def pin_of(ibis, corner="typ"):
    index = corner_index(corner)
    supply = ibis.voltage_range[index]
    rest, resistance = rest_point(ibis.gnd_clamp, ibis.power_clamp, supply, corner)
    # C_comp min and max hold the smallest and largest values, so the corner's own value comes from
    # [C Comp Corner] when the file has one
    c_comp = ibis.c_comp_corner or ibis.c_comp
    return Pin(corner=corner, c_comp=c_comp[index], r_term=resistance, v_rest=rest,
               r_pkg=ibis.package["R_pkg"][index], l_pkg=ibis.package["L_pkg"][index],
               c_pkg=ibis.package["C_pkg"][index])


def read(path, corner="typ"):
    """Pin load of the IBIS file at path, at corner typ, min or max."""
    corner_index(corner)
    path = Path(path)
    if not path.is_file():
        raise IbisError(f"{path} is missing")
    return pin_of(parse(path.read_text(), str(path)), corner)


# ------------------------------------------------------------------------------
# Pin against a measured input
# ------------------------------------------------------------------------------
C_BAND = (1e9, 6.25e9)               # Hz, the band of the C_comp fit in benches/ibis.py


@dataclasses.dataclass(frozen=True)
class Load:
    """Resistance and capacitance of one differential input impedance."""
    resistance:  float   # ohm, Re(zin) at the lowest frequency, both legs
    capacitance: float   # F per leg, least-squares fit of Im(2 / zin) = 2 pi f C over the band


def load_of(freq, zin, band=C_BAND):
    """Load of a differential impedance zin (ohm) on freq (Hz, rising)."""
    freq = np.asarray(freq, dtype=float)
    zin = np.asarray(zin, dtype=complex)
    if freq.ndim != 1 or zin.shape != freq.shape or freq.size < 2:
        raise IbisError(f"zin holds {zin.size} points on a grid of {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(zin))) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise IbisError("zin and its grid must be finite, the grid positive and rising")
    if np.any(zin == 0):
        raise IbisError("zin is zero at some frequency")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise IbisError(f"fewer than two frequencies from {band[0]:g} to {band[1]:g} Hz")
    omega = 2 * np.pi * freq[inside]
    capacitance = float(np.sum(omega * (2 / zin[inside]).imag) / np.sum(omega ** 2))
    resistance = float(zin[0].real)
    if not (resistance > 0 and capacitance > 0):
        raise IbisError(f"zin gives {resistance:g} ohm and {capacitance:g} F, not both positive")
    return Load(resistance, capacitance)


def pin_difference_pct(pin, freq, zins, band=C_BAND):
    """Largest difference, %, of the pin's resistance and capacitance from those of each measured zin.

    zins holds differential impedances on freq, one for each condition (such as a gain code); each is
    compared with the pin's own zin on the same grid, relative to the measured value.
    """
    if not zins:
        raise IbisError("no measured zin to compare the pin with")
    own = load_of(freq, pin.zin(freq), band)
    worst = 0.0
    for zin in zins:
        measured = load_of(freq, zin, band)
        worst = max(worst, abs(own.resistance / measured.resistance - 1),
                    abs(own.capacitance / measured.capacitance - 1))
    return 100 * worst
