"""Running ngspice decks from command benches."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import sleep

import numpy as np


class SimulationError(RuntimeError):
    pass


class TimestepLost(SimulationError):
    def __init__(self, message, at):
        super().__init__(message)
        self.at = at


class OperatingPointLost(SimulationError):
    pass


# ngspice prints these and may still exit 0
FATAL = re.compile(
    r"(^Error|error:|Timestep too small|simulation\(s\) aborted|"
    r"doAnalyses:|could not find|unknown subckt|"
    r"Cannot compute new timestep|no such vector)",
    re.IGNORECASE | re.MULTILINE,
)


def corner():
    """Corner settings from the signoff environment, with tt as the default outside it."""
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "tt"),
        "process": env.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", "0.7")),
        "temp": float(env.get("SIGNOFF_TEMP", "25")),
        "res_scale": float(env.get("SIGNOFF_RES_SCALE", "1.0")),
        "cap_scale": float(env.get("SIGNOFF_CAP_SCALE", "1.0")),
        "wire_scale": float(env.get("SIGNOFF_WIRE_SCALE", "1.0")),
        "seed": env.get("SIGNOFF_SEED") or "1",
    }


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", "build/dev")).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


# Only the doubled-wire study sets this. It replaces the corner's wire_scale in a copy of the
# header, so the locked corners stay as they are.
WIRE_OVERRIDE = "MAKLINK_WIRE_SCALE"
_override_lock = threading.Lock()
_override_headers = {}


def wire_override():
    """The study's wire-scale multiplier, or None outside it."""
    text = os.environ.get(WIRE_OVERRIDE)
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{WIRE_OVERRIDE}={text!r} is not a number") from None
    if not value > 0:
        raise SimulationError(f"{WIRE_OVERRIDE}={text!r} must be positive")
    return value


def header():
    """The corner's header from signoff, or a copy with the study's wire scale."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError(f"missing header {path!r} (run through signoff)")
    scale = wire_override()
    if scale is None:
        return path
    with _override_lock:
        if path not in _override_headers:
            text = Path(path).read_text()
            line = re.compile(r"^\.param\s+wire_scale\s*=.*$", re.MULTILINE | re.IGNORECASE)
            if len(line.findall(text)) != 1:
                raise SimulationError(f"{path} has no single wire_scale line to override")
            copy = workdir() / "header_wire_override.spice"
            copy.write_text(line.sub(f".param wire_scale={scale:g}", text))
            print(f"wire_scale override: {scale:g}, from {WIRE_OVERRIDE}, in place of the corner's", flush=True)
            _override_headers[path] = str(copy)
        return _override_headers[path]


def preamble():
    """The header and netlist that signoff hands a command bench."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise SimulationError(f"missing netlist {netlist!r} (run through signoff)")
    return f".include {header()}\n.include {netlist}\n"


def wire_figure():
    """Print the wire scale that the bench's decks use."""
    scale = wire_override()
    figure("wire_scale", scale if scale is not None else corner()["wire_scale"])


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"missing {osdi}")
    text = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n" f"osdi {osdi}\n"
    path = folder / ".spiceinit"
    # Benches run several decks at once in one folder, so the file is written once and
    # replaced whole, never truncated under a starting ngspice.
    if path.is_file() and path.read_text() == text:
        return
    partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    partial.write_text(text)
    os.replace(partial, path)


def run(name, body, folder=None, timeout=3600):
    """Write NAME.sp in the run folder, run it in batch mode and return its log text.

    Raises SimulationError on a non-zero exit, a time-out or an error line in the log.
    """
    folder = Path(folder) if folder else workdir()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(body if body.endswith("\n") else body + "\n")
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck.name, "-o", log.name],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}\n{text[-2000:]}{done.stderr[-1000:]}")
    check_log(name, text, None)
    return text


