"""signoff command benches of the bandgap on both kits: temp_sweep, trim, startup, psrr, loop and noise."""

import argparse
import math
import numbers
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import block, core, plot, spice
from .equations import box_tc_ppm

TOP = "bandgap"
PORTS = ("VDD", "VSS", "VREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4")
INSTANCE = "xdut"
MID_CODE = 16
LOAD_CAP = "2p"

REFERENCE_C = 27.0
LOW_C = -40.0
HIGH_C = 125.0
TEMP_MATCH_C = 1e-6
SWEEP_VECTORS = ("temp-sweep", "v(vref)", "i(vdd)")
TRIM_NETS = tuple(f"trim{bit}" for bit in range(5))

# checks at every DC point
RAIL_MARGIN_V = 0.3
# The start-up's st drives the gates of its kick, injection and clamp NMOS and sits at a few mV
# while the block runs. A 2/1.5 um HV NMOS of either kit passes 10 nA at 0.30 V or more of gate
# voltage at ff and 125 C, and about 0.2 nA at 0.1 V, so st above 0.1 V means the start-up is on.
STARTUP_NODE = f"{INSTANCE}.xstart.st"
STARTUP_OFF_V = 0.1
# inner nodes of SG13G2 kit subcircuits that hold a temperature rise in kelvin
THERMAL_NODES = {"npn13g2": "t", "rppd": "dt"}
STEPPING_TEXT = re.compile(r"starting (dynamic gmin|true gmin|spice3 gmin|source) stepping", re.IGNORECASE)

# A passing settling time must be followed by at least as long again inside the band,
# so each run lasts the 20 us limit twice past its start (the end of the ramp, or 0).
RAMP_US = 10.0
LIMIT_US = 20.0
RAMP_STOP_US = RAMP_US + 2 * LIMIT_US
ZERO_STOP_US = 2 * LIMIT_US
TRAN_STEP = "10n"
TRAN_VECTORS = ("time", "v(vref)", "i(vdd)")
BAND = 0.005
FINAL_WINDOW_V = (1.15, 1.30)
ZERO_CURRENT_A = 10e-9
# bias and core nets of the block in their zero-current state; pb is a PMOS gate line
ZERO_STATE = (("pb", "vdd"), ("nb", 0.0), ("x", 0.0), ("y", 0.0), ("en", 0.0))

# signoff 1.6c's .spiceinit for sky130; ngbehavior=hsa changes how the kit's MOS models are binned
SIGNOFF_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

SUPPLY_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SEED_LINE = re.compile(r"^\s*\.options?\b.*\bseed\s*=\s*(\S*)", re.IGNORECASE | re.MULTILINE)
# a header that loads the kits' mismatch sections, as a .lib line or written out (SKY130)
MISMATCH_LINE = re.compile(r"^\s*\.(lib\s.*(_mm|_mismatch)\s*$|param\s.*\bmc_mm_switch\s*=\s*1\b)",
                           re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# inputs from signoff

@dataclass(frozen=True)
class Inputs:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp_c: float


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise BenchError(f"{what} is {text!r}, which is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text!r}, which is not finite")
    return value


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the {what} {path} does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"the {what} {path} is empty")
    return text


def read_header(path):
    """Supply and temperature of the corner from signoff's header; the last .param vdd wins, as in ngspice."""
    text = read_text(path, "model header")
    supplies = SUPPLY_LINE.findall(text)
    temps = TEMP_LINE.findall(text)
    if not supplies:
        raise BenchError(f"the model header {path} has no line '.param vdd=VOLTS'")
    if not temps:
        raise BenchError(f"the model header {path} has no line '.temp CELSIUS'")
    vdd = number(supplies[-1], f"vdd in {path}")
    temp_c = number(temps[-1], f".temp in {path}")
    if vdd <= 0:
        raise BenchError(f"the model header {path} sets vdd to {vdd:g} V; it must be positive")
    return vdd, temp_c


def subckt_ports(text, name):
    """Ports of .subckt NAME, with '+' lines joined, or None where the netlist has no such subcircuit."""
    for line in spice.deck_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    return None


def check_netlist(path):
    text = read_text(path, "cell netlist")
    ports = subckt_ports(text, TOP)
    if ports is None:
        raise BenchError(f"the cell netlist {path} has no .subckt {TOP}")
    if [port.upper() for port in ports] != list(PORTS):
        raise BenchError(f"in {path} .subckt {TOP} has the ports {' '.join(ports)}; the bench needs "
                         f"{' '.join(PORTS)}")
    words = [line.split()[0].lower() for line in spice.deck_lines(text) if line.split()]
    if words.count(".ends") < words.count(".subckt"):
        raise BenchError(f"the cell netlist {path} has a .subckt without its .ends")


