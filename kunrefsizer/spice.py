"""ngspice runner: a pool of libngspice workers that load a deck once and run many points."""

import ctypes
import ctypes.util
import math
import multiprocessing
import numbers
import os
import re
import shutil
import signal
import tempfile
import time
import traceback
from collections import deque
from dataclasses import dataclass
from multiprocessing.connection import wait
from pathlib import Path

import numpy as np

LIBRARY = Path("/usr/local/lib/libngspice.so")
LOG_NAME = "ngspice.log"
INIT_NAME = ".spiceinit"
INIT_MARK = "kunrefsizer: spiceinit read"
POINT_MARK = "*** point "
LOG_TAIL = 12

# polls of a busy worker
POLL_SECONDS = 1.0
# A gmin-stepping point that converges can print nothing for some seconds, so three minutes.
SILENT_POLLS = 180

# ngspice limits in every worker's .spiceinit
#
# ngspice 45 applies option lines of .spiceinit to every circuit that it loads, and a deck's
# own .options override them. Its Newton loop raises any itl1, itl2 or itl4 below 100 to 100
# (the SPICE defaults of 50 and 10 give the same iteration counts as 100), so we write the
# values that take effect. It takes itl6 as another name for srcsteps and ignores itl3 and itl5.
#
# 100 Newton steps a solve are enough for 44 points of the stand-in bandgap
# (benches/sky130/ci_budget) without its nodesets, 33 of which converge only through gmin
# stepping. itl1=300 took 9 of them without stepping but made the run 30 % slower.
# gminsteps=1 and srcsteps=1 choose the adaptive aids (dynamic gmin, then true gmin, then
# source stepping). Fixed ladders of 10 gmin and 10 source steps failed on the same bandgap.
#
# optran is switched off (a step of 0). After failed source stepping it runs a transient and
# takes its end as the operating point, which it reports as a success on a circuit that has
# no DC solution (tests/cases/spice_no_dc_solution.cir), and it ran for minutes on the
# stand-in before it failed.
LIMIT_LINES = (
    "option itl1=100 itl2=100 itl4=100 gminsteps=1 srcsteps=1",
    "optran 1 1 1 0 10u 0",
)

# ngspice 45 texts that fail a point
ERROR_TEXT = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)"
    r"|\berror:"
    r"|could not find a valid modelname"
    r"|unable to find definition of model"
    r"|undefined parameter"
    r"|expression err"
    r"|formula\(\) error"
    r"|simulation\(s\) aborted"
    r"|timestep too small"
    r"|no such vector"
    r"|not or not yet available"
    r"|no such command"
    r"|singular matrix"
    r"|is not a valid \w+ instance line"
    r"|doAnalyses:"
    r"|circuit not parsed"
    r"|cannot recover"
    r"|there aren't any circuits"
    r"|stepping failed"
    r"|gmin step failed"
    r"|(solution|operating point) failed"
    r"|iterations without convergence"
    r"|iteration limit reached"
    r"|non-convergence"
    r"|convergence problems",
    re.IGNORECASE,
)

# ngspice 45 prints these when one Newton solve or one gmin stepping fails, and goes on with
# the next aid (dynamic gmin, true gmin, source stepping). They fail a point only if no later
# stepping of the same command completes. The last line is a behavioural source that
# overflows in a Newton step.
RETRIED_TEXT = re.compile(
    r"gmin step(ping)? failed"
    r"|singular matrix"
    r"|^\s*error: [-+]?(\d|inf|nan)\S*(, [-+]?(\d|inf|nan)\S*)? out of range for \S+\s*$",
    re.IGNORECASE,
)
RECOVERED_TEXT = re.compile(r"stepping completed", re.IGNORECASE)

SEED_OPTION = re.compile(r"^\s*\.?options?\b.*\bseed\b|^\s*set\s+rndseed\b", re.IGNORECASE)
PARAM_VALUE = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


@dataclass(frozen=True)
class Point:
    """One run of the deck. The vectors are read from the plot of the last analysis.

    With every_vector set, the result also holds every vector of that plot under its own
    name in the plot (vref, xdut.pb, vdd#branch), beside the vectors asked for by name.
    """

    name: str
    analysis: tuple[str, ...]
    vectors: tuple[str, ...]
    alter: tuple[tuple[str, float], ...] = ()
    seed: int | None = None
    every_vector: bool = False


class SpiceError(RuntimeError):
    def __init__(self, message, point=None, lines=()):
        self.point = point
        self.lines = tuple(lines)
        text = message
        if self.lines:
            text += "\n" + "\n".join("    " + line for line in self.lines)
        super().__init__(text)