def read_raw(path, names, partial=False):
    """Time and named columns of an ngspice binary raw file, up to its last whole point.

    With PARTIAL, a file that ngspice is still writing gives empty columns until its
    header is complete. Otherwise a missing, empty, garbled or short file raises.
    """
    path = Path(path)
    blob = path.read_bytes() if path.is_file() else b""
    start = blob.find(b"Binary:\n")
    if start < 0:
        if partial:
            return np.zeros(0), {name: np.zeros(0) for name in names}
        raise SimulationError(f"{path} is missing or has no binary data")
    header = blob[:start].decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
    listed = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.MULTILINE)
    if not count or listed != ["time", *names] or int(count.group(1)) != len(listed):
        raise SimulationError(f"{path} holds {listed}, expected time and {names}")
    width = 8 * len(listed)
    body = blob[start + len("Binary:\n"):]
    data = np.frombuffer(body[: len(body) // width * width], dtype="<f8").reshape(-1, len(listed))
    if not partial and data.shape[0] < 2:
        raise SimulationError(f"{path} has fewer than two points")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} has non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path} has a time axis that runs backwards")
    keep = np.append(np.diff(time) > 0, True)[: time.size]
    data = data[keep]
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def check_log(name, text, cut):
    """Raise on an error line in an ngspice log, unless it came after the cut at CUT.

    A failure after the cut does not count, so that the result does not depend on how soon
    the process was stopped.
    """
    line = fatal_line(text)
    if line is None:
        return
    when = re.search(r"time = ([-+0-9.eE]+)", line)
    if cut is not None and when and float(when.group(1)) > cut:
        return
    if when and "timestep too small" in line.lower():
        raise TimestepLost(f"{name}: {line}", float(when.group(1)))
    if "op failed" in line.lower() or "operating point" in line.lower():
        raise OperatingPointLost(f"{name}: {line}")
    raise SimulationError(f"{name}: {line}")


def run_cut(name, body, names, cut, folder=None, poll_seconds=0.5, timeout_seconds=3600):
    """Run a transient deck that saves NAMES, and stop it once CUT(time, columns) gives a time.

    ngspice runs without a break into a raw file, which we read while it runs, and the process
    is killed once CUT returns a time instead of None. Returns the time and columns up to that
    time, and the time (None if the run ended first). The cut depends only on the waveform, so
    the figures do not depend on how soon the process stops.
    """
    folder = Path(folder) if folder else workdir()
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    deck.write_text(body)
    raw.unlink(missing_ok=True)
    at = None
    with open(folder / f"{name}.out", "w") as output:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name, "-r", raw.name, "-o", log.name],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
        )
        try:
            for _ in range(int(timeout_seconds / poll_seconds)):
                finished = process.poll() is not None
                time, columns = read_raw(raw, names, partial=True)
                if not finished:
                    # the last point may still be replaced by a repeat at the same time
                    time = time[:-1]
                    columns = {key: column[:-1] for key, column in columns.items()}
                if time.size >= 2:
                    at = cut(time, columns)
                if at is not None or finished:
                    break
                sleep(poll_seconds)
            else:
                raise SimulationError(f"{name}: ngspice ran past {timeout_seconds} s")
        finally:
            if process.poll() is None:
                process.kill()
            process.wait()

    text = log.read_text(errors="replace") if log.exists() else ""
    check_log(name, text, at)
    if at is None and process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}\n{text[-2000:]}")

    time, columns = read_raw(raw, names)
    if at is None:
        return time, columns, None
    keep = time <= at
    return time[keep], {key: column[keep] for key, column in columns.items()}, at


def say(text):
    print(text, flush=True)


def retry_at_finer_step(name, attempt, step, finer, report=say):
    """ATTEMPT(name, step), and once more from the start as ATTEMPT(name_retry, finer) when it
    lost its time step, which REPORT is told. STEP and FINER are step limits as a deck writes
    them; a run already at FINER is not repeated."""
    try:
        return attempt(name, step)
    except TimestepLost as error:
        if step == finer:
            raise
        report(f"{name}: time step lost at {error.at * 1e9:.3f} ns with a {step} limit, run again with {finer}")
        return attempt(f"{name}_retry", finer)


