"""Run folders and ngspice runs for the block and loop benches."""

import contextvars
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|no such (command|vector)|^Undefined parameter|Too (few|many) parameters",
                   re.M)


# CPU meters of the parts of a bench that run side by side, innermost last
_METERS = contextvars.ContextVar("laitro_cpu_meters", default=())
_METER_LOCK = threading.Lock()


class _Meter:
    def __init__(self):
        self.seconds = 0.0


def child_cpu_seconds():
    """CPU seconds of the finished ngspice runs of this part of the bench, or of the whole process outside parts."""
    meters = _METERS.get()
    if meters:
        return meters[-1].seconds
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def charge(seconds):
    """Add a finished run's CPU to the meter of its part and of every part that holds it."""
    with _METER_LOCK:
        for meter in _METERS.get():
            meter.seconds += seconds


def part(function, *args, **kwargs):
    """A call of function that runs as a part of its own, for a thread pool.

    Its runs count towards child_cpu_seconds inside it and inside every part that started it.
    """
    context = contextvars.copy_context()

    def run():
        _METERS.set(_METERS.get() + (_Meter(),))
        return function(*args, **kwargs)

    return lambda: context.run(run)


class BenchError(Exception):
    pass


def progress(line, environ=os.environ):
    """A progress line on stderr, and at the end of the file LAITRO_PROGRESS names, which make's long targets show."""
    print(line, file=sys.stderr, flush=True)
    if path := environ.get("LAITRO_PROGRESS"):
        with open(path, "a") as handle:
            handle.write(line + "\n")


class Session:
    """One corner's run: the header and cells that signoff wrote, and a folder for each deck."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.process = environ["SIGNOFF_PROCESS"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set: run the bench through signoff") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.only = set(filter(None, environ.get("LAITRO_BLOCKS", "").split(",")))
        try:
            self.dtc_pieces = int(environ.get("LAITRO_DTC_PIECES", "1"))
        except ValueError:
            raise BenchError(f"LAITRO_DTC_PIECES is '{environ['LAITRO_DTC_PIECES']}', not a count") from None
        self.run_cpu = {}
        self._lock = threading.Lock()

    def wanted(self, name):
        return not self.only or name in self.only

    def run_folder(self, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for link, target in (("header.spice", self.header), ("cells.spice", self.netlist), ("spice", ROOT / "spice")):
            path = folder / link
            if path.is_symlink() or path.exists():
                path.unlink()
            path.symlink_to(target)
        return folder

    def simulate(self, name, deck, params=None, minutes=90, expect=()):
        """Run bench/decks/DECK.sp in its own folder with the given .params; return the folder.

        Each file in expect must exist and be non-empty afterwards, or the run counts as failed.
        """
        folder = self.run_folder(name)
        lines = [f".param {key}={value}" for key, value in (params or {}).items()]
        (folder / "params.spice").write_text("* bench parameters\n" + "\n".join(lines) + "\n")
        source = ROOT / "bench" / "decks" / f"{deck}.sp"
        if not source.exists():
            raise BenchError(f"no deck {source}")
        (folder / "deck.sp").write_text(source.read_text())
        log = folder / "deck.log"
        cpu, code = self.run_ngspice(name, folder, log, minutes)
        (folder / "cpu.txt").write_text(f"{cpu:.1f}\n")
        text = log.read_text(errors="replace")
        if code != 0:
            raise BenchError(f"{name}: ngspice exited with {code}; see {log}")
        if found := ERROR.search(text):
            raise BenchError(f"{name}: ngspice said '{found.group(0).strip()}'; see {log}")
        for file in expect:
            path = folder / file
            if not path.exists() or path.stat().st_size == 0:
                raise BenchError(f"{name}: the run wrote no {file}; see {log}")
        return folder

    def run_ngspice(self, name, folder, log, minutes):
        """Run ngspice on deck.sp in folder; return the run's own CPU seconds and its exit code.

        The run is reaped with wait4, so that its CPU is its own while other runs of the bench go on in threads.
        """
        progress(f"* {self.corner} {name}: started {time.strftime('%H:%M:%S')}")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            _pid, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        with self._lock:
            self.run_cpu[name] = cpu
        charge(cpu)
        if expired.is_set():
            raise BenchError(f"{name}: ngspice had not finished after {minutes} minutes")
        progress(f"* {self.corner} {name}: ended {time.strftime('%H:%M:%S')}, {cpu:.0f} s of CPU")
        return cpu, process.returncode

    def cpu_of(self, *names):
        """CPU seconds of the named runs together."""
        missing = [name for name in names if name not in self.run_cpu]
        if missing:
            raise BenchError(f"no CPU recorded for {', '.join(missing)}")
        return sum(self.run_cpu[name] for name in names)
