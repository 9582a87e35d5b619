"""Run ngspice decks for the benches, under signoff or on their own."""

import io
import os
import re
import select
import signal
import subprocess
import sys
import tempfile
import threading
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "asap7"

# CORNERS
# Kept equal to the specification's corners; used only when a bench runs outside signoff.
CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, cap_scale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=125, cap_scale=1.15),
    "ff": dict(process="FF", vdd=0.735, temp=-40, cap_scale=0.85),
}


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner_name()]["vdd"]


WIRE_LOADS = ("normal", "doubled")


def wire_load():
    """The wire-load choice outside signoff (WIRE_LOAD), as the [vars] entry sets it under it."""
    choice = os.environ.get("WIRE_LOAD", "normal")
    if choice not in WIRE_LOADS:
        raise SimulationError(f"WIRE_LOAD={choice!r}: not one of {', '.join(WIRE_LOADS)}")
    return choice


def header_text(corner=None):
    """Model, temperature and parameters of the corner, as signoff gives them."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path and corner is None:
        return Path(path).read_text()
    c = CORNERS[corner or corner_name()]
    return "\n".join([
        f"* {corner or corner_name()}",
        f".include {KIT}/models/ngspice/7nm_{c['process']}.pm",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param cap_scale={c['cap_scale']}",
        f'.include "{ROOT}/spice/wire_load_{wire_load()}.spice"',
        f'.include "{ROOT}/spice/junctions.spice"',
        "",
    ])


def temperature():
    """The temperature (C) of the header that the runs use."""
    match = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", header_text())
    if len(match) != 1:
        raise SimulationError(f"the header sets the temperature {len(match)} times, once expected")
    return float(match[0])


def junctions(fins):
    """Source and drain junction parameters of a FinFET, by the rule of spice/junctions.spice."""
    return (f"asej='junction_area({fins} )' adej='junction_area({fins} )' "
            f"psej='junction_perimeter({fins} )' pdej='junction_perimeter({fins} )'")


def netlist_text(cells):
    """The cells' netlists: signoff's under a run, else the built ones.

    Outside signoff the kit cells that a listed cell places come along, so a bench that names
    the dco need not know which kit drivers it holds.
    """
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text() + "\n"
    wanted, lines = list(cells), []
    for cell in wanted:
        built = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not built.exists():
            raise SimulationError(f"no netlist for cell {cell}: run make netlists")
        lines.append(f'.include "{built}"')
        wanted += [kit for kit in kit_cells(built.read_text()) if kit not in wanted]
    return "\n".join(lines) + "\n"


def kit_cells(text):
    """Names of the kit cells that the subcircuit instances of a netlist place, in order."""
    names = re.findall(r"(?im)^x\S*\s.*?\s(\w+_ASAP7_75t_[RLS]+)\s*$", text)
    return list(dict.fromkeys(names))


def expand(netlist):
    """Replace .include lines of built cells by their text, so subckts can be copied."""
    def read(match):
        path = Path(match.group(1))
        if not path.exists():
            raise SimulationError(f"{path}: missing")
        return path.read_text()
    return re.sub(r'(?im)^\.include\s+"([^"]+\.spice)"\s*$', read, netlist)


def spiceinit(folder):
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {KIT}/models/osdi/bsimcmg.osdi\n"
    )


def run(deck, folder, name="run", timeout=3600):
    """Write deck to folder/name.sp, run ngspice in batch mode, and return its log.

    ngspice exits 0 after an aborted transient, so the log is read for errors and
    for the end of the analysis. The run's user CPU goes to LEDGER under folder,
    also when the run fails or times out.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    returncode, log, seconds = child(["ngspice", "-b", f"{name}.sp"], folder, timeout)
    LEDGER.add(folder, seconds)
    if returncode is None:
        raise SimulationError(f"{folder / name}: ngspice timed out after {timeout} s")
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in without_finished_stepping(log).splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|singular matrix", line, re.I)
           and "no error" not in line.lower()]
    if returncode != 0 or bad:
        raise SimulationError(f"{folder / name}: ngspice failed: {bad[:3] or returncode}")
    return log


# A singular matrix met on the way through source or gmin stepping is part of the search,
# and only a stepping that does not complete fails the operating point.
FINISHED_STEPPING = re.compile(
    r"^Note: Starting (?:dynamic |true )?(source|gmin) stepping\s*$"
    r"(?:(?!stepping failed|Note: Starting).)*?"
    r"^Note: (?:dynamic |true )?\1 stepping completed\s*$", re.I | re.M | re.S)


def without_finished_stepping(log):
    """The log less the lines of every source or gmin stepping that completed."""
    return FINISHED_STEPPING.sub("", log)


# CPU ACCOUNTING
def child(command, folder, timeout):
    """Run command in folder and return its exit code (None on a time-out), its stdout and
    stderr as one text, and its own user CPU seconds.

    The child is reaped by wait4, because the children's rusage of the process mixes runs
    that overlap in threads. Output goes to files, so a long log cannot fill a pipe.
    """
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=out, stderr=err)
        finished, status, usage = reap(process, timeout)
        text = ""
        for stream in (out, err):
            stream.seek(0)
            text += io.TextIOWrapper(io.BytesIO(stream.read())).read()
    code = os.waitstatus_to_exitcode(status) if finished else None
    return code, text, usage.ru_utime