# Solver settings tried in turn for an operating point with a ring held for its kick, where
# the VCO's MOS capacitors can make the matrix singular. The defaults solve it at tt, and
# elsewhere it can need 1 GOhm from every node to ground (0.4 nA on vctrl) with a larger gmin.
# gminsteps=0 skips both gmin stepping methods and goes straight to source stepping. That
# gave the same solution to within 0.2 mV at tt, where ngspice ends up in source stepping
# anyway, and at ss_cold, where the second set used to solve by gmin stepping, in a fifth to
# a tenth of the iterations. Those sets therefore come first.
SOLVER_OPTIONS = [
    "gminsteps=0",
    "gminsteps=0 gmin=1e-10 rshunt=1e9 itl1=500",
    "",
    "gmin=1e-10 rshunt=1e9 itl1=500",
    "gmin=1e-10 rshunt=1e8 itl1=500",
]


def regulator_nodeset(instance, vring, vdd):
    """A .nodeset line that starts the operating point of vreg INSTANCE (whose rail is the net
    VRING) near its running state. Without it the solver often loses the operating point of a
    deck that holds the ring for its kick, because vring only reaches ground through the pass
    device and the MOS capacitors of the ring and the rail."""
    guesses = {vring: 0.45, f"{instance}.gate": vdd - 0.2, f"{instance}.coren": 0.23,
               f"{instance}.corep": 0.23, f"{instance}.refraw": 0.27, f"{instance}.vref": 0.27,
               f"{instance}.detect": 0.0}
    return ".nodeset " + " ".join(f"v({node})={value:.3f}" for node, value in guesses.items())


def pool_size(workers):
    """WORKERS, or fewer where MAKLINK_WORKERS caps the decks run at once on a shared machine."""
    cap = os.environ.get("MAKLINK_WORKERS")
    if not cap:
        return workers
    if not cap.isdigit() or int(cap) < 1:
        raise SimulationError(f"MAKLINK_WORKERS={cap!r} must be a whole number of 1 or more")
    return min(workers, int(cap))


def run_many(runs, workers=3):
    """run() on each (name, body, folder) of RUNS, WORKERS at a time; the logs in order."""
    with ThreadPoolExecutor(max_workers=pool_size(workers)) as pool:
        return list(pool.map(lambda job: run(*job), runs))


def fatal_line(text):
    """The whole log line of the first error that ngspice printed, or None."""
    bad = FATAL.search(text)
    if not bad:
        return None
    end = text.find("\n", bad.end())
    return text[text.rfind("\n", 0, bad.start()) + 1: end if end >= 0 else len(text)].strip()


def measures(text, names):
    """Values of .meas results (or print lines) NAME = value from a log; a missing one raises."""
    found = {}
    for key in names:
        match = re.search(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"measure {key} failed or missing")
        found[key] = float(match.group(1))
    return found


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time vector and a dict of named columns. A missing, empty, truncated
    or garbled file raises SimulationError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise SimulationError(f"waveform file {path} has no data")
    head = lines[0].split()
    if len(head) != len(names) + 1:
        raise SimulationError(f"waveform file {path} has columns {head}, expected time and {names}")
    try:
        data = np.array([[float(x) for x in row.split()] for row in lines[1:] if row.strip()])
    except ValueError as exc:
        raise SimulationError(f"waveform file {path} has a garbled line") from exc
    if data.ndim != 2 or data.shape[1] != len(head):
        raise SimulationError(f"waveform file {path} has ragged rows")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform file {path} has non-finite values")
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise SimulationError(f"waveform file {path} has a time axis that runs backwards")
    # ngspice writes repeated time points around breakpoints, so keep the last of each
    keep = np.append(step > 0, True)
    data = data[keep]
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


def breakpoint_source(times):
    """A source on a node of its own, vgrid, with a corner at each of TIMES. ngspice lands on
    every corner, so the time step stays under their spacing where they are close."""
    points = " ".join(f"{time:.6e} {index % 2}" for index, time in enumerate(times, start=1))
    return f"vgrid grid 0 pwl(0 0 {points})\nrgrid grid 0 1e6"


def wrdata_lines(path, vectors):
    """Control lines that write VECTORS to PATH in the form read_wrdata expects."""
    return (
        "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
        f"wrdata {path} {' '.join(vectors)}\n"
    )


def figure(name, value):
    """Print a figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def cpu_figure():
    """Print the CPU seconds of the bench and of every simulation it has run, as cpu_s."""
    usage = os.times()
    figure("cpu_s", usage.user + usage.system + usage.children_user + usage.children_system)