class _Failure(Exception):
    def __init__(self, message, lines=()):
        super().__init__(message)
        self.lines = list(lines)


# deck checks

def deck_lines(netlist):
    """Lines of a deck with the '+' continuations joined."""
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def deck_params(netlist):
    """Top-level .param names, in lower case as ngspice keeps them, with their value text."""
    values = {}
    depth = 0
    for line in deck_lines(netlist):
        words = line.split(None, 1)
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        elif keyword == ".param" and depth == 0 and len(words) > 1:
            for name, value in PARAM_VALUE.findall(words[1]):
                values[name.lower()] = value
    return values


def check_deck(netlist, init=()):
    lines = deck_lines(netlist)
    if not lines or not lines[0].strip():
        raise SpiceError("the deck has no title line")
    body = [line.strip() for line in lines[1:]]
    words = [line.split()[0].lower() for line in body if line and not line.startswith("*")]
    if ".end" not in words:
        raise SpiceError("the deck has no .end line")
    if ".control" in words or ".endc" in words:
        raise SpiceError("the deck must not contain a .control section")
    for line in body:
        words = line.replace('"', " ").split()
        keyword = words[0].lower() if words else ""
        if keyword in (".include", ".inc", ".lib") and len(words) > (2 if keyword == ".lib" else 1):
            if not Path(os.path.expanduser(words[1])).is_absolute():
                raise SpiceError(f"the deck names a file by a relative path, which a worker cannot "
                                 f"find from its own folder: {line}")
    for line in init:
        if "\n" in line:
            raise SpiceError(f"init line {line!r} spans several lines")
    for line in [*body, *init]:
        if SEED_OPTION.search(line):
            raise SpiceError(f"'{line}' sets the random seed by option, which makes every mismatch "
                             f"sample the same, so the runner seeds each point itself")


def check_point(point, params):
    if not point.analysis or not point.vectors:
        raise SpiceError(f"point {point.name}: needs at least one analysis and one vector",
                         point=point.name)
    for command in [*point.analysis, *point.vectors]:
        if not isinstance(command, str) or "\n" in command or not command.strip():
            raise SpiceError(f"point {point.name}: blank or multi-line command {command!r}",
                             point=point.name)
        if SEED_OPTION.search(command):
            raise SpiceError(f"point {point.name}: sets the seed by option: {command}",
                             point=point.name)
    for name, value in point.alter:
        if name.lower() not in params:
            raise SpiceError(f"point {point.name}: alterparam {name} is not a .param of the deck",
                             point=point.name)
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise SpiceError(f"point {point.name}: alterparam {name} = {value!r}", point=point.name)
    seed = point.seed
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, numbers.Integral)
                             or seed < 1):
        raise SpiceError(f"point {point.name}: seed {seed!r} is not a positive integer",
                         point=point.name)


def pool_size(workers=None, points=None):
    size = len(os.sched_getaffinity(0)) if workers is None else workers
    if isinstance(size, bool) or not isinstance(size, numbers.Integral) or size < 1:
        raise SpiceError(f"worker count {workers!r} is not a positive integer")
    if points is not None:
        size = min(size, max(points, 1))
    return int(size)


def ngspice_errors(lines):
    """The lines of ngspice output that fail a point, with blanks squeezed."""
    picked = set()
    retried = []
    for index, line in enumerate(lines):
        if RECOVERED_TEXT.search(line):
            retried.clear()
        elif ERROR_TEXT.search(line):
            if RETRIED_TEXT.search(line):
                retried.append(index)
                continue
            picked.add(index)
            # "Error on line N or its substitute:" quotes the line on the next one
            if line.rstrip().endswith(":") and index + 1 < len(lines):
                picked.add(index + 1)
    picked.update(retried)
    return [" ".join(lines[index].split()) for index in sorted(picked)]


# libngspice in one process

class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(ctypes.c_double)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


def library_path():
    if LIBRARY.is_file():
        return str(LIBRARY)
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError(f"libngspice not found ({LIBRARY} or the linker's search path)")
    return found


