"""xschem schematics, symbols, netlists and pictures of the cells, from the cell parameter file."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import jinja2

from .kit import KitError, load_kit
from .mos import drain_source_sizes
from .params import ParamError, load, write_atomic

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = Path(__file__).parent / "templates"
XSCHEM_VERSION = "3.4.7"
# drain and source diffusion beyond the gate, as the SKY130 MOS symbols write it
DIFFUSION_UM = load_kit("sky130").data["mos"]["diffusion_um"]

# a cell comes after the cells that it places
CELLS = {
    "sky130": ["bandgap_pnp_array", "bandgap_res_array", "bandgap_bias", "bandgap_opamp",
               "bandgap_startup", "bandgap_trim", "bandgap"],
    "sg13g2": ["bandgap_pnp_array", "bandgap_res_array", "bandgap_divider", "bandgap_bias", "bandgap_opamp",
               "bandgap_startup", "bandgap_trim", "bandgap"],
}
# the part of the kit's device names that its symbols' model attribute leaves out
DEVICE_PREFIX = {"sky130": "sky130_fd_pr__", "sg13g2": ""}

PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
LABEL_SYMBOL = "lab_pin.sym"
SPICE_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
PORT_COLUMN = -400
PIN_PITCH = 20
PIN_STUB = 20

# the start-up lines of xschem and of each kit's xschemrc; any other line that it prints fails the run
XSCHEM_CHATTER = r"Using run time directory XSCHEM_SHAREDIR = .*|Sourcing .* init file|\s*"
KIT_CHATTER = {
    "sky130": r"open_pdks installation: using .*|SKYWATER_MODELS: .*|SKYWATER_STDCELLS: .*",
    "sg13g2": r"MODELS_NGSPICE: .*|MODELS_XYCE: .*",
}
XSCHEM_TIMEOUT = 300


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    x: float
    y: float
    net: str = ""


@dataclass(frozen=True)
class Box:
    half_width: int
    top: int
    bottom: int


# helpers for the templates

def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SchematicError(f"{value!r} is not a finite number")
    return f"{value:.6g}"


def model_name(device, kit):
    """Model of a kit symbol for a device name, e.g. pnp_05v5_W3p40L3p40."""
    return device.removeprefix(DEVICE_PREFIX[kit])


def mos_geometry(width, fingers):
    """ad, pd, as, ps, nrd and nrs of a g5v0d10v5 MOS of total width W, by the kit symbol's formulas."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SchematicError(f"nf = {fingers!r}; it must be a whole number of 1 or more")
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0:
        raise SchematicError(f"W = {width!r} um; it must be above 0")
    sizes = drain_source_sizes(width, fingers, DIFFUSION_UM)
    return {key: number(sizes[key]) for key in ("ad", "pd", "as", "ps", "nrd", "nrs")}


def scaled(size, factor):
    """A MOS of factor unit devices side by side: W and nf times factor, L kept."""
    if isinstance(factor, bool) or not isinstance(factor, int) or factor < 1:
        raise SchematicError(f"a device of {factor!r} units; the count must be a whole number of 1 or more")
    return {"w": size["w"] * factor, "l": size["l"], "nf": size["nf"] * factor}


def grid(index, columns, pitch_x=200, pitch_y=200, x=0, y=0):
    """Place of the index-th item on rows of the given number of columns."""
    row, column = divmod(index, columns)
    return x + column * pitch_x, y + row * pitch_y


def names(prefix, first, last):
    return [f"{prefix}{index}" for index in range(first, last + 1)]


def directed(ports, direction):
    """Ports of one direction, as the pairs that a template's ports list takes."""
    return [(port, direction) for port in ports]


def label_turn(dx, dy):
    """Rotation and flip of a lab_pin whose text points away from the symbol."""
    if abs(dy) > abs(dx):
        return "1 0" if dy < 0 else "3 0"
    return "0 0" if dx < 0 else "0 1"


def fail(message):
    raise SchematicError(message)


# ports and cell symbols

