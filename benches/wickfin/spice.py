# ------------------------------------------------------------------------------
# spice.py                 ngspice runs, corner headers and raw files
# ------------------------------------------------------------------------------
import fcntl
import fnmatch
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from contextlib import contextmanager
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


def run(deck_text, folder, name="deck", timeout=3600, outputs=None, wait=True):
    """Run one deck in folder; return the log text. Any ngspice error raises.

    outputs names every file the deck writes into folder. With them, and a cache folder in WICKFIN_CACHE,
    a deck whose inputs match an earlier run's is restored from the cache instead of run. wait=False
    returns None at once when another run holds the same deck.
    """
    folder = Path(folder)
    text = deck_text.replace("$ROOT", str(ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    store = cache_folder()
    if outputs is not None:
        check_outputs(text, outputs)
    if outputs is None or store is None:
        stdout = simulate(deck, timeout)
        for output in outputs or []:
            if not (folder / output).is_file():
                raise SimulationError(f"{deck} did not write {output}")
        return stdout

    key = deck_key(text, folder)
    with deck_lock(store, key, wait) as held:
        if not held:
            return None
        restored = restore(store, key, folder, name)
        if restored is not None:
            print(f"{name}: restored from the deck cache, entry {key[:12]}", file=sys.stderr)
            return restored
        stdout = simulate(deck, timeout)
        save(store, key, folder, name, outputs, stdout)
        return stdout


def simulate(deck, timeout):
    folder = deck.parent
    log = folder / f"{deck.stem}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, timeout=timeout,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace")
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from error
    log.write_text(done.stdout + "\n" + done.stderr)
    check_log(done.stdout + "\n" + done.stderr, done.returncode, str(deck))
    return done.stdout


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


def print_figures(found):
    """Each figure as a 'name = number' line on stdout, the form sign-off reads."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def run_deck(path, corner, folder, changes=None, params=None, outputs=None):
    """Figures of one deck; params set the deck's own .param lines by name. outputs, the files the deck
    writes, let the deck cache serve it."""
    folder = prepare(folder, corner, changes)
    return figures(run(set_params(Path(path).read_text(), params or {}), folder, Path(path).stem, outputs=outputs))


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


# Deck cache

# An entry is keyed by the SHA-256 of all that decides the deck's result and holds its output files and
# log. Each key has a lock file of its own, so two benches that want one deck run it once.

INCLUDE = re.compile(r"(?im)^[ \t]*\.(include|inc|lib)[ \t]+(\"[^\"]*\"|'[^']*'|\S+)(.*)$")
WRITTEN = re.compile(r"(?im)^[ \t]*(?:write|wrdata|wrs2p)[ \t]+(\S+)|^[ \t]*(?:echo|print|meas\w*)\b.*>>?[ \t]*([^\s>]+)[ \t]*$")
OSDI    = re.compile(r"(?im)^[ \t]*osdi[ \t]+(\S+)")
COMMENT = re.compile(r"(?m)^[ \t]*\*.*\n?")

digests = {}
digests_lock = threading.Lock()


def cache_folder():
    """The cache folder named by WICKFIN_CACHE, or None without one."""
    given = os.environ.get("WICKFIN_CACHE")
    if not given:
        return None
    folder = Path(given)
    if not folder.is_absolute():
        raise SimulationError(f"WICKFIN_CACHE={given} is not an absolute path")
    return folder


def ngspice_version():
    with digests_lock:
        if "ngspice" not in digests:
            done = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  errors="replace", stdin=subprocess.DEVNULL)
            version = re.search(r"ngspice-\S+", done.stdout)
            if done.returncode != 0 or not version:
                raise SimulationError("ngspice -v names no version")
            digests["ngspice"] = done.stdout
        return digests["ngspice"]


def file_digest(path):
    """SHA-256 of a large file such as the OSDI library, once per path, size and time."""
    path = Path(path)
    try:
        stat = path.stat()
    except OSError as error:
        raise SimulationError(f"{path} cannot be read for the deck cache: {error}") from error
    mark = (str(path), stat.st_size, stat.st_mtime_ns)
    with digests_lock:
        if mark not in digests:
            digests[mark] = hashlib.sha256(path.read_bytes()).hexdigest()
        return digests[mark]


def resolve_include(name, within, folder):
    """An included file as ngspice finds it: absolute as written, else beside the file that includes it,
    else in the run folder."""
    path = Path(os.path.expanduser(name))
    if path.is_absolute():
        return path if path.is_file() else None
    for base in (within, folder):
        if (base / path).is_file():
            return base / path
    return None


def included_files(text, folder, within=None, seen=None):
    """(name as written, text without comment lines) of every file the text includes, depth first."""
    folder = Path(folder)
    within = within or folder
    seen = set() if seen is None else seen
    found = []
    for kind, name, rest in INCLUDE.findall(text):
        name = name.strip("\"'")
        if kind.lower() == "lib" and not rest.strip() and resolve_include(name, within, folder) is None:
            continue                                # a section of the library file itself
        path = resolve_include(name, within, folder)
        if path is None:
            raise SimulationError(f"{name}, included by a deck in {folder}, is missing")
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        body = path.read_text(errors="replace")
        found.append((name, COMMENT.sub("", body)))
        found += included_files(body, folder, path.parent, seen)
    return found


def deck_key(text, folder):
    """Key of a deck run in folder: the deck text, every file it includes, the .spiceinit with its OSDI
    libraries, and the ngspice version. Comment lines of included files are left out, so a netlist
    whose title names another bench still matches."""
    folder = Path(folder)
    digest = hashlib.sha256()

    def add(label, value):
        data = value.encode() if isinstance(value, str) else value
        digest.update(f"{label}\0{len(data)}\0".encode() + data)

    add("ngspice", ngspice_version())
    add("deck", text)
    init = folder / ".spiceinit"
    init_text = init.read_text() if init.is_file() else ""
    add("spiceinit", init_text)
    for library in OSDI.findall(init_text):
        add(f"osdi {library}", file_digest(library))
    for name, body in included_files(text, folder):
        add(f"include {name}", body)
    return digest.hexdigest()


def written_patterns(text):
    """Glob patterns of the files a deck's control lines write, with variables as wildcards."""
    patterns = set()
    for written, redirected in WRITTEN.findall(text):
        name = written or redirected
        if name in ("/dev/null",) or not name:
            continue
        patterns.add(re.sub(r"\{?\$&?\w+\}?", "*", name))
    return patterns


def check_outputs(text, outputs):
    """Each declared output must be a plain name in the run folder that the deck can write. A deck
    declared to write nothing but its log must have no write line."""
    patterns = written_patterns(text)
    if not outputs and patterns:
        raise SimulationError(f"the deck writes {', '.join(sorted(patterns))} but declares no output")
    for name in outputs:
        if Path(name).name != name or name.startswith("."):
            raise SimulationError(f"output {name} is not a plain file name in the run folder")
        if not any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns):
            raise SimulationError(f"output {name} is written by no line of the deck")


