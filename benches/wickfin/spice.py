# ------------------------------------------------------------------------------
# spice.py                 ngspice runs, corner headers and raw files
# ------------------------------------------------------------------------------
import fnmatch
import os
import re
import resource
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "wickfin.limits.toml"
CONFIG = ROOT / "signoff" / "wickfin.toml"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|(?i:timestep too small)|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|unknown subckt|Could not find", re.M)
FIGURE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf))((?:[ \t]+\w+[ \t]*=.*)?)[ \t]*$", re.M | re.I)


class SimulationError(RuntimeError):
    pass


# Corners

def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def corner_params(name, changes=None):
    """vdd, temp, process and the corner's own parameters; under sign-off its values, else changes applied."""
    if name not in corners():
        raise SimulationError(f"unknown corner {name}")
    found = corners()[name]
    merged = dict(found["params"]) | {"vdd": found["vdd"], "temp": found["temp"], "process": found["process"]}
    if os.environ.get("SIGNOFF_CORNER") == name and not changes:
        changes = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in merged if f"SIGNOFF_{key.upper()}" in os.environ}
    for key, value in (changes or {}).items():
        merged[key] = value if key == "process" else float(value)
    return merged


def parse_changes(text):
    """Changes such as 'wscale=2,vdd=0.7' as a dict."""
    changes = {}
    for part in filter(None, text.split(",")):
        key, equals, value = part.partition("=")
        if not equals or not key or not value:
            raise SimulationError(f"'{part}' is not NAME=VALUE")
        changes[key.strip()] = value.strip()
    return changes


def header_text(name, changes=None):
    """Model cards and parameters of a corner, or the sign-off header when it serves."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == name and not changes:
        return Path(given).read_text()
    params = corner_params(name, changes)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{params['process'].upper()}.pm",
             f".option seed=1 {options}", f".temp {params['temp']}", f".param vdd={params['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items() if key not in ("vdd", "temp", "process")]
    return "\n".join(lines) + "\n"


def netlist_text():
    """Leaf subcircuits: the sign-off netlist when given, else the built schematics."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    files = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if os.environ.get("WICKFIN_CELLS"):
        wanted = os.environ["WICKFIN_CELLS"].split()
        files = [path for path in files if path.stem in wanted]
    if not files:
        raise SimulationError("no leaf netlists in build/xschem; run make netlists")
    return "\n".join(path.read_text() for path in files)


# Runs

def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(folder, corner, changes=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(corner, changes))
    (folder / "cells.spice").write_text(netlist_text())
    spiceinit(folder)
    return folder


def run(deck_text, folder, name="deck", timeout=3600, outputs=()):
    """Run one deck in folder; return the log text. Any ngspice error, or a file named in outputs that
    the run did not write, raises."""
    folder = Path(folder)
    text = deck_text.replace("$ROOT", str(ROOT))
    check_outputs(text, outputs)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, timeout=timeout,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace")
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from error
    log.write_text(done.stdout + "\n" + done.stderr)
    check_log(done.stdout + "\n" + done.stderr, done.returncode, str(deck))
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{deck} did not write {output}")
    return done.stdout


# Written files

WRITTEN = re.compile(r"(?im)^[ \t]*(?:write|wrdata|wrs2p)[ \t]+(\S+)|^[ \t]*(?:echo|print|meas\w*)\b.*>>?[ \t]*([^\s>]+)[ \t]*$")


def written_patterns(text):
    """Glob patterns of the files a deck's control lines write, with variables as wildcards."""
    patterns = set()
    for written, redirected in WRITTEN.findall(text):
        name = written or redirected
        if name and name != "/dev/null":
            patterns.add(re.sub(r"\{?\$&?\w+\}?", "*", name))
    return patterns


def check_outputs(text, outputs):
    """Each expected output must be a plain name in the run folder that a line of the deck writes."""
    patterns = written_patterns(text)
    for name in outputs:
        if Path(name).name != name or name.startswith("."):
            raise SimulationError(f"output {name} is not a plain file name in the run folder")
        if not any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns):
            raise SimulationError(f"output {name} is written by no line of the deck")