def check_ports(ports):
    """Ports of a cell template: each a name (an inout) or a pair of name and direction."""
    result = []
    for entry in ports:
        if isinstance(entry, str):
            entry = (entry, "inout")
        if not (isinstance(entry, (list, tuple)) and len(entry) == 2):
            raise SchematicError(f"port {entry!r} must be a name or a pair of name and direction")
        name, direction = entry
        if not isinstance(name, str) or not SPICE_NAME.match(name):
            raise SchematicError(f"port name {name!r} is not a plain SPICE name")
        if direction not in PORT_SYMBOLS:
            raise SchematicError(f"port {name} has direction {direction!r}; use in, out or inout")
        result.append(Port(name, direction))
    if not result:
        raise SchematicError("the template sets no ports")
    seen = [port.name for port in result]
    twice = sorted({name for name in seen if seen.count(name) > 1})
    if twice:
        raise SchematicError(f"port {', '.join(twice)} is listed twice")
    return result


def symbol_pins(ports):
    """Pins and box of a cell symbol: inputs and the first half of the inouts left, the rest right."""
    inouts = [port for port in ports if port.direction == "inout"]
    left_inouts = inouts[: (len(inouts) + 1) // 2]
    left = [port for port in ports if port.direction == "in" or port in left_inouts]
    right = [port for port in ports if port not in left]
    rows = max(len(left), len(right))
    half_width = 40 + 10 * math.ceil(0.8 * max(len(port.name) for port in ports))
    first = -((rows - 1) * PIN_PITCH // 2)
    first -= first % 10
    place = {}
    for side, group in ((-1, left), (1, right)):
        for row, port in enumerate(group):
            place[port.name] = (side * (half_width + PIN_STUB), first + row * PIN_PITCH)
    pins = [Pin(port.name, port.direction, *place[port.name]) for port in ports]
    box = Box(half_width, first - PIN_PITCH, first + rows * PIN_PITCH)
    return pins, box


def symbol_file_pins(text):
    """Pins of an xschem symbol file, in its order, at the centres of their boxes."""
    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        head, _, attributes = line.partition("{")
        name = re.search(r"(?:^|\s)name=([^\s}]+)", attributes)
        corners = head.split()[2:6]
        if name is None or len(corners) != 4:
            raise SchematicError(f"unreadable pin line: {line}")
        x1, y1, x2, y2 = map(float, corners)
        pins.append(Pin(name[1], "", (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


@cache
def kit_symbol_pins(symbol, kit):
    path = kit_xschem_path(kit) / symbol
    if not path.is_file():
        raise SchematicError(f"kit symbol {symbol} not found in {kit_xschem_path(kit)}")
    return tuple(symbol_file_pins(path.read_text()))


def schematic_kit(kit):
    """The kit file of a kit that has cell templates."""
    try:
        found = load_kit(kit)
    except KitError as error:
        raise SchematicError(str(error)) from None
    if kit not in CELLS:
        raise SchematicError(f"no cell templates for kit {kit}")
    return found


def kit_xschem_path(kit):
    """The kit's xschem folder, which holds its xschemrc and its symbol library."""
    try:
        return schematic_kit(kit).pdk_path("libs.tech/xschem")
    except KitError as error:
        raise SchematicError(str(error)) from None


# pin labels

def instances(text):
    """Instances of a schematic: (symbol, x, y, rotation, flip, attributes), one C line each."""
    found = []
    for line in text.splitlines():
        if not line.startswith("C {"):
            continue
        symbol, _, rest = line[3:].partition("}")
        place, _, attributes = rest.partition("{")
        fields = place.split()
        if len(fields) != 4:
            raise SchematicError(f"unreadable instance line: {line}")
        found.append((symbol, float(fields[0]), float(fields[1]), int(fields[2]), int(fields[3]), attributes))
    return found


def attribute(attributes, key):
    match = re.search(rf"(?:^|\s){key}=([^\s}}]+)", attributes)
    return match[1] if match else None


def label_problems(text, pins_of):
    """Every device pin must carry a lab_pin exactly on it, and every lab_pin must sit on a pin.

    pins_of(symbol) gives the pins of a symbol that is no label or port."""
    problems = []
    if any(line.startswith("N ") for line in text.splitlines()):
        problems.append("the schematic draws wires; nets are joined by labels only")
    labels = {}
    devices = []
    for symbol, x, y, rotation, flip, attributes in instances(text):
        if symbol == LABEL_SYMBOL:
            labels.setdefault((x, y), []).append(attribute(attributes, "lab"))
        elif symbol not in PORT_SYMBOLS.values():
            devices.append((symbol, x, y, rotation, flip, attribute(attributes, "name")))
    used = set()
    for symbol, x, y, rotation, flip, name in devices:
        if rotation or flip:
            problems.append(f"{name} is turned or flipped; instances are placed upright")
            continue
        try:
            pins = pins_of(symbol)
        except SchematicError as error:
            problems.append(f"{name}: {error}")
            continue
        for pin in pins:
            spot = (x + pin.x, y + pin.y)
            if spot not in labels:
                problems.append(f"{name} pin {pin.name} at {spot[0]:g} {spot[1]:g} has no label")
            used.add(spot)
    for spot, nets in labels.items():
        if spot not in used:
            problems.append(f"label {', '.join(map(str, nets))} at {spot[0]:g} {spot[1]:g} is on no pin")
        elif len(nets) > 1:
            problems.append(f"labels {', '.join(map(str, nets))} share the pin at {spot[0]:g} {spot[1]:g}")
    return problems


# writer

class Writer:
    def __init__(self, kit, source, folders=()):
        schematic_kit(kit)
        self.kit = kit
        self.source = source
        self.symbols = {}
        self.environment = jinja2.Environment(
            loader=jinja2.FileSystemLoader([*folders, TEMPLATES / kit, TEMPLATES / "shared"]),
            undefined=jinja2.StrictUndefined,
            trim_blocks=True,
            lstrip_blocks=True,
            keep_trailing_newline=True,
            autoescape=False,
        )
        self.environment.filters["num"] = number
        self.environment.filters["model"] = lambda device: model_name(device, kit)
        self.environment.globals.update(
            grid=grid,
            scaled=scaled,
            names=names,
            directed=directed,
            zip=zip,
            label_turn=label_turn,
            mos_geometry=mos_geometry,
            fail=fail,
            cell_pins=self.cell_pins,
            nets_by_name=self.nets_by_name,
            written=lambda cell: cell in self.symbols,
        )

    def ports_of(self, cell):
        if cell not in self.symbols:
            raise SchematicError(f"cell {cell} is placed before it is written; list it earlier in CELLS")
        return [pin.name for pin in self.symbols[cell]]

    def nets_by_name(self, cell, **changes):
        """Nets of an instance of cell: each port on the net of its own name, but those changed."""
        ports = self.ports_of(cell)
        unknown = [name for name in changes if name not in ports]
        if unknown:
            raise SchematicError(f"{cell} has no port {', '.join(unknown)}")
        return {name: changes.get(name, name) for name in ports}

    def cell_pins(self, cell, nets):
        """Pins of a cell written earlier, each with the net that nets gives it."""
        ports = self.ports_of(cell)
        missing = [name for name in ports if name not in nets]
        unknown = [name for name in nets if name not in ports]
        if missing or unknown:
            raise SchematicError(
                f"instance of {cell}: ports with no net: {', '.join(missing) or 'none'}; "
                f"nets on no port: {', '.join(unknown) or 'none'}"
            )
        return [Pin(pin.name, pin.direction, pin.x, pin.y, nets[pin.name]) for pin in self.symbols[cell]]

    def pins_of(self, symbol):
        cell = symbol.removesuffix(".sym")
        if cell in self.symbols:
            return self.symbols[cell]
        return kit_symbol_pins(symbol, self.kit)

    def cell(self, name, params):
        """Schematic and symbol text of one cell."""
        try:
            module = self.environment.get_template(f"{name}.sch.j2").make_module(params)
            body = "\n".join(line for line in str(module).splitlines() if line.strip())
            ports = check_ports(getattr(module, "ports", []))
        except jinja2.TemplateError as error:
            line = f" line {error.lineno}" if getattr(error, "lineno", None) else ""
            raise SchematicError(f"template {name}.sch.j2{line}: {error}") from None
        except SchematicError as error:
            raise SchematicError(f"{name}: {error}") from None
        problems = label_problems(body, self.pins_of)
        if problems:
            raise SchematicError(f"{name}: " + "; ".join(problems[:10]))
        pins, box = symbol_pins(ports)
        common = {"version": XSCHEM_VERSION, "source": self.source, "cell": name}
        schematic = self.environment.get_template("sheet.sch.j2").render(
            common, ports=ports, notes=getattr(module, "notes", []), body=body,
            left=PORT_COLUMN, port_symbols=PORT_SYMBOLS,
        )
        symbol = self.environment.get_template("symbol.sym.j2").render(common, pins=pins, box=box)
        self.symbols[name] = pins
        return schematic, symbol


def render(params, source, cells=None, folders=()):
    """Text of CELL.sch and CELL.sym of every cell, by file name."""
    kit = params["kit"]
    writer = Writer(kit, source, folders)
    if cells is None:
        cells = CELLS[kit]
    files = {}
    for name in cells:
        files[f"{name}.sch"], files[f"{name}.sym"] = writer.cell(name, params)
    return files


def shown_path(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write(params_path, outdir, cells=None, folders=()):
    """Write the files of every cell, or none of them."""
    params = load(params_path)
    files = render(params, shown_path(params_path), cells, folders)
    for name, text in files.items():
        write_atomic(Path(outdir) / name, text)
    return sorted(files)


# xschem in batch

def run_xschem(schematic, kit, arguments, settings=(), work=None):
    """Run xschem in batch on one schematic with the kit's xschemrc; a message past its start-up lines is an error."""
    program = shutil.which("xschem")
    if program is None:
        raise SchematicError("xschem is not on PATH")
    rcfile = kit_xschem_path(kit) / "xschemrc"
    if not rcfile.is_file():
        raise SchematicError(f"{rcfile} not found")
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SchematicError(f"schematic {schematic} not found")
    environment = dict(os.environ)
    # Each kit's xschemrc takes its models and symbols from the kit that PDK names. An
    # inherited PDK=sky130A sends the SG13G2 rc to sky130A/libs.tech/xschem/xschem-drc,
    # which does not exist, so PDK is set to the kit's own.
    environment["PDK"] = schematic_kit(kit).data["pdk"]
    # xschem stops without a ~/.xschem folder, and at every start it sources
    # ~/.xschem/recent_files, which every run rewrites. Runs that shared one HOME (two fault
    # builds of signoff at once) could read a half-written file, so each run gets a HOME
    # of its own, inside its work folder, and leaves the user's untouched.
    home = Path(tempfile.mkdtemp(prefix="home.", dir=work))
    (home / ".xschem").mkdir()
    environment["HOME"] = str(home)
    # undo in memory, so that runs started together share no undo files, and no TCP
    # listener, whose port a second run at the same time could not open. The cell's own
    # folder comes first, so that its symbols win over any of the same name.
    tcl = [
        "set undo_type memory",
        "set bespice_listen_port {}",
        f"set XSCHEM_LIBRARY_PATH [string cat {{{schematic.parent}:}} $XSCHEM_LIBRARY_PATH]",
        *settings,
    ]
    command = [program, "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", "; ".join(tcl),
               *arguments, str(schematic)]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=XSCHEM_TIMEOUT, env=environment, cwd=work)
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem on {schematic.name} did not end within {XSCHEM_TIMEOUT} s") from None
    finally:
        shutil.rmtree(home, ignore_errors=True)
    chatter = re.compile(f"^({XSCHEM_CHATTER}|{KIT_CHATTER[kit]})$")
    messages = [line for line in (result.stdout + result.stderr).splitlines() if not chatter.match(line)]
    if result.returncode or messages:
        raise SchematicError(
            f"xschem on {schematic.name} exited {result.returncode}"
            + "".join(f"\n    {line}" for line in messages[:20])
        )


def tidy_netlist(text, cell):
    """Check xschem's netlist of cell, and give it a header and file names in place of paths."""
    lines = text.splitlines()
    missing = [line.strip() for line in lines if "IS MISSING" in line]
    if missing:
        raise SchematicError(f"{cell}: xschem left out an instance: {missing[0]}")
    subckts = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if not subckts or len(subckts[0]) < 2 or subckts[0][1] != cell:
        raise SchematicError(f"{cell}: xschem's netlist does not begin with .subckt {cell}")
    ends = sum(line.strip().lower() == ".ends" for line in lines)
    if ends != len(subckts):
        raise SchematicError(f"{cell}: xschem's netlist has {len(subckts)} .subckt and {ends} .ends lines")
    # the paths name the build folder; the file name alone gives the same netlist in every folder
    path = re.compile(r"^(\*\* (?:sch|sym)_path: )(.*)$")
    lines = [path.sub(lambda match: match[1] + Path(match[2]).name, line) for line in lines]
    header = [f"* {cell}",
              f"* Generated by xschem from {cell}.sch (python -m kunrefsizer.schematic netlist); do not edit."]
    return "\n".join(header + lines) + "\n"


def netlist(schematic, out, split=False, kit="sky130"):
    """Netlist of one cell with its .subckt first, then those of its sub-cells, or with split its own alone."""
    schematic = Path(schematic)
    cell = schematic.stem
    settings = ["set top_is_subckt 1"] + (["set split_files 1"] if split else [])
    with tempfile.TemporaryDirectory(prefix="xschem.") as work:
        run_xschem(schematic, kit, ["-n", "-s", "-o", work, "-N", f"{cell}.spice"], settings, work)
        made = Path(work, f"{cell}.spice")
        if not made.is_file():
            raise SchematicError(f"xschem wrote no netlist of {cell}")
        text = tidy_netlist(made.read_text(), cell)
    write_atomic(out, text)
    return text


def sheet_area(text, margin=200):
    """Corners of the drawing, from the places of its instances and texts, with a margin."""
    points = []
    for line in text.splitlines():
        if line[:2] not in ("C ", "T "):
            continue
        fields = line.partition("}")[2].split()
        try:
            points.append((float(fields[0]), float(fields[1])))
        except (IndexError, ValueError):
            raise SchematicError(f"unreadable line: {line}") from None
    if not points:
        raise SchematicError("the schematic places nothing")
    xs, ys = zip(*points)
    return min(xs) - margin, min(ys) - margin, max(xs) + margin, max(ys) + margin


def picture(schematic, out, width=1600, kit="sky130"):
    """SVG picture of a schematic on a light background; xschem draws it with no display."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise SchematicError(f"schematic {schematic} not found")
    left, top, right, bottom = sheet_area(schematic.read_text())
    height = round(width * (bottom - top) / (right - left))
    with tempfile.TemporaryDirectory(prefix="xschem.") as work:
        made = Path(work, f"{schematic.stem}.svg")
        # zoom_full leaves some texts out in batch, so the area is given
        command = f"xschem print svg {{{made}}} {width} {height} {left:g} {top:g} {right:g} {bottom:g}"
        run_xschem(schematic, kit, ["--command", command], ["set dark_colorscheme 0"], work)
        if not made.is_file():
            raise SchematicError(f"xschem drew no picture of {schematic.name}")
        text = made.read_text()
    if "<svg" not in text:
        raise SchematicError(f"xschem's picture of {schematic.name} is no SVG")
    note = f"<!-- Generated by xschem from {schematic.name} (python -m kunrefsizer.schematic picture); do not edit. -->"
    write_atomic(out, note + "\n" + text)


USAGE = """usage: python -m kunrefsizer.schematic PARAMS OUTDIR
       python -m kunrefsizer.schematic netlist [--kit KIT] [--split] SCH OUT
       python -m kunrefsizer.schematic picture [--kit KIT] SCH OUT
KIT is sky130 unless given."""


def options(words):
    """The --kit and --split options in front of the files of a netlist or picture command."""
    kit, split = "sky130", False
    while words[:1] == ["--split"] or (words[:1] == ["--kit"] and len(words) > 1):
        if words[0] == "--split":
            split, words = True, words[1:]
        else:
            kit, words = words[1], words[2:]
    return kit, split, words


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command = argv[0] if argv else ""
    kit, split, files = options(argv[1:])
    try:
        if command == "netlist" and len(files) == 2:
            netlist(*files, split=split, kit=kit)
        elif command == "picture" and len(files) == 2 and not split:
            picture(*files, kit=kit)
        elif command not in ("netlist", "picture") and len(argv) == 2:
            write(argv[0], argv[1])
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (ParamError, SchematicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