@contextmanager
def deck_lock(store, key, wait=True):
    """Exclusive lock of one key, across processes and threads; yields False when wait is off and
    another run holds it."""
    locks = store / "locks"
    locks.mkdir(parents=True, exist_ok=True)
    with open(locks / f"{key}.lock", "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            yield False
            return
        try:
            yield True
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def entry_folder(store, key):
    return store / "entries" / key[:2] / key


def restore(store, key, folder, name):
    """Copy a whole, unchanged entry into folder and return its stdout; None for a missing or damaged
    one, which is removed."""
    entry = entry_folder(store, key)
    if not entry.exists():
        return None
    try:
        manifest = json.loads((entry / "manifest.json").read_text())
        files = manifest["files"]
        contents = {}
        for output, expected in files.items():
            data = (entry / "files" / output).read_bytes()
            if hashlib.sha256(data).hexdigest() != expected:
                raise ValueError(f"{output} differs from its digest")
            contents[output] = data
        stdout, log = manifest["stdout"], manifest["log"]
        if not isinstance(stdout, str) or not isinstance(log, str):
            raise ValueError("no log text")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"deck cache: entry {key[:12]} is damaged ({error}), running {name} again", file=sys.stderr)
        shutil.rmtree(entry, ignore_errors=True)
        return None
    for output, data in contents.items():
        partial = folder / f".{output}.{os.getpid()}.{threading.get_ident()}"
        partial.write_bytes(data)
        os.replace(partial, folder / output)
    (folder / f"{name}.log").write_text(log)
    return stdout


def save(store, key, folder, name, outputs, stdout):
    """Store a finished run's outputs and log under key, whole or not at all."""
    files = {}
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{folder / name}.sp did not write {output}")
    entry = entry_folder(store, key)
    entry.parent.mkdir(parents=True, exist_ok=True)
    partial = entry.parent / f".{key}.{os.getpid()}.{threading.get_ident()}"
    shutil.rmtree(partial, ignore_errors=True)
    (partial / "files").mkdir(parents=True)
    for output in outputs:
        data = (folder / output).read_bytes()
        (partial / "files" / output).write_bytes(data)
        files[output] = hashlib.sha256(data).hexdigest()
    manifest = {"deck": name, "files": files, "stdout": stdout, "log": (folder / f"{name}.log").read_text()}
    (partial / "manifest.json").write_text(json.dumps(manifest))
    shutil.rmtree(entry, ignore_errors=True)
    os.rename(partial, entry)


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