def check_log(text, returncode, where="ngspice"):
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {returncode}")
    for line in text.split("\n"):
        if ERROR.search(line) or re.search(r"(?i)^\s*(\.?meas\w*\s.*failed!?|error: measure)", line):
            raise SimulationError(f"{where}: {line.strip()[:200]}")


def figures(text):
    """name = number lines, measure results with their trailing from=/at= words included."""
    found = {}
    for name, value, _ in FIGURE.findall(text):
        number = float(value)
        if not np.isfinite(number):
            raise SimulationError(f"figure {name} is {value}")
        found[name] = number
    return found


def cpu_minutes():
    """User and system time of this process and of every process it has waited for, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def print_figures(found):
    """Each figure as a 'name = number' line on stdout, the form sign-off reads."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def run_deck(path, corner, folder, changes=None, params=None):
    """Figures of one deck; params set the deck's own .param lines by name."""
    folder = prepare(folder, corner, changes)
    return figures(run(set_params(Path(path).read_text(), params or {}), folder, Path(path).stem))


def set_variables(text, variables):
    """Deck text with each named control-language set line given a new value: a list or tuple as a
    parenthesised list, anything else as one word. A name the deck does not set once is an error."""
    for name, value in variables.items():
        line = re.compile(rf"(?m)^[ \t]*set[ \t]+{re.escape(name)}[ \t]*=.*$")
        if len(line.findall(text)) != 1:
            raise SimulationError(f"the deck sets {name} {len(line.findall(text))} times, not once")
        words = f"( {' '.join(str(item) for item in value)} )" if isinstance(value, (list, tuple)) else str(value)
        text = line.sub(f"set {name} = {words}", text)
    return text


def set_params(text, params):
    """Deck text with each named top-level .param line set to the given value; a name the deck does not
    set is an error."""
    for name, value in params.items():
        line = re.compile(rf"(?im)^\.param\s+{re.escape(name)}\s*=.*$")
        if len(line.findall(text)) != 1:
            raise SimulationError(f"the deck sets .param {name} {len(line.findall(text))} times, not once")
        text = line.sub(f".param {name} = {value}", text)
    return text


# Raw files

def read_raw(path):
    """Vectors of an ngspice binary or ASCII raw file as {name: array}; one plot only."""
    data = Path(path).read_bytes()
    marker = None
    for word in (b"Binary:\n", b"Values:\n"):
        at = data.find(word)
        if at >= 0:
            marker = (word, at)
            break
    if marker is None:
        raise SimulationError(f"{path}: no Binary or Values section")
    head = data[:marker[1]].decode("ascii", "replace")
    flags = re.search(r"(?m)^Flags:\s*(.*)$", head)
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    if not (flags and count and points):
        raise SimulationError(f"{path}: header lacks Flags, No. Variables or No. Points")
    complex_ = "complex" in flags[1]
    count, points = int(count[1]), int(points[1])
    listing = head.split("Variables:\n", 1)[1].strip().split("\n") if "Variables:\n" in head else []
    names = [line.split()[1].lower() for line in listing[:count]]
    if len(names) != count or points == 0:
        raise SimulationError(f"{path}: {len(names)} names for {count} variables, {points} points")
    body = data[marker[1] + len(marker[0]):]
    width = 2 if complex_ else 1
    if marker[0] == b"Binary:\n":
        need = points * count * width * 8
        if len(body) < need:
            raise SimulationError(f"{path}: truncated, {len(body)} of {need} bytes")
        values = np.frombuffer(body[:need], dtype="<f8").reshape(points, count * width)
    else:
        words = body.decode("ascii", "replace").split()
        rows = []
        step = count + 1
        if len(words) < points * step:
            raise SimulationError(f"{path}: truncated, {len(words)} of {points * step} values")
        for index in range(points):
            chunk = words[index * step + 1:(index + 1) * step]
            row = []
            for word in chunk:
                row += [float(part) for part in word.split(",")] if complex_ else [float(word)]
            rows.append(row)
        values = np.array(rows)
    if complex_:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: values that are not finite")
    return {name: values[:, index] for index, name in enumerate(names)}