def inputs_from(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    for value, option, variable in ((header, "--header", "SIGNOFF_HEADER"), (netlist, "--netlist", "SIGNOFF_NETLIST"),
                                    (folder, "--dir", "SIGNOFF_DIR")):
        if not value:
            raise BenchError(f"no {option} was given and {variable} is not set")
    vdd, temp_c = read_header(header)
    told = os.environ.get("SIGNOFF_VDD")
    if told and not args.header and not math.isclose(number(told, "SIGNOFF_VDD"), vdd, rel_tol=1e-9):
        raise BenchError(f"SIGNOFF_VDD is {told} V but the header sets vdd to {vdd:g} V")
    check_netlist(netlist)
    return Inputs(Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve(), vdd, temp_c)


def init_lines():
    """signoff's own .spiceinit lines, which libngspice would not read by itself.

    libngspice reads .spiceinit from its working folder only, so each runner worker gets them
    in its own. Outside signoff the bench takes what signoff writes for sky130.
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = Path(folder, ".spiceinit") if folder else None
    if path is None or not path.is_file():
        return list(SIGNOFF_INIT)
    return [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]


# decks

def code_nodes(code):
    """TRIM0 to TRIM4 on the supply or on ground; TRIM4 is the MSB."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < 32:
        raise BenchError(f"trim code {code!r} is not a whole number from 0 to 31")
    return ["vdd" if code >> bit & 1 else "0" for bit in range(5)]


def code_commands(code, vdd):
    """alter lines that set the TRIM sources to a code, with a 1 at VDD."""
    levels = [vdd if node == "vdd" else 0 for node in code_nodes(code)]
    return tuple(f"alter v{net} dc {level:.12g}" for net, level in zip(TRIM_NETS, levels))


def deck(inputs, title, supply, extra=()):
    return "\n".join([
        f"* {title}",
        f'.include "{inputs.header}"',
        f'.include "{inputs.netlist}"',
        f"{INSTANCE} vdd 0 vref {' '.join(code_nodes(MID_CODE))} {TOP}",
        f"VDD vdd 0 {supply}",
        f"CLOAD vref 0 {LOAD_CAP}",
        *extra,
        ".end",
    ]) + "\n"


def block_deck(inputs, title, ac=False):
    """The block with a source on every TRIM pin, at code 16, so that alter changes the code.

    The supply has its DC value in a DC analysis and ramps from 0 V in a transient. With ac,
    it also carries 1 V of ripple in an AC or noise analysis.
    """
    levels = ["{vdd}" if node == "vdd" else "0" for node in code_nodes(MID_CODE)]
    return "\n".join([
        f"* {title}",
        f'.include "{inputs.header}"',
        f'.include "{inputs.netlist}"',
        f"{INSTANCE} vdd 0 vref {' '.join(TRIM_NETS)} {TOP}",
        f"VDD vdd 0 dc {{vdd}}{' ac 1' if ac else ''} pwl(0 0 {RAMP_US:g}u {{vdd}})",
        *(f"V{net} {net} 0 dc {level}" for net, level in zip(TRIM_NETS, levels)),
        f"CLOAD vref 0 {LOAD_CAP}",
        ".end",
    ]) + "\n"


def sweep_deck(inputs):
    return deck(inputs, f"temp_sweep: {TOP} at code {MID_CODE}", "{vdd}")


def ramp_deck(inputs):
    return deck(inputs, f"startup: supply ramp of {RAMP_US:g} us from 0 V", f"PWL(0 0 {RAMP_US:g}u {{vdd}})")


def has_divider(inputs, cells=None):
    """Whether the block has an output divider cell, so that the core hangs from its tap t."""
    if cells is not None:
        return Path(cells, DIVIDER + ".spice").is_file()
    return subckt_ports(read_text(inputs.netlist, "cell netlist"), DIVIDER) is not None


def zero_state_deck(inputs):
    state = ZERO_STATE + ((("t", 0.0),) if has_divider(inputs) else ())
    levels = [("vref", 0.0)] + [(f"{INSTANCE}.{net}", inputs.vdd if level == "vdd" else level)
                                for net, level in state]
    conditions = ".ic " + " ".join(f"v({node})={level:.6g}" for node, level in levels)
    return deck(inputs, "startup: zero-current state at full supply", "{vdd}", [conditions])


# one ngspice worker and its log

def reported_errors(lines):
    """Lines in which ngspice reports an error, recovered or not; its warnings are left out."""
    return [line.strip() for line in lines
            if spice.ERROR_TEXT.search(line) and not re.match(r"\s*(warning|note)\b", line, re.IGNORECASE)]


def stepping_runs(lines):
    """How many gmin or source steppings ngspice started, each a fallback from a plain Newton solve."""
    return sum(1 for line in lines if STEPPING_TEXT.search(line))


def nodeset_lines(nodes, per_line=8):
    names = sorted(nodes)
    return [".nodeset " + " ".join(f"v({name})={float(nodes[name]):.9g}" for name in names[start:start + per_line])
            for start in range(0, len(names), per_line)]


class Simulator:
    """One deck on one ngspice worker, with the log lines of each point."""

    def __init__(self, text, folder):
        self.text = text
        self.folder = Path(folder)
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        (self.folder / "deck.sp").write_text(text)
        self.pool = spice.Pool(text, workers=1, folder=self.folder, init_lines=init_lines())

    def run(self, point):
        return self.pool.run([point])[point.name]

    def lines(self, name):
        found = []
        for log in sorted(self.folder.glob(f"worker_*/{spice.LOG_NAME}")):
            inside = False
            for line in log.read_text(errors="replace").splitlines():
                if line.startswith(spice.POINT_MARK):
                    inside = line[len(spice.POINT_MARK):].strip() == name
                elif inside:
                    found.append(line)
        return found

    def errors(self, name):
        return reported_errors(self.lines(name))

    def seeded(self, nodes, label):
        """The same deck on a worker of its own, with a nodeset on every node given.

        A header with '.option seed' draws the same mismatch sample at every load, so the
        new worker solves the same sample.
        """
        body, end = self.text.rstrip().rsplit("\n", 1)
        if end.strip().lower() != ".end":
            raise BenchError(f"the deck in {self.folder} does not end with .end")
        text = "\n".join([body, *nodeset_lines(nodes), end]) + "\n"
        return Simulator(text, self.folder.with_name(f"{self.folder.name}_{label}"))

    def close(self):
        self.pool.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# checks at every DC point

def thermal_nodes(text, top=TOP, prefix=INSTANCE):
    """Vector names of the kit devices' thermal nodes inside the block, which hold kelvin.

    The block's netlist is walked from its top cell. A subcircuit that the netlist does not
    define is the kit's, and those named in THERMAL_NODES add their inner node.
    """
    cells = {}
    cell = None
    for line in spice.deck_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            cell = words[1].lower()
            cells[cell] = []
        elif keyword == ".ends":
            cell = None
        elif cell is not None and keyword.startswith("x"):
            called = [word for word in words[1:] if "=" not in word]
            if called:
                cells[cell].append((keyword, called[-1].lower()))

    found = set()

    def walk(name, path, depth):
        if depth > len(cells):
            raise BenchError(f"the subcircuit {name} of the cell netlist places itself")
        for instance, called in cells.get(name, ()):
            where = f"{path}.{instance}"
            if called in cells:
                walk(called, where, depth + 1)
            elif called in THERMAL_NODES:
                found.add(f"{where}.{THERMAL_NODES[called]}")

    walk(top.lower(), prefix, 0)
    return frozenset(found)


def block_nodes(vectors, thermal=frozenset()):
    """The block's node voltages in a plot: vref and every xdut node, without device-internal
    names (they hold a '#') or the kit's thermal nodes."""
    return {name: values for name, values in vectors.items()
            if (name == "vref" or name.startswith(INSTANCE + ".")) and "#" not in name and name not in thermal}


def node_faults(nodes, vdd):
    """What is wrong at one operating point, the node furthest past a rail first.

    Every node must lie within RAIL_MARGIN_V of the rails, and the start-up must be off.
    """
    for name in ("vref", STARTUP_NODE):
        if name not in nodes:
            raise BenchError(f"the operating point has no node {name}, so it cannot be checked")
    low, high = -RAIL_MARGIN_V, vdd + RAIL_MARGIN_V
    past = []
    for name, value in nodes.items():
        value = float(value)
        if not math.isfinite(value):
            past.append((math.inf, f"{name} at {value} V"))
        elif not low <= value <= high:
            past.append((max(low - value, value - high), f"{name} at {value:.7g} V, outside {low:g} to {high:g} V"))
    faults = [text for _, text in sorted(past, key=lambda item: -item[0])]
    start = float(nodes[STARTUP_NODE])
    if not start <= STARTUP_OFF_V:
        faults.append(f"the start-up is on ({STARTUP_NODE} at {start:.7g} V, above {STARTUP_OFF_V:g} V)")
    return faults


def sample_seed(path):
    """The seed of the header's mismatch sample, or None where the header draws no mismatch.

    signoff writes '.option seed=1' into every header, so the seed names a sample only where
    the header also loads the mismatch sections.
    """
    return header_seed(path) if MISMATCH_LINE.search(read_text(path, "model header")) else None


def header_seed(path):
    """The mismatch seed that signoff's header sets by '.option seed=N', or None."""
    found = SEED_LINE.findall(read_text(path, "model header"))
    if not found:
        return None
    if not found[-1].isdigit():
        raise BenchError(f"the model header {path} sets the seed to {found[-1]!r}, which is not a whole number")
    return int(found[-1])


# one sample of the block

@dataclass
class Solution:
    code: int
    temp_c: float
    vref: float
    idd: float
    nodes: dict
    faults: list
    # the worker that solved it, which small-signal analyses then use
    source: object = field(default=None, repr=False, compare=False)

    @property
    def suspect(self):
        """Why the point is solved again: a fault of the check, or VREF outside the row's window."""
        if self.faults:
            return self.faults[0]
        if not inside_window(self.vref):
            low, high = FINAL_WINDOW_V
            return f"VREF {self.vref:.6g} V, outside {low:g} to {high:g} V"
        return ""


class Persisting(BenchError):
    pass


class Sample:
    """The block of one sample, loaded once on one worker, solved at any trim code and temperature.

    A point that fails the check of every node, or whose VREF lies outside the row's window,
    or that ngspice cannot solve, is solved once more on a worker of its own, from a good
    solution of the same sample as nodeset. The run fails if that fails too. A VREF outside
    the window that passes the check there is kept, for the row to judge.
    """

    def __init__(self, simulator, vdd, thermal=frozenset(), seed=None, bench="trim", reference_c=REFERENCE_C):
        self.simulator = simulator
        self.vdd = vdd
        self.thermal = thermal
        self.seed = seed
        self.bench = bench
        self.reference_c = reference_c
        self.points = 0
        self.fallbacks = 0
        self.retries = 0
        self.good = []
        self._count = 0
        self._seeded = {}

    @classmethod
    def load(cls, inputs, folder, bench, ac=False):
        thermal = thermal_nodes(read_text(inputs.netlist, "cell netlist"))
        simulator = Simulator(block_deck(inputs, f"{bench}: {TOP} under its trim sources", ac), folder)
        return cls(simulator, inputs.vdd, thermal, sample_seed(inputs.header), bench)

    def where(self, code, temp_c):
        return f"code {code} at {temp_c:g} C" + ("" if self.seed is None else f", seed {self.seed}")

    def name(self, code):
        self._count += 1
        return f"c{code}_{self._count}"

    # raw runs

    def run(self, code, commands, vectors, count, simulator=None, name=None):
        """One point of the worker given (the sample's own by default), counted as count DC points."""
        simulator = simulator or self.simulator
        name = name or self.name(code)
        point = spice.Point(name, (*code_commands(code, self.vdd), *commands), vectors, every_vector=True)
        self.points += count
        try:
            return simulator.run(point)
        finally:
            self.fallbacks += stepping_runs(simulator.lines(name))

    def solutions(self, code, vectors):
        temps = np.atleast_1d(np.asarray(vectors["temp-sweep"], float))
        nodes = block_nodes(vectors, self.thermal)
        found = []
        for index, temp in enumerate(temps):
            here = {name: float(np.real(values[index])) for name, values in nodes.items()}
            found.append(Solution(code, float(temp), float(np.real(vectors["v(vref)"][index])),
                                  -float(np.real(vectors["i(vdd)"][index])), here, node_faults(here, self.vdd)))
        return found

    def sweep(self, code, command, temps, name=None):
        """Every temperature of one 'dc temp' sweep, unchecked; ngspice's failure is raised."""
        return self.solutions(code, self.run(code, (command,), SWEEP_VECTORS, len(temps), name=name))

    def point(self, code, temp_c, simulator=None):
        """One DC point from scratch, or from the nodeset of the simulator given; unchecked."""
        vectors = self.run(code, (f"dc temp {temp_c:.12g} {temp_c:.12g} 1",), SWEEP_VECTORS, 1, simulator)
        found = self.solutions(code, vectors)
        if len(found) != 1 or abs(found[0].temp_c - temp_c) > TEMP_MATCH_C:
            raise BenchError(f"the point at {temp_c:g} C came back with temperatures {[one.temp_c for one in found]}")
        found[0].source = simulator or self.simulator
        return found[0]

    def ramp(self, code, temp_c):
        """The end of a supply ramp from 0 V in a transient at temp_c, as a solution."""
        commands = (f"option temp={temp_c:.12g}", f"tran {TRAN_STEP} {RAMP_STOP_US:g}u uic")
        vectors = self.run(code, commands, TRAN_VECTORS, 1)
        nodes = {key: float(np.real(values[-1])) for key, values in block_nodes(vectors, self.thermal).items()}
        return Solution(code, temp_c, float(np.real(vectors["v(vref)"][-1])), -float(np.real(vectors["i(vdd)"][-1])),
                        nodes, node_faults(nodes, self.vdd))

    # checked points

    def keep(self, solution):
        if not solution.faults:
            self.good.append(solution)
        return solution

    def solve(self, code, temp_c):
        """A checked operating point of code at temp_c, solved again once if it is suspect."""
        try:
            solution = self.point(code, temp_c)
        except spice.SpiceError as error:
            unloaded(error)
            return self.retry(code, temp_c, f"ngspice found no operating point (see {self.simulator.folder})")
        if solution.suspect:
            return self.retry(code, temp_c, solution.suspect)
        return self.keep(solution)

    def start_from(self, code, temp_c):
        """A good solution of this sample to start code at temp_c from.

        One solved already is taken first, at the reference temperature and the nearest code
        if there is one. Otherwise the neighbouring codes are solved at temp_c, and last the
        supply is ramped in a transient.
        """
        if self.good:
            return min(self.good, key=lambda one: (abs(one.temp_c - self.reference_c) > TEMP_MATCH_C,
                                                   abs(one.code - code), abs(one.temp_c - temp_c)))
        tried = []
        for other in (code - 1, code + 1):
            if not 0 <= other < 32:
                continue
            try:
                candidate = self.point(other, temp_c)
            except spice.SpiceError as error:
                unloaded(error)
                tried.append(f"code {other}: no operating point")
                continue
            if not candidate.faults:
                return self.keep(candidate)
            tried.append(f"code {other}: {candidate.faults[0]}")
        try:
            candidate = self.ramp(code, temp_c)
        except spice.SpiceError as error:
            unloaded(error)
            tried.append(f"the supply ramp: {first_line(error)}")
        else:
            if not candidate.faults:
                return candidate
            tried.append(f"the supply ramp: {candidate.faults[0]}")
        raise Persisting(f"{self.where(code, temp_c)}: no good solution of the sample to start again from "
                         f"({'; '.join(tried)})")

    def seeded(self, start):
        """The worker that starts from one good solution; every retry from it shares the worker."""
        key = id(start)
        if key not in self._seeded:
            self._seeded[key] = (start, self.simulator.seeded(start.nodes, f"from_{len(self._seeded) + 1}"))
        return self._seeded[key][1]

    def retry(self, code, temp_c, why):
        start = self.start_from(code, temp_c)
        self.retries += 1
        origin = f"the solution of code {start.code} at {start.temp_c:g} C"
        say(f"{self.bench}: {self.where(code, temp_c)}: {why}; solving it again from {origin} as nodeset")
        simulator = self.seeded(start)
        try:
            solution = self.point(code, temp_c, simulator)
        except spice.SpiceError as error:
            unloaded(error)
            raise Persisting(f"{self.where(code, temp_c)}: {why}, and again when solved from {origin} as "
                             f"nodeset (see {simulator.folder})") from None
        if solution.faults:
            raise Persisting(f"{self.where(code, temp_c)}: {'; '.join(solution.faults[:3])}, also when solved "
                             f"again from {origin} as nodeset (see {simulator.folder})")
        return self.keep(solution)

    def close(self):
        for _, simulator in self._seeded.values():
            simulator.close()
        self.simulator.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# temp_sweep

@dataclass
class Sweep:
    temps_c: np.ndarray
    vref: np.ndarray
    idd: np.ndarray
    resolved: list

    @property
    def vref_27(self):
        return float(self.vref[nearest(self.temps_c, REFERENCE_C)])

    @property
    def tc_ppm(self):
        return box_tc_ppm(self.vref, self.vref_27, float(self.temps_c.max() - self.temps_c.min()))


def nearest(temps, temp_c):
    temps = np.asarray(temps, float)
    index = int(np.argmin(np.abs(temps - temp_c)))
    if abs(temps[index] - temp_c) > TEMP_MATCH_C:
        raise BenchError(f"no point was simulated at {temp_c:g} C")
    return index


def check_ends(temps, low_c=LOW_C, high_c=HIGH_C):
    temps = np.asarray(temps, float)
    missing = [end for end in (low_c, high_c) if temps.size == 0 or np.min(np.abs(temps - end)) > TEMP_MATCH_C]
    if missing:
        reach = f"{temps.min():g} to {temps.max():g} C" if temps.size else "nothing"
        raise BenchError(f"the sweep did not simulate {' and '.join(f'{end:g} C' for end in missing)}; "
                         f"it reached {reach}")


def inside_window(vref, window=FINAL_WINDOW_V):
    return math.isfinite(vref) and window[0] <= vref <= window[1]


def first_line(error):
    return str(error).splitlines()[0]


def unloaded(error):
    """A deck that ngspice cannot load fails every point the same way, so the run stops at once."""
    if error.point is None:
        raise BenchError(f"ngspice could not load the bench: {error}") from None


def measure_sweep(sample, low_c=LOW_C, high_c=HIGH_C, reference_c=REFERENCE_C, code=MID_CODE):
    """VREF and the supply current from the reference outward in two sweeps.

    A sweep that fails, or in which ngspice reports an error that a later stepping recovered,
    has every one of its temperatures solved on its own, because ngspice does not say at which
    point it was and such a recovery can land on another solution. Every temperature is then
    checked, and one that fails the check, lies outside the row's window or has no solution is
    solved again from the reference solution as nodeset (Sample.retry). The window adds a
    trigger that costs nothing on a good sweep, and a VREF outside it that passes the check
    again is kept, for the row to judge.
    """
    planned = {}
    solved = {}
    alone = set()
    for side, (command, temps) in zip(("down", "up"), core.sweeps_from(reference_c, low_c, high_c)):
        keys = [round(temp, 9) for temp in temps]
        planned.update(zip(keys, temps))
        try:
            found = sample.sweep(code, command, temps, name=side)
        except spice.SpiceError as error:
            unloaded(error)
            say(f"temp_sweep: the sweep '{command}' failed, so each of its {len(temps)} temperatures is "
                f"solved on its own; see {sample.simulator.folder}")
            alone.update(keys)
            continue
        if sample.simulator.errors(side):
            say(f"temp_sweep: ngspice reported trouble during '{command}' and recovered, so each of its "
                f"{len(temps)} temperatures is solved on its own; see {sample.simulator.folder}")
            alone.update(keys)

        swept = np.array([one.temp_c for one in found])
        if swept.size > len(temps) or not np.allclose(swept, temps[:swept.size], rtol=0, atol=TEMP_MATCH_C):
            raise BenchError(f"'{command}' simulated the temperatures {np.round(swept, 4).tolist()}, "
                             f"where {np.round(temps, 4).tolist()} were meant")
        if swept.size < len(temps):
            say(f"temp_sweep: '{command}' stopped at {swept[-1]:g} C, so the {len(temps) - swept.size} "
                "temperatures after it are solved on their own")
            alone.update(keys[swept.size:])
        for key, solution in zip(keys, found):
            if key in solved and not math.isclose(solved[key].vref, solution.vref, abs_tol=1e-6):
                raise BenchError(f"the two sweeps start from different solutions at {planned[key]:g} C: "
                                 f"VREF {solved[key].vref:.6f} and {solution.vref:.6f} V")
            solved[key] = solution

    again = {}
    for key in sorted(alone):
        solved.pop(key, None)
        try:
            solved[key] = sample.point(code, planned[key])
        except spice.SpiceError as error:
            unloaded(error)
            again[key] = (f"ngspice found no operating point (see {sample.simulator.folder})", None)
    for key, solution in solved.items():
        if solution.suspect:
            again[key] = (solution.suspect, solution)
        else:
            sample.keep(solution)

    resolved = []
    failed = []
    for key in sorted(again):
        why, before = again[key]
        solved.pop(key, None)
        try:
            solution = sample.retry(code, planned[key], why)
        except Persisting as error:
            failed.append(str(error))
            continue
        solved[key] = solution
        resolved.append((planned[key], None if before is None else before.vref, solution.vref))
    if failed:
        raise BenchError(f"these temperatures still fail when solved again: {' | '.join(failed)}")
    if set(solved) != set(planned):
        lost = sorted(planned[key] for key in set(planned) - set(solved))
        raise BenchError(f"no solution at {', '.join(f'{temp:g}' for temp in lost)} C")

    keys = sorted(solved)
    temps = np.array([planned[key] for key in keys])
    check_ends(temps, low_c, high_c)
    return Sweep(temps, np.array([solved[key].vref for key in keys]), np.array([solved[key].idd for key in keys]),
                 resolved)


def sweep_lines(sweep):
    lines = []
    for temp, vref, current in zip(sweep.temps_c, sweep.vref, sweep.idd):
        lines += [f"temp_c = {temp:.4f}", f"vref = {vref:.9g}", f"idd_ua = {current * 1e6:.6g}"]
    lines += [f"vref_27 = {sweep.vref_27:.9g}", f"tc_ppm = {sweep.tc_ppm:.6g}"]
    return lines


def run_temp_sweep(inputs):
    with Sample.load(inputs, inputs.folder / "ngspice_temp_sweep", "temp_sweep") as sample:
        sweep = measure_sweep(sample)
    for temp, before, after in sweep.resolved:
        was = "no solution" if before is None else f"{before:.6g} V"
        say(f"temp_sweep: at {temp:g} C the re-solved point gives VREF {after:.6g} V (first {was})")
    return sweep_lines(sweep)


# trim

def run_trim(inputs):
    """VREF at code 16 and 27 C in one sample, whatever the corner's temperature."""
    started = time.monotonic()
    with Sample.load(inputs, inputs.folder / "ngspice_trim", "trim") as sample:
        say(f"trim: {corner_name(inputs)}: {sample.where(MID_CODE, REFERENCE_C)}")
        middle = sample.solve(MID_CODE, REFERENCE_C)
    say(f"trim: VREF {middle.vref:.6f} V; {sample.points} points, {sample.fallbacks} steppings, "
        f"{sample.retries} retries in {time.monotonic() - started:.1f} s")
    return [f"vref_mid = {middle.vref:.9g}", f"points = {sample.points}", f"fallbacks = {sample.fallbacks}",
            f"retries = {sample.retries}"]


# startup

@dataclass
class Settling:
    t_start_us: float
    vref_end: float
    why: str = ""


def settling(times, vref, start_s, band=BAND, window=FINAL_WINDOW_V):
    """Time from start_s until VREF stays within band of its value at the end of the run.

    A final VREF outside the window gives the whole run length, in us.
    """
    times = np.asarray(times, float)
    vref = np.asarray(vref, float)
    if times.size < 2 or times.shape != vref.shape:
        raise BenchError(f"the transient has {times.size} time points and {vref.size} VREF points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(vref))):
        raise BenchError("the transient holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise BenchError("the transient's time points do not rise")
    length_us = times[-1] * 1e6
    final = float(vref[-1])
    if not window[0] <= final <= window[1]:
        return Settling(length_us, final, f"VREF ends at {final:.4f} V, outside {window[0]:g} to {window[1]:g} V")

    limit = band * abs(final)
    outside = np.flatnonzero(np.abs(vref - final) > limit)
    if outside.size == 0:
        entered = times[0]
    else:
        last = outside[-1]
        edge = final + math.copysign(limit, vref[last] - final)
        entered = times[last] + (edge - vref[last]) / (vref[last + 1] - vref[last]) * (times[last + 1] - times[last])
    return Settling(max(0.0, entered - start_s) * 1e6, final)


def zero_state_settling(times, vref, idd, limit_a=ZERO_CURRENT_A):
    """As settling from 0, or the whole run length when the supply current at t = 0 shows that
    the block did not start in its zero-current state."""
    result = settling(times, vref, 0.0)
    start = float(idd[0])
    if not math.isfinite(start):
        raise BenchError("the supply current at t = 0 is not finite")
    if not abs(start) < limit_a:
        result = Settling(float(np.asarray(times)[-1]) * 1e6, result.vref_end,
                          f"the supply current at t = 0 is {start * 1e9:.4g} nA, not below {limit_a * 1e9:g} nA, "
                          "so the block did not start without current")
    return result


def transient(simulator, name, stop_us, uic):
    command = f"tran {TRAN_STEP} {stop_us:g}u" + (" uic" if uic else "")
    try:
        vectors = simulator.run(spice.Point(name, (command,), TRAN_VECTORS))
    except spice.SpiceError as error:
        raise BenchError(f"the {name} run failed: {error}") from None
    times = vectors["time"]
    if not math.isclose(float(times[-1]), stop_us * 1e-6, rel_tol=1e-6):
        raise BenchError(f"the {name} run ended at {times[-1] * 1e6:g} us, not {stop_us:g} us")
    return vectors


def run_startup(inputs):
    lines = []
    with Simulator(ramp_deck(inputs), inputs.folder / "ngspice_startup_ramp") as simulator:
        vectors = transient(simulator, "ramp", RAMP_STOP_US, uic=True)
    ramp = settling(vectors["time"], vectors["v(vref)"], RAMP_US * 1e-6)
    lines += [f"ramp run: supply from 0 V to {inputs.vdd:g} V in {RAMP_US:g} us, timed from the end of the ramp",
              f"t_start_us = {ramp.t_start_us:.6g}", f"vref_end = {ramp.vref_end:.6g}"]

    with Simulator(zero_state_deck(inputs), inputs.folder / "ngspice_startup_zero") as simulator:
        vectors = transient(simulator, "zero_current", ZERO_STOP_US, uic=False)
        unknown = [line for line in simulator.lines("zero_current") if "non-existent node" in line.lower()]
    zero = zero_state_settling(vectors["time"], vectors["v(vref)"], -vectors["i(vdd)"])
    lines += [f"zero-current run: {inputs.vdd:g} V from the start",
              f"idd0_na = {-vectors['i(vdd)'][0] * 1e9 + 0.0:.6g}", f"t_start_us = {zero.t_start_us:.6g}",
              f"vref_end = {zero.vref_end:.6g}"]
    if unknown:
        say(f"startup: ngspice found no node for {len(unknown)} of the initial conditions; see {simulator.folder}")
    for name, result in (("ramp", ramp), ("zero-current", zero)):
        if result.why:
            say(f"startup: the {name} run counts as its whole length: {result.why}")
    return lines


# small-signal benches

AC_SWEEP = "ac dec 40 1 100meg"
PSRR_HZ = (10.0, 1e3, 10e3)
REPORT_HZ = 1e3
# past 10 MHz the responses are tens of dB down and their phase only wraps
PLOT_TOP_HZ = 10e6
NOISE_BAND_HZ = (10.0, 100e3)
NOISE_POINTS_PER_DECADE = 20

# the block's sub-cells as the loop bench wires them, with the ports that each must have
TAPS = tuple(f"TAP{index}" for index in range(32))
TRIMS = tuple(f"TRIM{bit}" for bit in range(5))
SUBCELLS = {
    "bandgap_bias": ("VDD", "PB", "NB", "VSS"),
    "bandgap_opamp": ("INP", "INN", "OUT", "COMP", "PB", "VDD", "VSS"),
    "bandgap_startup": ("VDD", "VREF", "PB", "NB", "X", "COMP", "VSS"),
    "bandgap_trim": TAPS + ("Y",) + TRIMS + ("VDD", "VSS"),
    "bandgap_res_array": ("T", "X") + TAPS + ("EN", "VSS"),
    "bandgap_pnp_array": ("E1", "EN", "VSS"),
}
# SG13G2's output divider: VREF to the core's top t, and t to VSS
DIVIDER = "bandgap_divider"
DIVIDER_PORTS = ("VREF", "T", "VSS")


def started_point(sample, inputs, bench):
    """The checked operating point at code 16 and the corner's temperature; a block that has not started fails.

    The small-signal analysis then runs on the worker that found it, which starts from the same
    nodeset where the point had to be solved again.
    """
    solution = sample.solve(MID_CODE, inputs.temp_c)
    low, high = FINAL_WINDOW_V
    if not low <= solution.vref <= high:
        raise BenchError(f"{bench}: VREF is {solution.vref:.4g} V at the operating point, outside {low:g} to {high:g} V, "
                         f"so the block has not started at {inputs.vdd:g} V and its small-signal figures mean nothing")
    return solution


def operating_point(simulator, vdd, bench):
    """VREF and the supply current at the operating point; a block that has not started fails."""
    try:
        vectors = simulator.run(spice.Point("op", ("op",), ("v(vref)", "i(vdd)")))
    except spice.SpiceError as error:
        raise BenchError(f"the operating point failed: {error}") from None
    vref = float(vectors["v(vref)"][0])
    current = -float(vectors["i(vdd)"][0])
    low, high = FINAL_WINDOW_V
    if not low <= vref <= high:
        raise BenchError(f"{bench}: VREF is {vref:.4g} V at the operating point, outside {low:g} to {high:g} V, "
                         f"so the block has not started at {vdd:g} V and its small-signal figures mean nothing")
    return vref, current


def ac_run(simulator, name, vectors):
    try:
        values = simulator.run(spice.Point(name, (AC_SWEEP,), ("frequency",) + tuple(vectors)))
    except spice.SpiceError as error:
        raise BenchError(f"the {name} run failed: {error}") from None
    frequency = np.real(values["frequency"])
    for vector in vectors:
        if not np.all(np.isfinite(values[vector])):
            raise BenchError(f"the {name} run gave a value of {vector} that is not finite")
    return frequency, values


def at_frequency(frequency, response, hz):
    """Complex response at hz, interpolated in log frequency by magnitude and unwrapped phase."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= hz <= frequency[-1]:
        raise BenchError(f"{hz:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    where = math.log(hz)
    magnitude = math.exp(np.interp(where, np.log(frequency), np.log(np.abs(response))))
    phase = np.interp(where, np.log(frequency), np.unwrap(np.angle(response)))
    return magnitude * complex(math.cos(phase), math.sin(phase))


def rejection_db(gain):
    if gain == 0:
        raise BenchError("VREF shows no supply ripple at all, which no real block gives")
    return -20 * math.log10(abs(gain))


def corner_name(inputs):
    corner = os.environ.get("SIGNOFF_CORNER")
    where = f"{inputs.vdd:g} V, {inputs.temp_c:g} C"
    return f"{corner}, {where}" if corner else where


def write_plot(path, text):
    """A picture of the run beside its logs; the SVG names its generator."""
    note = "<!-- Generated by python -m kunrefsizer.benches; do not edit. -->\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("\n", "\n" + note, 1))


# psrr

def psrr_deck(inputs):
    return deck(inputs, f"psrr: {TOP} at code {MID_CODE}, 1 V of ripple on VDD", "dc {vdd} ac 1")


def run_psrr(inputs):
    with Sample.load(inputs, inputs.folder / "ngspice_psrr", "psrr", ac=True) as sample:
        solution = started_point(sample, inputs, "psrr")
        vref, current = solution.vref, solution.idd
        frequency, values = ac_run(solution.source, "psrr", ("v(vref)",))
    lines = [f"vref_dc = {vref:.9g}", f"idd_ua = {current * 1e6:.6g}"]
    shown = frequency <= PLOT_TOP_HZ
    write_plot(inputs.folder / "psrr.svg", plot.bode_svg(
        f"VREF / VDD, {corner_name(inputs)}", frequency[shown], values["v(vref)"][shown], marks_db=()))
    for hz in PSRR_HZ:
        name = "psrr_db" if hz == REPORT_HZ else f"psrr_{hz:g}hz_db".replace("000hz", "khz")
        lines.append(f"{name} = {rejection_db(at_frequency(frequency, values['v(vref)'], hz)):.6g}")
    return lines


# loop

# nets of the top cell that the rebuilt block shares; the top cell's operating point seeds its own
SEEDED_NETS = ("pb", "nb", "x", "y", "comp")


def loop_deck(inputs, cells=None, seeds=None):
    """The block rebuilt from its sub-cells, with the loop broken at the op-amp's output.

    The break is a voltage source between the op-amp output (oa) and everything that it
    drives (vref), and a current source into vref, for the two runs of Middlebrook's method.
    Every path from the op-amp back to its inputs passes the break, and every load stays.
    """
    divider = has_divider(inputs, cells)
    names = list(SUBCELLS) + ([DIVIDER] if divider else [])
    if cells is None:
        sources = [f'.include "{inputs.netlist}"']
    else:
        sources = [f'.include "{Path(cells, name + ".spice").resolve()}"' for name in names]
    taps = " ".join(name.lower() for name in TAPS)
    trims = " ".join(code_nodes(MID_CODE))
    top = "t" if divider else "vref"
    nodesets = [".nodeset " + " ".join(f"v({net})={level:.6g}" for net, level in seeds.items())] if seeds else []
    return "\n".join([
        f"* loop: {TOP} from its sub-cells at code {MID_CODE}, broken at the op-amp output",
        f'.include "{inputs.header}"',
        *sources,
        ".param vac=1 iac=0",
        "VDD vdd 0 {vdd}",
        "xbias vdd pb nb 0 bandgap_bias",
        "xamp x y oa comp pb vdd 0 bandgap_opamp",
        "xstart vdd vref pb nb x comp 0 bandgap_startup",
        f"xtrim {taps} y {trims} vdd 0 bandgap_trim",
        f"xres {top} x {taps} en 0 bandgap_res_array",
        *([f"xdiv vref t 0 {DIVIDER}"] if divider else []),
        "xpnp x en 0 bandgap_pnp_array",
        f"CLOAD oa 0 {LOAD_CAP}",
        "Vinj vref oa dc 0 ac {vac}",
        "Iinj 0 vref dc 0 ac {iac}",
        *nodesets,
        ".end",
    ]) + "\n"


def check_subcells(inputs, cells=None):
    wanted = dict(SUBCELLS, **({DIVIDER: DIVIDER_PORTS} if has_divider(inputs, cells) else {}))
    for name, ports in wanted.items():
        path = inputs.netlist if cells is None else Path(cells, name + ".spice")
        found = subckt_ports(read_text(path, "cell netlist"), name)
        if found is None:
            raise BenchError(f"{path} has no .subckt {name}; the loop bench rebuilds the block from its "
                             "sub-cells, so a flat netlist cannot serve")
        if [port.upper() for port in found] != list(ports):
            raise BenchError(f"in {path} .subckt {name} has the ports {' '.join(found)}; the loop bench "
                             f"needs {' '.join(ports)}")


def middlebrook(voltage_oa, voltage_vref, current_inj):
    """Loop gain from the voltage and current injections, positive at DC for negative feedback."""
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -voltage_oa / voltage_vref
        ti = current_inj / (1 - current_inj)
        return (tv * ti - 1) / (tv + ti + 2)


@dataclass
class Loop:
    dc_gain_db: float
    gain_1k_db: float
    crossover_hz: float
    pm_deg: float


def loop_figures(frequency, loop):
    """Phase margin and gains of a loop gain; positive feedback at DC or no crossover fails."""
    first = loop[0]
    if not np.real(first) > 0:
        raise BenchError(f"the loop gain at {frequency[0]:g} Hz is {first.real:.4g}{first.imag:+.4g}j, not positive, "
                         "so the loop's feedback is positive there (the path through X wins over the one through Y)")
    if abs(first) <= 1:
        raise BenchError(f"the loop gain at {frequency[0]:g} Hz is {abs(first):.4g}, not above 1")
    found = block.crossing(frequency, loop)
    if found is None:
        raise BenchError(f"the loop gain does not fall through 1 below {frequency[-1]:g} Hz")
    crossover, phase = found
    return Loop(20 * math.log10(abs(first)), 20 * math.log10(abs(at_frequency(frequency, loop, REPORT_HZ))),
                crossover, 180.0 + phase)


def top_operating_point(inputs):
    """Node voltages of the whole block at its operating point, to start the rebuilt one from.

    Newton does not always find the operating point of the rebuilt block from scratch (the
    SG13G2 block at fast_hot and 2.7 V fails every stepping), while the top cell's converges.
    """
    nets = SEEDED_NETS + (("t",) if has_divider(inputs) else ())
    with Sample.load(inputs, inputs.folder / "ngspice_loop_seed", "loop") as sample:
        solution = started_point(sample, inputs, "loop")
    missing = [net for net in nets if f"{INSTANCE}.{net}" not in solution.nodes]
    if missing:
        raise BenchError(f"the block's operating point holds no node {', '.join(f'{INSTANCE}.{net}' for net in missing)}")
    seeds = {net: solution.nodes[f"{INSTANCE}.{net}"] for net in nets}
    seeds["vref"] = seeds["oa"] = solution.vref
    return seeds


def measure_loop(inputs, cells=None):
    check_subcells(inputs, cells)
    seeds = top_operating_point(inputs)
    with Simulator(loop_deck(inputs, cells, seeds), inputs.folder / "ngspice_loop") as simulator:
        vref, current = operating_point(simulator, inputs.vdd, "loop")
        frequency, voltage = ac_run(simulator, "voltage", ("v(oa)", "v(vref)"))
        try:
            current_run = simulator.pool.run([spice.Point("current", (AC_SWEEP,), ("frequency", "i(vinj)"),
                                                          alter=(("vac", 0.0), ("iac", 1.0)))])["current"]
        except spice.SpiceError as error:
            raise BenchError(f"the current run failed: {error}") from None
    if not np.allclose(np.real(current_run["frequency"]), frequency):
        raise BenchError("the voltage and current runs swept different frequencies")
    loop = middlebrook(voltage["v(oa)"], voltage["v(vref)"], current_run["i(vinj)"])
    if not np.all(np.isfinite(loop)):
        raise BenchError("the loop gain holds a value that is not finite; an op-amp output with no "
                         "resistance at all takes the whole injected current and leaves the method no answer")
    return vref, current, frequency, loop


def run_loop(inputs, cells=None):
    vref, current, frequency, loop = measure_loop(inputs, cells)
    figures = loop_figures(frequency, loop)
    shown = frequency <= PLOT_TOP_HZ
    write_plot(inputs.folder / "loop.svg", plot.bode_svg(
        f"Loop gain, {corner_name(inputs)}", frequency[shown], loop[shown], marks_deg=(-180.0,),
        notes=[f"crossover {figures.crossover_hz / 1e3:.0f} kHz", f"phase margin {figures.pm_deg:.1f} deg"]))
    return [f"vref_dc = {vref:.9g}", f"idd_ua = {current * 1e6:.6g}",
            f"dc_gain_db = {figures.dc_gain_db:.6g}", f"gain_1k_db = {figures.gain_1k_db:.6g}",
            f"crossover_hz = {figures.crossover_hz:.6g}", f"pm_deg = {figures.pm_deg:.6g}"]


# noise

def noise_command():
    low, high = NOISE_BAND_HZ
    return f"noise v(vref) vdd dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}"


def run_noise(inputs):
    with Sample.load(inputs, inputs.folder / "ngspice_noise", "noise", ac=True) as sample:
        solution = started_point(sample, inputs, "noise")
        vref, simulator = solution.vref, solution.source
        try:
            spectrum = simulator.run(spice.Point("spectrum", (noise_command(), "setplot noise1"),
                                                 ("frequency", "onoise_spectrum")))
            total = simulator.run(spice.Point("total", (noise_command(), "setplot noise2"), ("onoise_total",)))
        except spice.SpiceError as error:
            raise BenchError(f"the noise run failed: {error}") from None
    frequency = np.real(spectrum["frequency"])
    density = np.real(spectrum["onoise_spectrum"])
    check_spectrum(frequency, density)
    vn = float(np.real(total["onoise_total"][0]))
    if not (math.isfinite(vn) and vn > 0):
        raise BenchError(f"ngspice's integrated output noise is {vn!r} V")
    return [f"vref_dc = {vref:.9g}", f"nv_1k = {at_frequency(frequency, density, REPORT_HZ).real * 1e9:.6g}",
            f"vn_uv = {vn * 1e6:.6g}"]


def check_spectrum(frequency, density):
    """The spectrum must cover the band and be finite and positive at every frequency."""
    low, high = NOISE_BAND_HZ
    if frequency.size < 2 or frequency.shape != density.shape:
        raise BenchError(f"the noise run gave {frequency.size} frequencies and {density.size} densities")
    if not (math.isclose(frequency[0], low, rel_tol=1e-6) and math.isclose(frequency[-1], high, rel_tol=1e-6)):
        raise BenchError(f"the noise run swept {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    bad = np.flatnonzero(~np.isfinite(density) | (density <= 0))
    if bad.size:
        raise BenchError(f"the output noise density is {density[bad[0]]:.4g} V/sqrt(Hz) at {frequency[bad[0]]:g} Hz; "
                         "a device with negative noise (the kit's fully-on nfet_g5v0d10v5) can cause this")


# command line

BENCHES = {"temp_sweep": run_temp_sweep, "trim": run_trim, "startup": run_startup, "psrr": run_psrr, "loop": run_loop,
           "noise": run_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunrefsizer.benches",
                                     description="signoff command benches of the bandgap reference")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--header", help="model header; default $SIGNOFF_HEADER")
    parser.add_argument("--netlist", help="cell netlist; default $SIGNOFF_NETLIST")
    parser.add_argument("--dir", help="folder for decks and ngspice logs; default $SIGNOFF_DIR")
    parser.add_argument("--cells", help="loop only: folder with a netlist of each sub-cell (CELL.spice), "
                                        "such as the extracted ones, in place of the cell netlist's")
    args = parser.parse_args(argv)
    try:
        if args.cells and args.bench != "loop":
            raise BenchError("--cells serves the loop bench alone")
        inputs = inputs_from(args)
        lines = run_loop(inputs, args.cells) if args.bench == "loop" else BENCHES[args.bench](inputs)
    except (BenchError, spice.SpiceError) as error:
        say(f"{args.bench}: error: {error}")
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
