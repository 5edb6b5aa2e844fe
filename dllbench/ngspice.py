"""Running ngspice from a signoff bench and reading what it writes."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

NGSPICE = "ngspice"


class SimulationError(RuntimeError):
    pass


# corner from the environment

_REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
_NOT_PARAMS = {"HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP", "ROLE", "MODE", "RES", "CAP", "HBT"}


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    params: dict[str, float] = field(default_factory=dict)
    process: str = ""
    header: Path = Path()
    netlist: Path = Path()
    folder: Path = Path()


def _number(key, text):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{key}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{key}={text!r} is not finite")
    return value


def corner(environ=None):
    environ = os.environ if environ is None else environ
    missing = [key for key in _REQUIRED if not environ.get(key)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not environ.get(key):
            raise SimulationError(f"{key} not set")

    # Every other SIGNOFF_ value is a corner parameter. An empty one (SIGNOFF_SEED
    # without samples) is left out, a garbled one raises.
    params = {}
    for key, text in environ.items():
        if key.startswith("SIGNOFF_") and key[8:] not in _NOT_PARAMS and text != "":
            params[key[8:].lower()] = _number(key, text)

    return Corner(
        name=environ["SIGNOFF_CORNER"],
        vdd=_number("SIGNOFF_VDD", environ["SIGNOFF_VDD"]),
        temp=_number("SIGNOFF_TEMP", environ["SIGNOFF_TEMP"]),
        params=params,
        process=environ.get("SIGNOFF_PROCESS", ""),
        header=Path(environ["SIGNOFF_HEADER"]),
        netlist=Path(environ["SIGNOFF_NETLIST"]),
        folder=Path(environ["SIGNOFF_DIR"]),
    )


def netlist_text(environ=None):
    """The bench's cell netlist with its .include lines read in, lower case."""
    environ = os.environ if environ is None else environ
    netlist = environ.get("SIGNOFF_NETLIST", "")
    if not netlist or not Path(netlist).is_file():
        raise SimulationError("SIGNOFF_NETLIST not set or missing")
    parts = []
    for line in Path(netlist).read_text(errors="replace").splitlines():
        match = re.match(r"""\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", line, re.IGNORECASE)
        if match:
            included = Path(match[1])
            if not included.is_file():
                raise SimulationError(f"{netlist} includes {included}, which is missing")
            parts.append(included.read_text(errors="replace"))
        else:
            parts.append(line)
    return "\n".join(parts).lower()


def header_lines(environ=None):
    environ = os.environ if environ is None else environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environ.get(key):
            raise SimulationError(f"not run by signoff: {key} not set")
    return [f".include '{environ['SIGNOFF_HEADER']}'", f".include '{environ['SIGNOFF_NETLIST']}'"]


# running a deck

_cpu_seconds = 0.0

_ERROR = re.compile(r"\b(Error|ERROR|Fatal|FATAL)\b")
_TROUBLE = re.compile(
    r"error:|simulation\(s\) aborted|timestep too small|doAnalyses|no such vector|Unable to open|is not a valid"
    r"|Too (few|many) parameters|no simulations run|interrupted due to error|Undefined parameter|no such command"
    r"|is not available or has zero length",
    re.IGNORECASE,
)
_FAILED_MEASURE = re.compile(r"failed!|^\s*\.?meas\w*\s.*\bfailed\b|^\s*\w+\s*=\s*failed\s*$", re.IGNORECASE)
_DATA_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)", re.MULTILINE)


def cpu_seconds():
    return _cpu_seconds


def charge_cpu(before, after):
    """Add the CPU time of child processes between two getrusage(RUSAGE_CHILDREN) readings."""
    global _cpu_seconds
    _cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def _bad_lines(text):
    bad = []
    for line in text.splitlines():
        # The title comes back on the Circuit: line and may hold any word.
        if line.startswith("Circuit:"):
            continue
        if _ERROR.search(line) or _TROUBLE.search(line) or _FAILED_MEASURE.search(line):
            bad.append(line.strip())
    return bad


def log_problems(text, stop_when=None, pauses=0):
    """Problems in an ngspice log. With stop_when (the condition of a `stop when` line), a run that
    paused on exactly that condition is a finished run, with its data up to the pause. A deck whose
    own script pauses and resumes the run says how many times with pauses, and exactly that many
    pauses are then no problem."""
    paused = bool(stop_when) and re.search(r"condition met: stop\s+when\s+" + re.escape(stop_when), text) is not None
    problems = [line for line in _bad_lines(text) if not ((paused or pauses) and "pause requested" in line)]
    if pauses and text.count("pause requested") != pauses:
        problems.append(f"{text.count('pause requested')} pauses where the script makes {pauses}")
    rows = [int(count) for count in _DATA_ROWS.findall(text)]
    if not rows and not paused:
        problems.append("no analysis finished")
    elif 0 in rows:
        problems.append("an analysis stopped with no data")
    return problems


def check_log(log, stop_when=None, pauses=0):
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"no log at {log}")
    problems = log_problems(log.read_text(errors="replace"), stop_when, pauses)
    if problems:
        raise SimulationError(f"{log}: {problems[0]}" + (f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""))


def run_deck(text, name, folder, timeout=None, stop_when=None, pauses=0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text if text.endswith("\n") else text + "\n")
    log.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(
            [NGSPICE, "-b", deck.name, "-o", log.name],
            cwd=folder, env=os.environ.copy(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, timeout=timeout,
        )
    except FileNotFoundError:
        raise SimulationError(f"{NGSPICE} not found") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran over {timeout} s") from None
    finally:
        charge_cpu(before, resource.getrusage(resource.RUSAGE_CHILDREN))

    if done.returncode != 0:
        found = log_problems(log.read_text(errors="replace")) if log.is_file() else [done.stdout.strip()[-200:]]
        raise SimulationError(f"{deck}: ngspice exited with {done.returncode}: {' | '.join(found[:2])}")
    check_log(log, stop_when, pauses)

    # Some messages go to the terminal and never reach the log.
    found = [line for line in _bad_lines(done.stdout) if not ((stop_when or pauses) and "pause requested" in line)]
    if found:
        raise SimulationError(f"{deck}: {found[0]}")
    return log


def note(line):
    """A comment line of the bench's log, on stderr."""
    print(line, file=sys.stderr, flush=True)


def print_figure(name, value):
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise SimulationError(f"figure name {name!r} is not a plain word")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SimulationError(f"figure {name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is {value}")
    print(f"{name} = {value:.9g}", flush=True)


# reading results

_MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_measures(log, names=()):
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"no log at {log}")
    text = log.read_text(errors="replace")
    failed = [line.strip() for line in text.splitlines() if _FAILED_MEASURE.search(line)]
    if failed:
        raise SimulationError(f"{log}: measure failed: {failed[0]}")

    values = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if not match or re.match(r"\s*(bytes|MB)\b", match[3]):
            continue

        # AC measures print a complex value, which is fine only when it is real.
        real, _, imaginary = match[2].partition(",")
        if not _NUMBER.fullmatch(real) or (imaginary and (not _NUMBER.fullmatch(imaginary) or float(imaginary) != 0)):
            raise SimulationError(f"{log}: garbled measure: {line.strip()}")
        value = float(real)
        if not math.isfinite(value):
            raise SimulationError(f"{log}: measure is not finite: {line.strip()}")
        values[match[1].lower()] = value

    if not values:
        raise SimulationError(f"{log}: no measures")
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"{log}: no measure {', '.join(missing)}")
    return values


def read_wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no wrdata file at {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than two rows of data")

    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise SimulationError(f"{path}: first line is not a header starting with time (set wr_singlescale and wr_vecnames)")
    if len(set(header)) != len(header):
        raise SimulationError(f"{path}: header names a vector twice")

    # A node voltage is found under either of its names, out or v(out).
    columns = {}
    for name in names:
        key = name.lower()
        node = re.fullmatch(r"v\(([^(),]+)\)", key)
        other = node[1] if node else f"v({key})"
        key = key if key in header else other
        if key not in header or key == "time":
            raise SimulationError(f"{path}: header has no vector {name} ({' '.join(header)})")
        columns[name] = header.index(key)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise SimulationError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number: {line.strip()}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path}: time does not increase at row {int(np.argmin(np.diff(time) > 0)) + 2}")

    found = {"time": time}
    for name, column in columns.items():
        found[name] = data[:, column]
    return found


def run_bench(main, name, errors=(SimulationError,)):
    """Run a bench's main; a failure it names prints one line and exits 1, so its figures are missing."""
    try:
        main()
    except errors as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