class Engine:
    """One libngspice in this process, with its output kept line by line.

    libngspice keeps global state and is not thread-safe, so a process must never hold two.
    """

    def __init__(self, log_path, activity=None):
        self.log = open(log_path, "a", buffering=1)
        self.activity = activity
        self.lines = []
        self.exited = None
        self.altered = set()
        self.library = ctypes.CDLL(library_path())
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # keep the callbacks referenced for the life of the library
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(self._on_status), _EXIT(self._on_exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, None, None)

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        self.log.write(line + "\n")
        self._count()
        return 0

    def _on_status(self, text, ident, user):
        self._count()
        return 0

    def _count(self):
        if self.activity is not None:
            self.activity.value += 1

    def _on_exit(self, status, immediate, quitting, ident, user):
        self.exited = status
        self._on_text(f"ngspice exit {status} (immediate {bool(immediate)}, quit {bool(quitting)})".encode(),
                      ident, user)
        return 0

    def errors(self, start=0):
        return ngspice_errors(self.lines[start:])

    def check(self, start, what):
        if self.exited is not None:
            raise _Failure(f"ngspice asked to be unloaded (exit {self.exited}) after {what}",
                           self.errors(start) or self.lines[start:][-LOG_TAIL:])
        errors = self.errors(start)
        if errors:
            raise _Failure(f"ngspice reported an error after {what}", errors)

    def command(self, text):
        self.log.write(f"> {text}\n")
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        self.check(start, f"'{text}'")
        if status != 0:
            raise _Failure(f"ngspice refused '{text}' (status {status})", self.lines[start:])

    def load(self, netlist):
        start = len(self.lines)
        lines = [line.encode() for line in netlist.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        status = self.library.ngSpice_Circ(array)
        self.check(start, "loading the deck")
        if status != 0:
            raise _Failure(f"the deck did not load (status {status})", self.lines[start:][-LOG_TAIL:])
        self.command("destroy all")

    def vector(self, plot, name):
        start = len(self.lines)
        info = self.library.ngGet_Vec_Info(f"{plot}.{name}".encode())
        if not info or info.contents.length < 1:
            raise _Failure(f"no vector {name} in plot {plot}", self.lines[start:])
        vector = info.contents
        if vector.real:
            return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
        pairs = np.ctypeslib.as_array(vector.complex, shape=(vector.length, 2))
        return pairs[:, 0] + 1j * pairs[:, 1]

    def vector_names(self, plot):
        names = []
        array = self.library.ngSpice_AllVecs(plot.encode())
        if not array:
            raise _Failure(f"ngspice lists no vectors for plot {plot}", self.lines[-LOG_TAIL:])
        while array[len(names)] is not None:
            names.append(array[len(names)].decode(errors="replace"))
        return names

    def run(self, point, defaults):
        del self.lines[:]
        self.log.write(f"{POINT_MARK}{point.name}\n")

        # An alterparam stays in force until it is changed, so a name that the last
        # point altered and this one does not is set back to its text in the deck.
        names = {name.lower() for name, _ in point.alter}
        for name in sorted(self.altered - names):
            self.command(f"alterparam {name} = {defaults[name]}")
        self.altered = names
        for name, value in point.alter:
            self.command(f"alterparam {name.lower()} = {float(value)!r}")

        # reset draws new mismatch values, so the seed goes in just before it
        if point.seed is not None:
            self.command(f"setseed {int(point.seed)}")
        self.command("reset")
        for command in point.analysis:
            self.command(command)

        plot = self.library.ngSpice_CurPlot().decode()
        if plot == "const":
            raise _Failure("the analysis made no plot", self.lines[-LOG_TAIL:])
        vectors = {name: self.vector(plot, name) for name in point.vectors}
        if point.every_vector:
            for name in self.vector_names(plot):
                if name not in vectors:
                    vectors[name] = self.vector(plot, name)
        self.command("destroy all")
        return vectors


# worker process

def _serve(connection, netlist, folder, init_lines, activity):
    # first sign of life for the parent's polls
    activity.value += 1

    # Our own process group, so that the pool can end a command that ngspice started
    # (shell) along with the worker, and a Ctrl-C at the terminal reaches the parent only.
    os.setpgid(0, 0)
    folder = Path(folder)
    os.chdir(folder)
    log_path = folder / LOG_NAME

    # anything the library prints past its callbacks lands in the log too
    descriptor = os.open(log_path, os.O_WRONLY | os.O_CREAT | os.O_APPEND, 0o644)
    os.dup2(descriptor, 1)
    os.dup2(descriptor, 2)
    os.close(descriptor)
    os.environ["OMP_NUM_THREADS"] = "1"

    # libngspice 45 reads .spiceinit from the working folder only, never from HOME or
    # SPICE_USERINIT_DIR, so each worker writes its own and checks that it was read.
    init = ["* kunrefsizer worker", *LIMIT_LINES, *init_lines, "set num_threads=1", f"echo {INIT_MARK}"]
    (folder / INIT_NAME).write_text("\n".join(init) + "\n")

    try:
        engine = Engine(log_path, activity)
        if INIT_MARK not in engine.lines:
            raise _Failure(f"ngspice did not read {folder / INIT_NAME}", engine.lines[-LOG_TAIL:])
        engine.check(0, f"reading {INIT_NAME}")
        engine.load(netlist)
        defaults = deck_params(netlist)
        connection.send(("ready",))

        while True:
            try:
                point = connection.recv()
            except EOFError:
                return
            if point is None:
                return
            vectors = engine.run(point, defaults)
            connection.send(("done", point.name, vectors))
    except _Failure as failure:
        connection.send(("failed", str(failure), failure.lines))
    except Exception as error:
        connection.send(("failed", f"{type(error).__name__}: {error}",
                         traceback.format_exc().splitlines()[-LOG_TAIL:]))


@dataclass
class _Worker:
    number: int
    process: multiprocessing.Process
    connection: object
    folder: Path
    activity: object
    point: Point | None = None
    ready: bool = False
    seen: int = 0
    silent: int = 0

    def heard(self):
        self.seen = self.activity.value
        self.silent = 0


def check_polls(poll_seconds, silent_polls):
    if (isinstance(poll_seconds, bool) or not isinstance(poll_seconds, numbers.Real)
            or not math.isfinite(poll_seconds) or poll_seconds <= 0):
        raise SpiceError(f"poll interval {poll_seconds!r} is not a positive number of seconds")
    if isinstance(silent_polls, bool) or not isinstance(silent_polls, numbers.Integral) or silent_polls < 1:
        raise SpiceError(f"silent poll count {silent_polls!r} is not a positive integer")


class Pool:
    """Workers that hold one deck each and are kept between calls of run.

    The parent polls its workers every poll_seconds. A worker that loads the deck or runs a
    point and whose ngspice prints nothing and reports no status for silent_polls polls in a
    row is ended, and run fails that point.
    """

    def __init__(self, netlist, workers=None, folder=None, init_lines=(), poll_seconds=POLL_SECONDS,
                 silent_polls=SILENT_POLLS):
        check_polls(poll_seconds, silent_polls)
        self.poll_seconds = float(poll_seconds)
        self.silent_polls = int(silent_polls)
        self.init_lines = tuple(init_lines)
        check_deck(netlist, self.init_lines)
        self.netlist = netlist
        self.params = deck_params(netlist)
        self.size = pool_size(workers)
        self._temporary = folder is None
        if folder is None:
            folder = tempfile.mkdtemp(prefix="kunrefsizer-spice-")
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self._context = multiprocessing.get_context("spawn")
        self._workers = {}

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    @property
    def pids(self):
        return {number: worker.process.pid for number, worker in self._workers.items()}

    def _start(self, number):
        folder = self.folder / f"worker_{number}"
        folder.mkdir(exist_ok=True)
        parent_end, child_end = self._context.Pipe()
        activity = self._context.Value("Q", 0, lock=False)
        process = self._context.Process(target=_serve, name=f"ngspice worker {number}", daemon=True,
                                        args=(child_end, self.netlist, str(folder), self.init_lines, activity))
        process.start()
        child_end.close()
        self._workers[number] = _Worker(number, process, parent_end, folder, activity)

    def _stop(self, worker):
        if worker.process.is_alive():
            # An unreaped worker still holds its pid, so that group can only be the worker's own.
            # A worker that has not made its group yet is ended by kill alone.
            try:
                os.killpg(worker.process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            worker.process.kill()
        worker.process.join()
        worker.connection.close()
        self._workers.pop(worker.number, None)

    def _failure(self, worker, text, lines):
        subject = f"point {worker.point.name}" if worker.point else "loading the deck"
        log = worker.folder / LOG_NAME
        return worker.point, f"{subject} failed in worker {worker.number}: {text} (log {log})", lines

    @staticmethod
    def _log_tail(worker):
        try:
            return (worker.folder / LOG_NAME).read_text(errors="replace").splitlines()[-LOG_TAIL:]
        except OSError:
            return []

    def _death(self, worker):
        worker.process.join()
        code = worker.process.exitcode
        if code is not None and code < 0:
            how = f"the worker process was killed by {signal.Signals(-code).name}"
        else:
            how = f"the worker process ended with exit code {code}"
        return ("died", how, self._log_tail(worker))

    def _silent(self, worker):
        """Count one poll of a loading or busy worker and say whether it has been silent too long."""
        activity = worker.activity.value
        # the start of the worker's Python is not counted, only silence after its first sign
        if activity != worker.seen or activity == 0:
            worker.heard()
            return False
        worker.silent += 1
        return worker.silent >= self.silent_polls

    def _receive(self, worker):
        """Next message of a worker, None while it works, or a 'died' message."""
        if worker.connection.poll():
            try:
                return worker.connection.recv()
            except (EOFError, OSError):
                pass
        elif worker.process.is_alive():
            return None
        return self._death(worker)

    def run(self, points, progress=None):
        points = list(points)
        names = [point.name for point in points]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise SpiceError(f"point names must be unique: {', '.join(map(str, repeated))}")
        for point in points:
            check_point(point, self.params)
        if not points:
            return {}

        for worker in list(self._workers.values()):
            if not worker.process.is_alive():
                self._stop(worker)
        for number in range(1, pool_size(self.size, len(points)) + 1):
            if number not in self._workers:
                self._start(number)

        pending = deque(points)
        results = {}
        failures = []
        next_poll = time.monotonic() + self.poll_seconds
        try:
            while True:
                if failures:
                    for worker in [w for w in self._workers.values() if not w.ready]:
                        self._stop(worker)
                else:
                    for worker in self._workers.values():
                        if worker.ready and worker.point is None and pending:
                            worker.point = pending.popleft()
                            worker.heard()
                            try:
                                worker.connection.send(worker.point)
                            except OSError:
                                # a dead worker is picked up by its sentinel below
                                pass

                busy = [w for w in self._workers.values() if w.point is not None]
                loading = [w for w in self._workers.values() if not w.ready]
                if busy:
                    watched = busy + loading
                elif pending and not failures:
                    watched = loading
                    if not watched:
                        raise SpiceError("no ngspice worker is left to run the pending points")
                else:
                    break

                wait([w.connection for w in watched] + [w.process.sentinel for w in watched],
                     timeout=max(0.0, next_poll - time.monotonic()))
                for worker in watched:
                    message = self._receive(worker)
                    if message is None:
                        continue
                    worker.heard()
                    if message[0] == "ready":
                        worker.ready = True
                    elif message[0] == "done":
                        _, name, vectors = message
                        results[name] = vectors
                        worker.point = None
                        if progress is not None:
                            progress(len(results), len(points), name)
                    else:
                        failures.append(self._failure(worker, *message[1:]))
                        self._stop(worker)

                # poll
                now = time.monotonic()
                if now < next_poll:
                    continue
                next_poll = now + self.poll_seconds
                for worker in watched:
                    if worker.number not in self._workers or (worker.ready and worker.point is None):
                        continue
                    if self._silent(worker):
                        text = (f"ngspice showed no progress for {worker.silent} polls of "
                                f"{self.poll_seconds:g} s, so the worker was ended")
                        failures.append(self._failure(worker, text, self._log_tail(worker)))
                        self._stop(worker)
        finally:
            for worker in [w for w in self._workers.values() if w.point is not None]:
                self._stop(worker)

        if failures:
            # keep a temporary folder, because the message names the logs in it
            self._temporary = False
            point, text, lines = failures[0]
            others = [f"also {other_text}" for _, other_text, _ in failures[1:]]
            if pending:
                others.append(f"{len(pending)} of {len(points)} points were not run")
            message = "; ".join([text, *others])
            raise SpiceError(message, point=point.name if point else None, lines=lines)
        return {point.name: results[point.name] for point in points}

    def close(self):
        for worker in list(self._workers.values()):
            if worker.ready and worker.point is None and worker.process.is_alive():
                try:
                    worker.connection.send(None)
                except OSError:
                    pass
                worker.process.join()
            self._stop(worker)
        if self._temporary:
            shutil.rmtree(self.folder, ignore_errors=True)
            self._temporary = False


def run_points(netlist, points, workers=None, folder=None, init_lines=(), progress=None,
               poll_seconds=POLL_SECONDS, silent_polls=SILENT_POLLS):
    """Run every point on a fresh pool and return its vectors by point name."""
    points = list(points)
    size = pool_size(workers, len(points))
    with Pool(netlist, workers=size, folder=folder, init_lines=init_lines, poll_seconds=poll_seconds,
              silent_polls=silent_polls) as pool:
        return pool.run(points, progress=progress)
