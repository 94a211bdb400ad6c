import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from .kits import corner_header, get_kit


class SimulationError(RuntimeError):
    def __init__(self, message, log=None):
        super().__init__(message)
        self.log = log


# A time-out is not a SimulationError on purpose. Callers mark a candidate failed on SimulationError, and a
# wall-clock limit hit under load must stop the whole run instead of changing which candidates fail.
class SimulationTimeout(RuntimeError):
    def __init__(self, message, deck, log):
        super().__init__(message)
        self.deck = deck
        self.log = log


# OUTPUT PATTERNS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAME = r"[A-Za-z_][\w.#@\[\]()]*"

ASSIGNMENT = re.compile(rf"^\s*({NAME})\s*=\s*(\S*)(.*)$")
VALUE = re.compile(rf"({NUMBER})(?:,({NUMBER}))?")
EXTRA = re.compile(rf"(?:\s+\w+\s*=\s*{NUMBER})*\s*")
SIZE = re.compile(r"\s+(?:bytes|[kMG]B)\.\s*")

FAILED_MEASURE = re.compile(r"\bfailed!\s*$|^\s*\S+\s*=\s*failed\s*$", re.I)
ERROR = re.compile(
    r"^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)"
    r"|error:"
    r"|simulation\(s\) aborted"
    r"|interrupted due to error"
    r"|timestep too small"
    r"|no simulations run"
    r"|^\s*Undefined parameter"
    r"|Could not find include file"
    r"|unknown subckt"
    r"|can't find model"
    r"|could not find a valid modelname"
    r"|Too (?:few|many) parameters for subcircuit"
    r"|is not available or has zero length",
    re.I,
)


# PARSING

def parse_measurements(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = ASSIGNMENT.match(line)
        if match is None:
            continue
        name, word, rest = match[1].lower(), match[2], match[3]
        if FAILED_MEASURE.search(line):
            continue

        # ngspice closes its log with 'Stack = 0 bytes.', which is a memory size and not a result.
        if SIZE.fullmatch(rest):
            continue

        value = VALUE.fullmatch(word)
        if value is None or not EXTRA.fullmatch(rest):
            raise SimulationError(f"line {number}: no number for {name}: {line.strip()!r}")

        if value[2] is not None and float(value[2]) != 0.0:
            raise SimulationError(f"line {number}: {name} is complex: {line.strip()!r}")
        result = float(value[1])
        if not math.isfinite(result):
            raise SimulationError(f"line {number}: {name} is not finite: {line.strip()!r}")
        found[name] = result
    return found


def failed_measures(text):
    return [line.strip() for line in text.splitlines() if FAILED_MEASURE.search(line)]


def error_lines(text):
    # ngspice echoes the deck's title after "Circuit:", and a title may well name an error bench.
    return [line.strip() for line in text.splitlines()
            if ERROR.search(line) and not FAILED_MEASURE.search(line) and not line.lstrip().startswith("Circuit:")]


# RUNS

RUNNING = set()               # process groups of this process's ngspice runs


def kill_running():
    for group in list(RUNNING):
        try:
            os.killpg(group, signal.SIGKILL)
        except ProcessLookupError:
            pass

def startup_text(kit):
    lines = []
    if kit is not None:
        path = kit.startup_path()
        if not path.is_file():
            raise SimulationError(f"{kit.name} has no ngspice start-up file at {path}")
        lines.append(path.read_text().rstrip("\n"))
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run_environment(kit, folder):
    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"
    environment["SPICE_USERINIT_DIR"] = str(folder)
    if kit is not None:
        environment.update(kit.environment)
    return environment


def summary(lines, count=3):
    shown = "; ".join(lines[:count])
    more = len(lines) - count
    return shown + (f" (and {more} more)" if more > 0 else "")


def run_deck(text, folder, name, timeout_s, kit=None, expect=()):
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    kit = get_kit(kit) if kit is not None else None
    if not re.fullmatch(r"\w[\w.+-]*", name):
        raise ValueError(f"run name {name!r} must be a plain folder name")

    # One folder per run, emptied first so that no file of an earlier run is read.
    run_folder = Path(folder) / name
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    deck = run_folder / f"{name}.sp"
    log = run_folder / f"{name}.log"
    deck.write_text(text if text.endswith("\n") else text + "\n")
    (run_folder / ".spiceinit").write_text(startup_text(kit))

    # Line buffering keeps ngspice's messages on stderr from landing in the middle of a printed number.
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]

    process = subprocess.Popen(
        command,
        cwd=run_folder,
        env=run_environment(kit, run_folder),
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
        start_new_session=True,
    )
    RUNNING.add(process.pid)
    try:
        output, _ = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output + f"\nalmsi: stopped after {timeout_s} s\n")
        raise SimulationTimeout(f"ngspice ran past {timeout_s} s on {deck}; log {log}", deck, log) from None
    finally:
        RUNNING.discard(process.pid)
    log.write_text(output)

    # CHECKS
    problems = error_lines(output)
    problems += [f"failed measure: {line}" for line in failed_measures(output)]
    if process.returncode != 0:
        problems.append(f"ngspice exit status {process.returncode}")
    if problems:
        raise SimulationError(f"ngspice failed on {deck}: {summary(problems)}; log {log}", log)

    try:
        results = parse_measurements(output)
    except SimulationError as error:
        raise SimulationError(f"{error}; log {log}", log) from None

    missing = [wanted for wanted in expect if wanted.lower() not in results]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)} for {deck}; log {log}", log)
    return results


# BENCH DECKS

def bench_deck(deck, corner, kit, netlist, seed=None):
    """A bench deck as signoff runs it on the schematic: title line, corner, cells, then the bench. A seed
    makes it one mismatch sample, drawn from the kit's mismatch models."""
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    if not title.startswith("*") or not body.strip():
        raise SimulationError(f"{deck}: a bench deck starts with a title line and has a body")
    header = corner_header(kit, corner, mismatch=seed is not None, seed=seed)
    return "\n".join([title, header, Path(netlist).read_text(), body])