def reap(process, timeout):
    """Wait for process for at most timeout seconds, kill it after that, and reap it."""
    finished = False
    try:
        handle = os.pidfd_open(process.pid)
        try:
            poller = select.poll()
            poller.register(handle, select.POLLIN)
            finished = bool(poller.poll(timeout * 1000))
        finally:
            os.close(handle)
    finally:
        # Popen.kill would poll, and so reap, a child that has just ended
        if not finished:
            os.kill(process.pid, signal.SIGKILL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return finished, status, usage


class Ledger:
    """User CPU seconds of the finished ngspice runs, by run folder."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = []

    def add(self, folder, seconds):
        with self.lock:
            self.runs.append((Path(folder).resolve(), seconds))

    def seconds(self, *folders):
        """Seconds of the runs in any of folders or below them."""
        roots = [Path(folder).resolve() for folder in folders]
        with self.lock:
            return sum(seconds for path, seconds in self.runs
                       if any(path == root or root in path.parents for root in roots))


LEDGER = Ledger()


class Parts:
    """CPU minutes of a bench's parts, each part the runs in its own folders.

    Runs are counted by folder and not by thread, because the benches start their ngspice
    runs from worker threads of their own. Two parts never share a folder.
    """

    def __init__(self, ledger=None):
        self.ledger = LEDGER if ledger is None else ledger
        self.folders = {}

    def add(self, name, *folders):
        if not folders:
            raise ValueError(f"part {name} has no run folder")
        folders = [Path(folder).resolve() for folder in folders]
        for other, taken in self.folders.items():
            for mine in folders:
                for theirs in taken:
                    if other != name and (mine == theirs or mine in theirs.parents
                                          or theirs in mine.parents):
                        raise ValueError(f"parts {name} and {other} share the folder {theirs}")
        self.folders[name] = self.folders.get(name, []) + folders

    def minutes(self, name):
        return self.ledger.seconds(*self.folders[name]) / 60

    def total(self):
        return sum(self.minutes(name) for name in self.folders)


class WholeLines(io.TextIOBase):
    """A stream that passes on whole lines only, so lines printed by two threads never mix.

    print writes its text and its line end in two calls, and another thread can write in
    between. Each thread's text waits here until its line ends.
    """

    def __init__(self, stream):
        self.stream = stream
        self.lock = threading.Lock()
        self.pending = threading.local()

    def write(self, text):
        lines = getattr(self.pending, "text", "") + text
        cut = lines.rfind("\n") + 1
        self.pending.text = lines[cut:]
        if cut:
            with self.lock:
                self.stream.write(lines[:cut])
        return len(text)

    def flush(self):
        rest, self.pending.text = getattr(self.pending, "text", ""), ""
        with self.lock:
            self.stream.write(rest)
            self.stream.flush()

    def writable(self):
        return True


@contextmanager
def whole_lines():
    """Standard output in whole lines while the block runs."""
    stream = sys.stdout
    sys.stdout = WholeLines(stream)
    try:
        yield
    finally:
        sys.stdout.flush()
        sys.stdout = stream


# A step that collapses on a sharp REF edge passes with a charge tolerance far below the
# default 10 fC, which is more than the charge of a fF node.
TIGHT_CHGTOL = 1e-17


def tightened(deck):
    """The deck with a charge tolerance of TIGHT_CHGTOL after its trap options line."""
    match = re.search(r"(?im)^\.options method=trap\b.*$", deck)
    if not match:
        raise SimulationError("deck has no trap options line to tighten")
    return deck[:match.end()] + f"\n.options chgtol={TIGHT_CHGTOL:.0e}" + deck[match.end():]


def breakpoint_lines(times):
    """A PWL source with a corner at every time, on its own 1 kOhm resistor.

    ngspice cuts its step after every breakpoint to a tenth of the gap to the next one, so
    dense corners hold the step short there and nowhere else. The source drives nothing else.
    """
    times = sorted(set(float(time) for time in times))
    if not times or times[0] <= 0:
        raise ValueError("breakpoints must lie after zero")
    corners = " ".join(f"{time:.6e} 0" for time in times)
    return [f"vbreak breaks 0 pwl(0 0 {corners})", "rbreak breaks 0 1k"]


def collapsed(error):
    """True when a run stopped on a collapsed time step (or the singular matrix before it)."""
    text = str(error).lower()
    return "timestep too small" in text or "singular matrix" in text


def first_finished(attempts, run):
    """(name, result) of the first (name, deck) attempt that run finishes.

    A run that stops on a collapsed step moves on to the next attempt. Any other failure, and
    the last attempt's, is raised.
    """
    for number, (name, deck) in enumerate(attempts):
        try:
            return name, run(deck)
        except SimulationError as error:
            if not collapsed(error) or number == len(attempts) - 1:
                raise
    raise SimulationError("no attempt to run")


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with 'set wr_singlescale' into (time, columns...)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {columns + 1}")
    return data[:, 0], data[:, 1:]
