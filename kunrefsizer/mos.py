"""gm/ID tables of the kit's MOS, from one gate sweep per corner."""

import math
import numbers
import re
from dataclasses import dataclass

import numpy as np

from . import spice
from .kit import KitError, known_kits, load_kit

KINDS = ("nmos", "pmos")
PARAMETERS = ("id", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth", "vdsat")
FACT_KEYS = ("nmos", "pmos", "instance", "diffusion_um", "probe", "nmos_lmin_um", "pmos_lmin_um", "wmin_um",
             "supply_v")
TABLE_KEYS = {"characterise": ("lengths_um", "finger_w_um", "vds_v", "vgs_step_v"),
              "mismatch": ("file", "parameter")}
LENGTH_TOLERANCE = 1e-9


class MosError(KitError):
    pass


# kit facts

def _missing(mos):
    if not isinstance(mos, dict):
        return ["the [mos] table"]
    missing = [key for key in FACT_KEYS if key not in mos]
    for table, keys in TABLE_KEYS.items():
        missing += [f"{table}.{key}" for key in keys if key not in mos.get(table, {})]
    if not mos.get("corners"):
        missing.append("corners")
    return missing


def ready_kits():
    """Kits whose [mos] table holds everything the characterisation reads."""
    return [name for name in known_kits() if not _missing(load_kit(name).data.get("mos"))]


def facts(kit):
    """The kit and its [mos] table, refused unless it holds every key the characterisation reads."""
    kit = load_kit(kit) if isinstance(kit, str) else kit
    mos = kit.data.get("mos")
    if not isinstance(mos, dict):
        raise MosError(f"kit '{kit.name}' has no [mos] table; kits with MOS tables: {', '.join(ready_kits())}")
    missing = _missing(mos)
    if missing:
        raise MosError(f"kit '{kit.name}': the [mos] table lacks {', '.join(missing)}; "
                       f"kits with MOS tables: {', '.join(ready_kits())}")
    names = mos.get("parameters", {})
    if not isinstance(names, dict) or not all(isinstance(value, str) for value in names.values()):
        raise MosError(f"kit '{kit.name}': [mos.parameters] must map each parameter to a vector name, "
                       f"not {names!r}")
    return kit, mos


def _kind(kind):
    if kind not in KINDS:
        raise MosError(f"device kind {kind!r} is not known; expected one of: {', '.join(KINDS)}")
    return kind


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise MosError(f"{what} {value!r} is not a positive number")
    return float(value)


def init_lines(kit):
    """The kit's spiceinit lines and those its MOS decks add."""
    kit, mos = facts(kit)
    return [*kit.spiceinit_lines(), *mos.get("spiceinit", [])]


def drain_source_sizes(width, fingers, diffusion):
    """ad, as, pd, ps, nrd and nrs of a MOS of total width W in nf fingers, as the kit's symbols write them."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {"ad": drains * finger * diffusion, "as": sources * finger * diffusion,
            "pd": 2 * drains * (finger + diffusion), "ps": 2 * sources * (finger + diffusion),
            "nrd": diffusion / width, "nrs": diffusion / width}


def instance_line(kit, kind, name, drain, gate, source, body, width, length, fingers=1):
    """One device with the drain and source sizes that the kit's schematic symbols write."""
    kit, mos = facts(kit)
    _kind(kind)
    width = _positive(width, "width")
    length = _positive(length, "length")
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise MosError(f"finger count {fingers!r} is not a positive whole number")
    finger = width / fingers
    if finger < mos["wmin_um"] - 1e-9:
        raise MosError(f"{kind} {name}: finger width {finger:g} um is below the kit's {mos['wmin_um']:g} um")
    if length < mos[f"{kind}_lmin_um"] - 1e-9:
        raise MosError(f"{kind} {name}: length {length:g} um is below the kit's {mos[f'{kind}_lmin_um']:g} um")

    sizes = drain_source_sizes(width, fingers, mos["diffusion_um"])
    return mos["instance"].format(name=name, d=drain, g=gate, s=source, b=body, device=mos[kind], w=width, l=length,
                                  nf=int(fingers), **sizes)


def probe(kit, kind, name, parameter):
    """Name of one operating-point vector of an instance, with the parameter named as the kit's model names it."""
    kit, mos = facts(kit)
    device = mos[_kind(kind)]
    own = mos.get("parameters", {}).get(parameter, parameter)
    if not own:
        raise MosError(f"{kit.name}: the {device} model gives no operating-point value for {parameter}")
    return mos["probe"].format(name=name.lower(), device=device.lower(), parameter=own)


def saved_parameters(kit):
    """The characterised parameters that the kit's model gives. The others are read as zero."""
    kit, mos = facts(kit)
    names = mos.get("parameters", {})
    return tuple(parameter for parameter in PARAMETERS if names.get(parameter, parameter))


def corner_spec(kit, corner):
    kit, mos = facts(kit)
    corners = mos["corners"]
    if corner not in corners:
        raise MosError(f"{kit.name}: MOS corner {corner!r} is not characterised; expected one of: "
                       f"{', '.join(corners)}")
    return corners[corner]


def model_lines(kit, process, res="typ"):
    # The SKY130 library loads in 0.3 s when the files of its section are included one
    # by one, against 5 s through .lib, and gives the same numbers, so we include them.
    if kit.data["models"]["style"] == "sky130":
        if process not in kit.data["corners"]:
            raise MosError(f"{kit.name} has no process corner '{process}'; expected one of "
                           f"{', '.join(kit.data['corners'])}")
        return kit.section_lines(process, res)
    return kit.model_lines(process, res)


# characterisation deck

def device_name(kind, index):
    return f"{kind[0]}{index + 1}"


# the copies at the second drain voltage give only the output conductance
LOW_PARAMETERS = ("id", "gds")


def low_device_name(kind, index):
    return f"{kind[0]}{index + 1}v"


def deck(kit, corner):
    """The deck of one corner: every characterised length of both kinds on one gate."""
    kit, mos = facts(kit)
    spec = corner_spec(kit, corner)
    plan = mos["characterise"]
    supply, vds = mos["supply_v"], plan["vds_v"]
    lines = [f"* {kit.name} MOS gm/ID sweep, corner {corner}: {spec['process']} at {spec['temp_c']:g} C",
             *model_lines(kit, spec["process"]),
             f".temp {spec['temp_c']:g}",
             f"Vdd vdd 0 {supply:g}",
             f"Vdn dn 0 {vds:g}",
             f"Vdp dp 0 {supply - vds:g}",
             "Vg g 0 0"]
    saved = saved_parameters(kit)
    saves = []
    for kind, drain, source in (("nmos", "dn", "0"), ("pmos", "dp", "vdd")):
        for index, length in enumerate(plan["lengths_um"]):
            name = device_name(kind, index)
            lines.append(instance_line(kit, kind, name, drain, "g", source, source, plan["finger_w_um"], length))
            saves.append(".save " + " ".join(probe(kit, kind, name, parameter) for parameter in saved))
    low = plan.get("gds_vds_v")
    if low is not None:
        lines += [f"Vdn2 dn2 0 {low:g}", f"Vdp2 dp2 0 {supply - low:g}"]
        for kind, drain, source in (("nmos", "dn2", "0"), ("pmos", "dp2", "vdd")):
            for index, length in enumerate(plan["lengths_um"]):
                name = low_device_name(kind, index)
                lines.append(instance_line(kit, kind, name, drain, "g", source, source, plan["finger_w_um"], length))
                saves.append(".save " + " ".join(probe(kit, kind, name, parameter) for parameter in LOW_PARAMETERS))
    return "\n".join([*lines, ".save v(g)", *saves, ".end"]) + "\n"


def sweep_point(kit, corner):
    kit, mos = facts(kit)
    corner_spec(kit, corner)
    plan = mos["characterise"]
    saved = saved_parameters(kit)
    vectors = ["v(g)"]
    for kind in KINDS:
        for index in range(len(plan["lengths_um"])):
            vectors += [probe(kit, kind, device_name(kind, index), parameter) for parameter in saved]
            if plan.get("gds_vds_v") is not None:
                vectors += [probe(kit, kind, low_device_name(kind, index), parameter) for parameter in LOW_PARAMETERS]
    command = f"dc vg 0 {mos['supply_v']:g} {plan['vgs_step_v']:g}"
    return spice.Point(name=f"mos_{corner}", analysis=(command,), vectors=tuple(vectors))


# tables

@dataclass(frozen=True)
class Bias:
    """One operating point of a characterised finger, per um of width where it scales."""

    vgs: float
    gm_id: float
    id_w: float
    gds_id: float
    cgg_w: float
    vth: float
    vdsat: float


def monotonic_start(gm_id):
    """First index of the run, ending at the highest VGS, over which gm/ID falls with VGS."""
    gm_id = np.asarray(gm_id, float)
    start = gm_id.size - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return start


@dataclass(frozen=True)
class Curve:
    """One finger at one corner and length against |VGS| rising."""

    label: str
    vgs: np.ndarray
    id_w: np.ndarray
    gm_id: np.ndarray
    gds_id: np.ndarray
    cgg_w: np.ndarray
    vth: np.ndarray
    vdsat: np.ndarray
    start: int

    @classmethod
    def of(cls, label, vgs, values, width):
        vgs = np.asarray(vgs, float)
        order = np.argsort(vgs)
        values = {name: np.asarray(values[name], float)[order] for name in PARAMETERS}
        drain = np.abs(values["id"])
        bad = np.flatnonzero(drain <= 0)
        if bad.size:
            raise MosError(f"{label}: ID is zero at |VGS| = {vgs[order][bad[0]]:g} V")
        # gm/ID is taken as the slope of ln ID, so it includes the drain and source diffusion
        # resistance. The model's own gm leaves that out and read up to 3.4 % high at L = 0.5 um.
        gm_id = np.gradient(np.log(drain), vgs[order], edge_order=2)
        # cgg of BSIM4 and PSP is the intrinsic part only, so the overlap capacitances come on top
        gate = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        return cls(label=label, vgs=vgs[order], id_w=drain / width, gm_id=gm_id,
                   gds_id=np.abs(values["gds"]) / drain, cgg_w=gate / width, vth=np.abs(values["vth"]),
                   vdsat=np.abs(values["vdsat"]), start=monotonic_start(gm_id))

    @property
    def weak_limit(self):
        return float(self.gm_id[self.start])

    @property
    def strong_end(self):
        return float(self.gm_id[-1])

    def at_vgs(self, vgs):
        if isinstance(vgs, bool) or not isinstance(vgs, numbers.Real) or not math.isfinite(vgs):
            raise MosError(f"{self.label}: |VGS| {vgs!r} is not a number")
        low, high = self.vgs[0], self.vgs[-1]
        if not low - 1e-12 <= vgs <= high + 1e-12:
            raise MosError(f"{self.label}: |VGS| {vgs:g} V lies outside the table, {low:g} to {high:g} V")

        def pick(values):
            return float(np.interp(vgs, self.vgs, values))

        return Bias(vgs=float(vgs), gm_id=pick(self.gm_id), id_w=math.exp(pick(np.log(self.id_w))),
                    gds_id=pick(self.gds_id), cgg_w=pick(self.cgg_w), vth=pick(self.vth), vdsat=pick(self.vdsat))

    def at_id_w(self, id_w):
        """The bias at a current density, ID/W in A/um, along the rising ID."""
        if isinstance(id_w, bool) or not isinstance(id_w, numbers.Real) or not math.isfinite(id_w) or id_w <= 0:
            raise MosError(f"{self.label}: ID/W {id_w!r} is not a positive number")
        low, high = float(self.id_w[0]), float(self.id_w[-1])
        if not low <= id_w <= high:
            raise MosError(f"{self.label}: ID/W {id_w:.4g} A/um lies outside the table, {low:.4g} to {high:.4g} A/um")
        logs = np.log(self.id_w)
        if np.any(np.diff(logs) <= 0):
            raise MosError(f"{self.label}: ID does not rise with |VGS| over the whole table")
        return self.at_vgs(float(np.interp(math.log(id_w), logs, self.vgs)))

    def at_gm_id(self, gm_id):
        if isinstance(gm_id, bool) or not isinstance(gm_id, numbers.Real) or not math.isfinite(gm_id):
            raise MosError(f"{self.label}: gm/ID {gm_id!r} is not a number")
        if gm_id > self.weak_limit:
            raise MosError(f"{self.label}: gm/ID {gm_id:g}/V is above the weak-inversion limit of the table, "
                           f"{self.weak_limit:.3f}/V at |VGS| = {self.vgs[self.start]:.3f} V")
        if gm_id < self.strong_end:
            raise MosError(f"{self.label}: gm/ID {gm_id:g}/V is below the table's {self.strong_end:.3f}/V "
                           f"at |VGS| = {self.vgs[-1]:g} V")
        falling = slice(self.start, None)
        vgs = float(np.interp(gm_id, self.gm_id[falling][::-1], self.vgs[falling][::-1]))
        return self.at_vgs(vgs)


@dataclass(frozen=True)
class LowCurve:
    """Output conductance of one finger at the second drain voltage, against |VGS| rising."""

    label: str
    vgs: np.ndarray
    id_w: np.ndarray
    gds_id: np.ndarray

    def gds_id_at(self, id_w):
        logs = np.log(self.id_w)
        if np.any(np.diff(logs) <= 0):
            raise MosError(f"{self.label}: ID does not rise with |VGS| over the whole table")
        if not logs[0] <= math.log(id_w) <= logs[-1]:
            raise MosError(f"{self.label}: ID/W {id_w:.4g} A/um lies outside the table")
        return float(np.interp(math.log(id_w), logs, self.gds_id))


@dataclass
class Tables:
    """gm/ID tables of one kit, by kind, corner and length."""

    kit: str
    finger_w_um: float
    vds_v: float
    supply_v: float
    lengths_um: tuple
    corners: dict
    curves: dict
    low_vds_v: float | None = None

    def known_length(self, length, kind="MOS"):
        if isinstance(length, bool) or not isinstance(length, numbers.Real):
            raise MosError(f"{self.kit}: length {length!r} is not a number")
        for known in self.lengths_um:
            if math.isclose(length, known, rel_tol=LENGTH_TOLERANCE):
                return known
        raise MosError(f"{self.kit} {kind}: length {length:g} um is not characterised; expected one of: "
                       f"{', '.join(f'{known:g}' for known in self.lengths_um)} um")

    def curve(self, kind, corner, length):
        _kind(kind)
        if corner not in self.corners:
            raise MosError(f"{self.kit}: MOS corner {corner!r} is not characterised; expected one of: "
                           f"{', '.join(self.corners)}")
        return self.curves[(kind, corner, self.known_length(length, kind))]

    def at_gm_id(self, kind, corner, length, gm_id):
        return self.curve(kind, corner, length).at_gm_id(gm_id)

    def at_vgs(self, kind, corner, length, vgs):
        return self.curve(kind, corner, length).at_vgs(vgs)

    def at_id_w(self, kind, corner, length, id_w):
        return self.curve(kind, corner, length).at_id_w(id_w)

    def weak_limit(self, kind, corner, length):
        return self.curve(kind, corner, length).weak_limit

    def gds_id_at(self, kind, corner, length, id_w, vds):
        """gds/ID at a current density and drain voltage.

        With a second drain voltage in the tables, ln(gds/ID) is taken as linear in ln(VDS)
        through the two; without one, it is the value at the tables' own VDS.
        """
        high = self.at_id_w(kind, corner, length, id_w).gds_id
        if self.low_vds_v is None:
            return high
        if isinstance(vds, bool) or not isinstance(vds, numbers.Real) or not math.isfinite(vds) or vds <= 0:
            raise MosError(f"{self.kit} {kind}: VDS {vds!r} is not a positive number")
        low = self.curves[(kind, corner, self.known_length(length, kind), "low")].gds_id_at(id_w)
        slope = math.log(high / low) / math.log(self.vds_v / self.low_vds_v)
        return low * (vds / self.low_vds_v) ** slope


def _run_alone(kit):
    def run(netlist, points):
        return spice.run_points(netlist, points, workers=1, init_lines=init_lines(kit))
    return run


def tables_of(kit, corner, vectors, curves=None):
    """The curves of one corner from the vectors of its sweep point."""
    kit, mos = facts(kit)
    plan = mos["characterise"]
    supply, step = mos["supply_v"], plan["vgs_step_v"]
    gate = np.asarray(vectors.get("v(g)", np.empty(0)), float)
    count = round(supply / step) + 1
    if gate.shape != (count,) or abs(gate[0]) > 1e-9 or abs(gate[-1] - supply) > 1e-9:
        span = f"{gate[0]:g} to {gate[-1]:g} V" if gate.size else "nothing"
        raise MosError(f"{kit.name} {corner}: the gate sweep gave {gate.size} points, {span}; expected {count} "
                       f"points from 0 to {supply:g} V")

    def vector(name):
        value = vectors.get(name)
        if value is None:
            raise MosError(f"{kit.name} {corner}: the sweep returned no vector {name}")
        value = np.asarray(value)
        if value.shape != gate.shape:
            raise MosError(f"{kit.name} {corner}: {name} has {value.size} values where the sweep has {gate.size}")
        if np.iscomplexobj(value) or not np.all(np.isfinite(value)):
            raise MosError(f"{kit.name} {corner}: {name} holds values that are not finite real numbers")
        return value

    saved = saved_parameters(kit)
    curves = {} if curves is None else curves
    for kind in KINDS:
        # to the nanovolt, so that the pfet's table starts at 0 V and not at 5e-14 V
        vgs = np.round(gate if kind == "nmos" else supply - gate, 9)
        for index, length in enumerate(plan["lengths_um"]):
            name = device_name(kind, index)
            values = {parameter: vector(probe(kit, kind, name, parameter)) if parameter in saved
                      else np.zeros(gate.shape) for parameter in PARAMETERS}
            label = f"{kit.name} {kind} L={length:g} um at {corner}"
            curves[(kind, corner, float(length))] = Curve.of(label, vgs, values, plan["finger_w_um"])
            if plan.get("gds_vds_v") is not None:
                name = low_device_name(kind, index)
                order = np.argsort(vgs)
                drain = np.abs(vector(probe(kit, kind, name, "id")))[order]
                if np.any(drain <= 0):
                    raise MosError(f"{label}: ID at VDS = {plan['gds_vds_v']:g} V is zero somewhere in the sweep")
                gds = np.abs(vector(probe(kit, kind, name, "gds")))[order]
                curves[(kind, corner, float(length), "low")] = LowCurve(
                    label=f"{label}, VDS {plan['gds_vds_v']:g} V", vgs=vgs[order],
                    id_w=drain / plan["finger_w_um"], gds_id=gds / drain)
    return curves


def characterise(kit, runner=None):
    """Sweep every corner and build the tables.

    runner(netlist, points) runs the decks, such as the sizer's Runner. Without one, each
    deck gets a pool of one ngspice worker.
    """
    kit, mos = facts(kit)
    run = runner if runner is not None else _run_alone(kit)
    plan = mos["characterise"]
    curves = {}
    for corner in mos["corners"]:
        point = sweep_point(kit, corner)
        results = run(deck(kit, corner), [point])
        if point.name not in results:
            raise MosError(f"{kit.name} {corner}: the runner returned no point {point.name}")
        tables_of(kit, corner, results[point.name], curves)
    return Tables(kit=kit.name, finger_w_um=float(plan["finger_w_um"]), vds_v=float(plan["vds_v"]),
                  supply_v=float(mos["supply_v"]), lengths_um=tuple(float(length) for length in plan["lengths_um"]),
                  corners={name: dict(spec) for name, spec in mos["corners"].items()}, curves=curves,
                  low_vds_v=None if plan.get("gds_vds_v") is None else float(plan["gds_vds_v"]))


# mismatch

def vth_mismatch(kit, kind):
    """Pelgrom coefficient of VTH of one device from the kit's model library, in V um.

    sigma(VTH) of one device is this over sqrt(W L), and of the difference of a pair
    sqrt(2) times that.
    """
    kit, mos = facts(kit)
    spec = mos["mismatch"]
    name = spec["parameter"].format(device=mos[_kind(kind)], kind=kind)
    path = kit.pdk_path(spec["file"])
    if not path.is_file():
        raise MosError(f"{path} is not a file; [mos.mismatch] file names it")
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s;]+)", re.I)
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if not line.lstrip().startswith("*"):
            found += pattern.findall(line.split(";")[0])
    if not found:
        raise MosError(f"{path} has no parameter {name}")
    if len(set(found)) > 1:
        raise MosError(f"{path} gives {name} {len(found)} times with different values: {', '.join(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MosError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MosError(f"{path}: {name} = {found[0]} is not a positive number")
    return value
