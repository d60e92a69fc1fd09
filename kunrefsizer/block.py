"""Sizing of the op-amp, bias, start-up and trim tree around a sized core, by the gm/ID method."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import core, matching, mos, spice
from .equations import BOLTZMANN_OVER_Q, KELVIN
from .kit import KitError

CORNERS = ("tt", "slow_cold", "fast_hot")
FREQUENCIES = np.logspace(0, 9, 1801)
BIAS_SPAN = 6
STACKS = range(2, 13)


# how far the predicted figures may lie from ngspice at tt; each still catches a factor of 2
TOLERANCES = {"dc_gain_db": 3.0, "unity_gain": 0.3, "phase_margin_deg": 10.0, "sigma_vos": 0.3, "supply": 0.1,
              "margin_v": 0.1}


class BlockError(ValueError):
    pass


class LoopError(BlockError):
    """The loop cannot be closed with the phase margin that it must keep; best_deg is the best found."""

    def __init__(self, message, best_deg=None):
        super().__init__(message)
        self.best_deg = best_deg


def device(w, l, nf=1):
    return {"w": round(float(w), 6), "l": round(float(l), 6), "nf": int(nf)}


def fingers(width, finger):
    """Whole fingers of the characterised width that reach at least width."""
    return max(1, math.ceil(width / finger - 1e-9))


# the core as the op-amp sees it

@dataclass(frozen=True)
class Core:
    """Branch currents and small-signal resistances of the core at one corner and temperature."""

    i2: float
    ratio: float
    r1: float
    r2_side: float
    r3_side: float
    temp_c: float
    # output divider: VREF through r_top to the tap T, which carries the core, and r_bottom to VSS
    r_top: float = 0.0
    r_bottom: float = math.inf
    divider_current: float = 0.0

    @property
    def i1(self):
        return self.ratio * self.i2

    @property
    def total(self):
        return self.i1 + self.i2

    @property
    def vt(self):
        return BOLTZMANN_OVER_Q * (self.temp_c + KELVIN)

    @property
    def re1(self):
        return self.vt / self.i1

    @property
    def ren(self):
        return self.vt / self.i2

    @property
    def load_current(self):
        """Current that VREF sources: the core's two branches and the divider's bottom."""
        return self.total + self.divider_current

    @property
    def r_core(self):
        """Resistance of the core from its top, T."""
        return 1 / (1 / (self.r1 + self.re1) + 1 / (self.r2_side + self.r3_side + self.ren))

    @property
    def tap_gain(self):
        """T over VREF, one without a divider."""
        below = 1 / (1 / self.r_bottom + 1 / self.r_core)
        return below / (self.r_top + below)

    @property
    def r_tap(self):
        """Source resistance of T with VREF held."""
        return 1 / (1 / self.r_bottom + 1 / self.r_top) if self.r_top else 0.0

    @property
    def beta_x(self):
        return self.tap_gain * self.re1 / (self.r1 + self.r_tap + self.re1)

    @property
    def beta_y(self):
        low = self.r3_side + self.ren
        return self.tap_gain * low / (self.r2_side + self.r_tap + low)

    @property
    def beta(self):
        return self.beta_y - self.beta_x

    @property
    def r_x(self):
        return 1 / (1 / (self.r1 + self.r_tap) + 1 / self.re1)

    @property
    def r_y(self):
        return 1 / (1 / (self.r2_side + self.r_tap) + 1 / (self.r3_side + self.ren))

    @property
    def r_load(self):
        """Resistance that the op-amp output sees into the core and its divider."""
        return self.r_top + 1 / (1 / self.r_bottom + 1 / self.r_core)


def core_at(kit, char, sizing, corner):
    """The core at one MOS corner: its temperature, and the resistors at its passive corner.

    ngspice holds the res_xhigh_po body flat over temperature, so the resistances change only
    with the sheet resistance of the passive corner; the heads keep their typical value.
    """
    spec = kit.data["mos"]["corners"][corner]
    temp = spec["temp_c"]
    sheet = kit.resistor["corner_sheet_ohm"]
    body = sheet[spec["res"]] / sheet["typ"]
    values = core.Values.at(kit, sizing, np.array([temp]))

    def scale(width, length):
        head, main = kit.resistor_parts(width, length)
        head_factor, body_factor = kit.resistor_factors(temp)
        return (2 * head * float(head_factor) + main * float(body_factor) * body) / float(
            kit.resistor_ohm(width, length, np.array([temp]))[0])

    unit = scale(sizing.unit_w, sizing.unit_l)
    segment = scale(sizing.trim_w, sizing.trim_l)
    unit_ohm = float(values.unit[0]) * unit
    segment_ohm = float(values.segment[0]) * segment
    mid = core.MID_CODE
    r1 = sizing.r1 * unit_ohm
    r2_side = sizing.r2 * unit_ohm + (sizing.segments - mid) * segment_ohm
    r3_side = sizing.r3 * unit_ohm + mid * segment_ohm
    dvbe = float(char.model.dvbe([temp])[0]) + char.kq * (temp + KELVIN) * math.log(
        (r2_side / r1) / char.ratio)
    i2 = dvbe / r3_side
    if not sizing.has_divider:
        return Core(i2=i2, ratio=r2_side / r1, r1=r1, r2_side=r2_side, r3_side=r3_side, temp_c=temp)
    tap = float(char.model.vbe([temp])[0]) + dvbe + r2_side / r1 * i2 * r1
    r_bottom = sizing.divider_bottom * unit_ohm
    return Core(i2=i2, ratio=r2_side / r1, r1=r1, r2_side=r2_side, r3_side=r3_side, temp_c=temp,
                r_top=sizing.divider_top * unit_ohm, r_bottom=r_bottom, divider_current=tap / r_bottom)


# bias generator, simulated

def bias_deck(kit, block, unit_w, unit_l, counts, stacks, corner, vdd_max):
    """Copies of the beta multiplier, one for each RB count, and start-up pull-up stacks.

    The bias transistor MB2 sits on RB with its body on VSS, and the body effect moves the
    current by about a quarter, so RB is picked from a simulation rather than the equation.
    """
    spec = kit.data["mos"]["corners"][corner]
    n_unit, p_unit, ratio = block["n_unit"], block["p_unit"], block["bias_ratio"]
    lines = [f"* kunrefsizer bias generators and start-up pull-ups, {corner}",
             *mos.model_lines(kit, spec["process"], spec["res"]), f".temp {spec['temp_c']:g}", f"Vdd vdd 0 {spec['vdd']:g}",
             f"Vtop top 0 {vdd_max:g}"]
    for count in counts:
        pb, nb, rb = f"pb{count}", f"nb{count}", f"rb{count}"
        lines += [
            mos.instance_line(kit, "nmos", f"b1_{count}", nb, nb, "0", "0", n_unit["w"], n_unit["l"], n_unit["nf"]),
            mos.instance_line(kit, "nmos", f"b2_{count}", pb, nb, rb, "0", n_unit["w"] * ratio, n_unit["l"],
                              n_unit["nf"] * ratio),
            mos.instance_line(kit, "pmos", f"b3_{count}", pb, pb, f"s{count}", "vdd", p_unit["w"], p_unit["l"],
                              p_unit["nf"]),
            mos.instance_line(kit, "pmos", f"b4_{count}", nb, pb, "vdd", "vdd", p_unit["w"], p_unit["l"],
                              p_unit["nf"]),
            f"Vi{count} vdd s{count} 0",
        ]
        nodes = [rb] + [f"{rb}_{index}" for index in range(1, count)] + ["0"]
        lines += [kit.resistor_line(f"R{count}_{index}", nodes[index], nodes[index + 1], unit_w, unit_l)
                  for index in range(count)]
        lines.append(f".nodeset v({pb})={spec['vdd'] - 1.1:.3f} v({nb})=0.8")
    pull_up = block["startup_pull_up"]
    for stack in stacks:
        nodes = ["top"] + [f"w{stack}_{index}" for index in range(1, stack)] + [f"st{stack}"]
        lines += [mos.instance_line(kit, "pmos", f"w{stack}_{index}", nodes[index + 1], "0", nodes[index], "top",
                                    pull_up["w"], pull_up["l"]) for index in range(stack)]
        lines.append(f"Vw{stack} st{stack} 0 0")
    return "\n".join([*lines, ".end"]) + "\n"


# the loop's small-signal model

@dataclass
class Stage:
    """Small-signal figures of the op-amp at one corner, in SI units."""

    corner: str
    core: Core
    ib: float
    gm1: float
    r1: float
    c1: float
    gm2: float
    r2: float
    c2: float
    gm_mirror: float
    c_mirror: float
    c_pair: float
    r_tree: float
    cc: float
    rz: float
    dc_gain: float = 0.0

    def amplifier(self, frequencies):
        """OUT over INP - INN, with the core's resistance and the load on the output."""
        result = []
        for frequency in frequencies:
            s = 2j * math.pi * frequency
            mirror = 0.5 * (1 + 1 / (1 + s * self.c_mirror / self.gm_mirror))
            yc = 1 / (self.rz + 1 / (s * self.cc))
            y1 = 1 / self.r1 + s * self.c1 + yc
            y2 = 1 / self.r2 + s * self.c2 + yc
            # node 1: -gm1 m vd = y1 v1 - yc v2; node 2: 0 = gm2 v1 + y2 v2 - yc v1
            determinant = y1 * y2 - yc * (yc - self.gm2)
            v2 = -(-self.gm1 * mirror) * (self.gm2 - yc) / determinant
            result.append(v2)
        return np.array(result)

    def feedback(self, frequencies):
        """(Y - X) over OUT.

        The pair's gate capacitance goes to its common source and n-well, which follows the mean
        of the two gates, so it couples X and Y to each other (half of it between them) rather
        than to ground; the tree's resistance is in series with Y.
        """
        core_ = self.core
        gx = 1 / core_.r_x
        gy = 1 / (core_.r_y + self.r_tree)
        result = []
        for frequency in frequencies:
            s = 2j * math.pi * frequency
            yxy = s * self.c_pair / 2
            # gx (vx - bx vo) + yxy (vx - vy) = 0 and gy (vy - by vo) + yxy (vy - vx) = 0, with vo = 1
            a11, a12, a21, a22 = gx + yxy, -yxy, -yxy, gy + yxy
            b1, b2 = gx * core_.beta_x, gy * core_.beta_y
            determinant = a11 * a22 - a12 * a21
            vx = (b1 * a22 - a12 * b2) / determinant
            vy = (a11 * b2 - a21 * b1) / determinant
            result.append(vy - vx)
        return np.array(result)

    def loop(self, frequencies=FREQUENCIES):
        return self.amplifier(frequencies) * self.feedback(frequencies)


def crossing(frequencies, response):
    """Frequency and phase in degrees where |response| falls through 1, or None."""
    magnitude = np.abs(response)
    above = np.flatnonzero(magnitude >= 1)
    if above.size == 0 or above[0] != 0:
        return None
    last = above[-1]
    if last + 1 >= len(frequencies):
        return None
    a, b = math.log(magnitude[last]), math.log(magnitude[last + 1])
    fraction = a / (a - b)
    frequency = math.exp(math.log(frequencies[last]) + fraction * math.log(frequencies[last + 1] / frequencies[last]))
    phase = np.degrees(np.unwrap(np.angle(response)))
    return frequency, float(np.interp(math.log(frequency), np.log(frequencies), phase))


def phase_margin(stage):
    loop = stage.loop()
    found = crossing(FREQUENCIES, loop)
    if found is None:
        return None, None
    frequency, phase = found
    # the loop gain is positive at DC for negative feedback
    if np.real(loop[0]) <= 0:
        return frequency, -180.0
    return frequency, 180.0 + phase


def unity_gain(stage):
    found = crossing(FREQUENCIES, stage.amplifier(FREQUENCIES))
    return None if found is None else found[0]


# choices

def pick_rb(currents, target):
    """The RB count whose simulated bias current lies nearest the target; not at the range's ends."""
    if not currents:
        raise BlockError("no simulated bias current to pick RB from")
    counts = sorted(currents)
    bad = [count for count in counts if not math.isfinite(currents[count]) or currents[count] <= 0]
    if bad:
        raise BlockError(f"the bias generator with RB of {bad[0]} units did not start ({currents[bad[0]]!r} A)")
    chosen = min(counts, key=lambda count: (abs(currents[count] - target), count))
    if len(counts) > 1 and chosen in (counts[0], counts[-1]):
        raise BlockError(f"the bias current {target * 1e6:.3f} uA lies outside the simulated RB range "
                         f"{counts[0]} to {counts[-1]} units ({currents[counts[0]] * 1e6:.3f} to "
                         f"{currents[counts[-1]] * 1e6:.3f} uA)")
    return chosen


def bias_at(currents, units):
    """Bias current with RB of a fractional number of units, on log scales between the nearest simulated counts."""
    counts = sorted(currents)
    if len(counts) < 2:
        raise BlockError("the bias current between RB counts needs at least two simulated counts")
    index = min(max(int(np.searchsorted(counts, units)), 1), len(counts) - 1)
    low, high = counts[index - 1], counts[index]
    slope = math.log(currents[high] / currents[low]) / math.log(high / low)
    return currents[low] * (units / low) ** slope


def pick_stack(currents, limit):
    """The shortest pull-up stack whose current stays at or under the limit at every corner."""
    stacks = sorted(set.intersection(*(set(values) for values in currents.values()))) if currents else []
    for stack in stacks:
        if max(values[stack] for values in currents.values()) <= limit:
            return stack
    raise BlockError(f"no start-up pull-up of up to {stacks[-1] if stacks else 0} devices stays under "
                     f"{limit * 1e6:.2f} uA at every corner")


def pick_pull_up(ratio_min, core_currents, bias_currents):
    """Bias units of the VREF pull-up so that it sources ratio_min times the core current at every corner."""
    needed = max(ratio_min * core_currents[corner] / bias_currents[corner] for corner in core_currents)
    return math.ceil(needed - 1e-9)


def offset_scale(n, collector):
    """Offset that gives the plain core's tilt after trim, over the plain core's offset."""
    if collector == 1:
        return 1.0
    return math.log(n * collector) / math.log(n)


def check_margins(rows, minimum, vdd):
    short = [row for row in rows if not row["margin_v"] >= minimum]
    if short:
        row = min(short, key=lambda item: item["margin_v"] if math.isfinite(item["margin_v"]) else -math.inf)
        raise BlockError(f"saturation margin: {row['device']} keeps {row['margin_v'] * 1e3:.0f} mV past saturation at "
                         f"ss, -40 C and {vdd:g} V, under {minimum * 1e3:.0f} mV")


# closing the loop

@dataclass(frozen=True)
class Compensation:
    """One Miller capacitor and zero resistor, with the crossover and margin of every corner."""

    worst_deg: float
    count: int
    cc: float
    rz_units: int
    rz: float
    margins: dict


@dataclass(frozen=True)
class Closure:
    """The compensation kept, with the trim switch, the remedy step and whether the target was reached."""

    compensation: Compensation
    switch: dict
    step: int
    reached: bool

    @property
    def worst_deg(self):
        return self.compensation.worst_deg


def close_loop(block, search, switches):
    """The Miller capacitor first, then wider trim switches, which lower the tap impedance.

    search(switch) returns the compensations that keep the crossover below the tap's pole. The
    first switch with one at the target margin wins, with its fewest Miller units. Where none
    reaches the target, the best of them all is kept if it holds the least margin.
    """
    best = None
    for step, switch in enumerate(switches):
        tried = search(switch)
        good = [item for item in tried if item.worst_deg >= block["pm_target_deg"]]
        if good:
            return Closure(good[0], switch, step, reached=True)
        for item in tried:
            if best is None or item.worst_deg > best.worst_deg + 1e-9:
                best = Closure(item, switch, step, reached=False)
    widest = switches[-1]["w"]
    if best is None:
        raise LoopError(f"phase margin: with up to {block['cap_count_max']} Miller units and trim switches of up to "
                        f"{widest:g} um the crossover stays above {block['crossover_share']:g} of the pole behind "
                        "the tap at some corner")
    if not best.worst_deg >= block["pm_min_deg"]:
        raise LoopError(f"phase margin: the best predicted is {best.worst_deg:.1f} deg with {best.compensation.count} "
                        f"Miller units and {best.switch['w']:g} um trim switches, under {block['pm_min_deg']:g} deg",
                        best.worst_deg)
    return best


def remedy_text(block, closure, first_switch, trees):
    chosen = closure.compensation
    miller = f"{chosen.count} unit(s) of {block['cap_unit_um']:g} um ({chosen.cc * 1e12:.2f} pF)"
    if closure.step:
        text = (f"tap impedance lowered: trim switches widened from {first_switch['w']:g} to {closure.switch['w']:g} um "
                f"(tree {trees[0] / 1e3:.1f} to {trees[closure.step] / 1e3:.1f} kohm at tt), and the crossover "
                f"lowered by the Miller capacitor, {miller}")
    else:
        text = f"crossover lowered by the Miller capacitor: {miller}"
    if closure.reached:
        return text + f" is the fewest that gives {block['pm_target_deg']:g} deg or more at every corner"
    return (text + f"; no arrangement reaches {block['pm_target_deg']:g} deg, and this one keeps "
            f"{closure.worst_deg:.1f} deg at the worst corner")


# the sizing

@dataclass
class BlockSizing:
    params: dict
    figures: dict
    corners: dict
    margins: list
    remedy: str
    closure: Closure = None
    options: list = field(default_factory=list)
    coefficients: matching.Coefficients = None

    def report(self):
        document = {"figures": self.figures, "corners": self.corners, "saturation_margins": self.margins,
                    "remedy": self.remedy, "loop_options": self.options}
        if self.coefficients is not None:
            document["matching"] = self.coefficients.summary()
        return document


def plan_of(kit):
    if "block" not in kit.data:
        raise KitError(f"kit {kit.name} has no [block] table, so its op-amp, bias and start-up are not sized")
    return kit.data["block"]


def _bias_runs(kit, block, unit_w, unit_l, counts, stacks, runner, vdd_max):
    results = {}
    for corner in CORNERS:
        netlist = bias_deck(kit, block, unit_w, unit_l, counts, stacks, corner, vdd_max)
        vectors = tuple([f"i(vi{count})" for count in counts] + [f"i(vw{stack})" for stack in stacks])
        point = spice.Point(name=f"bias_{corner}", analysis=("op",), vectors=vectors)
        values = runner(netlist, [point])[point.name]
        results[corner] = {
            "ib": {count: abs(float(values[f"i(vi{count})"][0])) for count in counts},
            "pull_up": {stack: abs(float(values[f"i(vw{stack})"][0])) for stack in stacks},
        }
    return results


def size_block(kit, sizing, char, vref, runner, vdd_max=3.6, progress=print, fixed=None):
    """Size the op-amp, bias, start-up and trim tree around the refined core.

    Returns the parameter sections and the report figures, or raises BlockError naming the
    figure that cannot be met.
    """
    block = plan_of(kit)

    # the MOS decks run as signoff runs them, with its ngspice settings on top of the kit's
    settings = tuple(kit.data["mos"].get("spiceinit", ()))

    def run_mos(netlist, points):
        return runner(netlist, points, init_lines=settings)

    tables = mos.characterise(kit, run_mos)
    finger = tables.finger_w_um
    corners = {corner: core_at(kit, char, sizing, corner) for corner in CORNERS}
    tt = corners["tt"]
    unit_ohm = kit.resistor_ohm(sizing.unit_w, sizing.unit_l)

    # bias: RB from simulated copies around the weak-inversion estimate
    progress("sizing the bias generator")
    target = block["bias_share"] * tt.total
    n_unit, p_unit, ratio = block["n_unit"], block["p_unit"], block["bias_ratio"]
    one = tables.at_id_w("nmos", "tt", n_unit["l"], target / n_unit["w"])
    many = tables.at_id_w("nmos", "tt", n_unit["l"], target / (n_unit["w"] * ratio))
    estimate = max(1, round((one.vgs - many.vgs) / target / unit_ohm))
    counts = list(range(max(1, estimate // 2), estimate + BIAS_SPAN + 1))
    runs = _bias_runs(kit, block, sizing.unit_w, sizing.unit_l, counts, list(STACKS), run_mos, vdd_max)
    rb_units = pick_rb(runs["tt"]["ib"], target)
    ib = {corner: runs[corner]["ib"][rb_units] for corner in CORNERS}

    # start-up pull-up: the shortest stack whose current stays inside the limit at the full supply
    limit = block["startup_current_max_ua"] * 1e-6 * (1 - block["startup_current_margin"])
    stack = pick_stack({corner: runs[corner]["pull_up"] for corner in CORNERS}, limit)
    pull_up_current = {corner: runs[corner]["pull_up"][stack] for corner in CORNERS}

    # pull-up of VREF: it must source the core current with margin at every corner
    pull_up_units = pick_pull_up(block["pull_up_ratio_min"], {c: corners[c].load_current for c in CORNERS}, ib)
    used = (pull_up_units + 2) * ib["tt"] + pull_up_current["tt"]
    tail_units = math.floor((block["supply_budget_ua"] * 1e-6 - used) / ib["tt"] + 1e-9)
    if tail_units < 2:
        raise BlockError(f"the supply budget {block['supply_budget_ua']:g} uA leaves {tail_units} bias units for "
                         "the input pair's tail; at least 2 are needed")
    fixed = fixed or {}
    tail_units = fixed.get("tail_units", tail_units)
    pull_up_units = fixed.get("pull_up_units", pull_up_units)
    i_pair = tail_units * ib["tt"] / 2
    i_second = pull_up_units * ib["tt"] - tt.load_current
    if i_second <= 0:
        raise BlockError("the VREF pull-up carries no more than the core current, so the second stage is off")

    # input pair and load mirror from the offset target
    progress("sizing the op-amp")
    # The offset's tilt after trim goes as 1/ln(n I1/I2), so a collector ratio keeps the plain
    # core's tilt with a larger offset and a smaller pair.
    scale = offset_scale(sizing.n, sizing.collector)
    sigma = block["offset_target_mv"] * scale
    sigma_pair = sigma * math.sqrt(block["offset_pair_share"])
    sigma_load = sigma * math.sqrt(1 - block["offset_pair_share"])
    pair_l, load_l, second_l = block["pair_l_um"], block["load_l_um"], block["second_l_um"]

    def offset_sizes(avt_p, avt_n):
        pair_nf = fingers(2 * (avt_p / sigma_pair) ** 2 / pair_l, finger)
        pair = device(pair_nf * finger, pair_l, pair_nf)
        pair_bias = tables.at_id_w("pmos", "tt", pair_l, i_pair / pair["w"])
        load_ratio = 1.0
        load = None
        for _ in range(8):
            load_nf = fingers(2 * (avt_n * load_ratio / sigma_load) ** 2 / load_l, finger)
            load = device(load_nf * finger, load_l, load_nf)
            load_bias = tables.at_id_w("nmos", "tt", load_l, i_pair / load["w"])
            new_ratio = load_bias.gm_id / pair_bias.gm_id
            if abs(new_ratio - load_ratio) < 1e-3:
                break
            load_ratio = new_ratio
        return pair, load

    # The pairs are measured at the current density of the devices that the card's coefficients
    # give, and the pair and load are then sized from the measured coefficients.
    card_p = mos.vth_mismatch(kit, "pmos") * 1e3
    card_n = mos.vth_mismatch(kit, "nmos") * 1e3
    pair_card, load_card = offset_sizes(card_p, card_n)
    q1_current = tt.total * sizing.collector / (sizing.collector + 1)
    bias_point = matching.Bias(pair_ua=i_pair * 1e6, pair_w_um=pair_card["w"], load_ua=i_pair * 1e6,
                               load_w_um=load_card["w"],
                               bipolar_ua=(q1_current * 1e6, (tt.total - q1_current) / sizing.n * 1e6),
                               unit_um=(sizing.unit_w, sizing.unit_l), trim_um=(sizing.trim_w, sizing.trim_l))
    coefficients = matching.extract(kit, bias_point, runner=runner, progress=progress)
    avt_p = coefficients.mos["pmos"].fit.device * 1e3
    avt_n = coefficients.mos["nmos"].fit.device * 1e3
    pair, load = offset_sizes(avt_p, avt_n)
    pair_bias = tables.at_id_w("pmos", "tt", pair_l, i_pair / pair["w"])
    load = fixed.get("load", load)
    load_bias = tables.at_id_w("nmos", "tt", load_l, i_pair / load["w"])
    sigma_vos = math.sqrt(2 * (avt_p ** 2 / (pair["w"] * pair["l"])
                               + (load_bias.gm_id / pair_bias.gm_id) ** 2 * avt_n ** 2 / (load["w"] * load["l"])))

    # second stage at the load's gate voltage, so that the pair sees no systematic offset
    second_density = tables.at_vgs("nmos", "tt", second_l, load_bias.vgs).id_w
    second_nf = max(1, round(i_second / second_density / finger))
    second = fixed.get("second", device(second_nf * finger, second_l, second_nf))

    # trim tree switch: five in series stay within a share of the tap's own resistance
    slow = corners["slow_cold"]
    vdd_low = kit.data["mos"]["corners"]["slow_cold"]["vdd"]
    x_cold = float(char.model.vbe([-40.0])[0] + char.model.dvbe([-40.0])[0])
    switch_bias = tables.at_vgs("nmos", "slow_cold", block["switch_l_um"], vdd_low - x_cold)
    conductance = switch_bias.gm_id * switch_bias.id_w
    switch_w = 5 / (conductance * block["switch_share"] * slow.r_y)
    switch_w = max(block["mos_wmin_um"], math.ceil(switch_w / 0.05 - 1e-9) * 0.05)
    switch = device(switch_w, block["switch_l_um"])
    switches = [switch] + [device(math.ceil(switch["w"] * factor / 0.05 - 1e-9) * 0.05, block["switch_l_um"])
                           for factor in block.get("switch_widening", ())]

    def stage_at(corner, cc, rz, switch=switch):
        core_ = corners[corner]
        bias = ib[corner]
        pair_point = tables.at_id_w("pmos", corner, pair_l, tail_units * bias / 2 / pair["w"])
        load_point = tables.at_id_w("nmos", corner, load_l, tail_units * bias / 2 / load["w"])
        current = pull_up_units * bias - core_.load_current
        second_point = tables.at_id_w("nmos", corner, second_l, current / second["w"])
        pull_point = tables.at_id_w("pmos", corner, p_unit["l"], bias / p_unit["w"])
        switch_point = tables.at_vgs("nmos", corner, block["switch_l_um"],
                                     kit.data["mos"]["corners"][corner]["vdd"] - x_of(corner))
        i_half = tail_units * bias / 2
        # gds at each device's own drain voltage, where the tables give a second one
        vdd_corner = kit.data["mos"]["corners"][corner]["vdd"]
        pair_gds = tables.gds_id_at("pmos", corner, pair_l, i_half / pair["w"],
                                    x_of(corner) + pair_point.vgs - load_point.vgs)
        load_gds = tables.gds_id_at("nmos", corner, load_l, i_half / load["w"], load_point.vgs)
        second_gds = tables.gds_id_at("nmos", corner, second_l, current / second["w"], vref)
        pull_gds = tables.gds_id_at("pmos", corner, p_unit["l"], bias / p_unit["w"], vdd_corner - vref)
        r_out1 = 1 / (i_half * (pair_gds + load_gds))
        r_out2 = 1 / (1 / core_.r_load + current * second_gds + pull_up_units * bias * pull_gds)
        return Stage(
            corner=corner, core=core_, ib=bias,
            gm1=pair_point.gm_id * i_half, r1=r_out1,
            c1=second_point.cgg_w * second["w"],
            gm2=second_point.gm_id * current, r2=r_out2, c2=block["load_pf"] * 1e-12,
            gm_mirror=load_point.gm_id * i_half, c_mirror=2 * load_point.cgg_w * load["w"],
            c_pair=pair_point.cgg_w * pair["w"],
            r_tree=5 / (switch_point.gm_id * switch_point.id_w * switch["w"]),
            cc=cc, rz=rz,
            dc_gain=pair_point.gm_id * i_half * r_out1 * second_point.gm_id * current * r_out2)

    def pole_y(corner, switch):
        stage = stage_at(corner, unit_cap, 0.0, switch)
        return 1 / (2 * math.pi * (stage.core.r_y + stage.r_tree) * stage.c_pair)

    def x_of(corner):
        temp = kit.data["mos"]["corners"][corner]["temp_c"]
        return float(char.model.vbe([temp])[0] + char.model.dvbe([temp])[0])

    # Miller capacitor and zero resistor: the fewest unit squares that reach the target margin at
    # every corner with the crossover an octave or more below the pole behind the tap, each with
    # the zero resistor from the one that cancels the output pole up to three times that. The pole
    # model is coarse above the tap's pole, so a crossover there is not trusted.
    unit_cap = block["cap_ff_per_um2"] * 1e-15 * block["cap_unit_um"] ** 2

    def compensated(count, switch):
        cc = count * unit_cap
        probe_stage = stage_at("tt", cc, 0.0, switch)
        cancel = max(1, round((cc + probe_stage.c2) / (probe_stage.gm2 * cc) / unit_ohm))
        options = [fixed["rz_units"]] if "rz_units" in fixed else range(cancel, 3 * cancel + 1)
        best = None
        for units in options:
            rz = units * unit_ohm
            found = {corner: phase_margin(stage_at(corner, cc, rz, switch)) for corner in CORNERS}
            worst = min((pm if pm is not None else -180.0) for _, pm in found.values())
            fast = any(fc is None or fc > block["crossover_share"] * pole_y(corner, switch)
                       for corner, (fc, _) in found.items())
            if fast and "cc_count" not in fixed:
                continue
            if best is None or worst > best.worst_deg + 1e-9:
                best = Compensation(worst, count, cc, units, rz, found)
        return best

    counts = [fixed["cc_count"]] if "cc_count" in fixed else range(1, block["cap_count_max"] + 1)

    def search(switch):
        return [item for item in (compensated(count, switch) for count in counts) if item is not None]

    closure = close_loop(block, search, switches)
    chosen = closure.compensation
    count, cc, rz_units, rz, margins = chosen.count, chosen.cc, chosen.rz_units, chosen.rz, chosen.margins
    switch = closure.switch
    remedy = remedy_text(block, closure, switches[0],
                         {index: stage_at("tt", cc, rz, item).r_tree for index, item in enumerate(switches)})

    # figures at every corner
    stages = {corner: stage_at(corner, cc, rz, switch) for corner in CORNERS}
    corner_figures = {}
    for corner, stage in stages.items():
        fc, pm = margins[corner]
        corner_figures[corner] = {
            "bias_ua": stage.ib * 1e6, "core_ua": stage.core.total * 1e6,
            "pull_up_over_core": pull_up_units * stage.ib / stage.core.load_current,
            "dc_gain_db": 20 * math.log10(stage.dc_gain), "unity_gain_hz": unity_gain(stage),
            "loop_crossover_hz": fc, "phase_margin_deg": pm,
            "loop_gain_1khz_db": 20 * math.log10(abs(stage.loop([1e3])[0])),
            "feedback_factor": stage.core.beta, "pole_x_hz": 1 / (2 * math.pi * stage.core.r_x * stage.c_pair),
            "pole_y_hz": 1 / (2 * math.pi * (stage.core.r_y + stage.r_tree) * stage.c_pair),
            "tree_ohm": stage.r_tree,
        }

    # supply current
    def supply(corner):
        return (tail_units + pull_up_units + 2) * ib[corner] + pull_up_current[corner]

    # ngspice holds the body flat over temperature, so we put the card's TC back by reading the simulated
    # bias copies at the RB that the card gives. The bias runs in moderate inversion, where its current
    # rises faster than 1/RB, so scaling the current by the resistance ratio would read low.
    card = (kit.resistor_ohm(sizing.unit_w, sizing.unit_l, np.array([125.0]), card=True)[0]
            / kit.resistor_ohm(sizing.unit_w, sizing.unit_l, np.array([125.0]))[0])
    ib_card = bias_at(runs["fast_hot"]["ib"], rb_units * card)

    # saturation margins at ss, -40 C and the lowest supply
    margins_cold = saturation_margins(kit, block, tables, corners["slow_cold"], ib["slow_cold"], x_of("slow_cold"),
                                      vref, tail_units, pull_up_units, pair, load, second,
                                      rb_units * unit_ohm)
    check_margins(margins_cold, block["headroom_min_v"], vdd_low)

    first = stages["tt"]
    figures = {
        "bias_unit_ua": ib["tt"] * 1e6,
        "core_current_ua": tt.total * 1e6,
        "rb_units": rb_units,
        "dc_gain_db": 20 * math.log10(first.dc_gain),
        "unity_gain_hz": unity_gain(first),
        "phase_margin_deg": margins["tt"][1],
        "loop_crossover_hz": margins["tt"][0],
        "phase_margin_worst_deg": min(pm for _, pm in margins.values()),
        "phase_margin_target_reached": closure.reached,
        "sigma_vos_mv": sigma_vos,
        "avt_pmos_mv_um": avt_p,
        "avt_nmos_mv_um": avt_n,
        "avt_pmos_card_mv_um": card_p,
        "avt_nmos_card_mv_um": card_n,
        "offset_budget_mv": block["offset_budget_mv"] * scale,
        "collector_ratio": sizing.collector,
        "systematic_offset_mv": (tables.at_id_w("nmos", "tt", second_l, i_second / second["w"]).vgs
                                 - load_bias.vgs) * 1e3 / (first.gm1 * first.r1),
        "supply_tt_ua": supply("tt") * 1e6,
        "supply_fast_hot_ua": supply("fast_hot") * 1e6,
        "supply_fast_hot_card_ua": ((tail_units + pull_up_units + 2) * ib_card + pull_up_current["fast_hot"]) * 1e6,
        "startup_current_ua": {corner: value * 1e6 for corner, value in pull_up_current.items()},
        "pair_gm_id": pair_bias.gm_id,
        "load_gm_id": load_bias.gm_id,
        "pair_cgg_pf": pair_bias.cgg_w * pair["w"] * 1e12,
        "miller_pf": cc * 1e12,
        "rz_ohm": rz,
    }
    params = {
        "bias": {"n_unit": device(**n_unit), "p_unit": device(**p_unit), "ratio": ratio, "rb_units": rb_units},
        "opamp": {"tail_units": tail_units, "pull_up_units": pull_up_units, "pair": pair, "load": load,
                  "second": second, "cc": {"w": block["cap_unit_um"], "l": block["cap_unit_um"], "count": count},
                  "rz_units": rz_units},
        "startup": {"pull_up": {"w": block["startup_pull_up"]["w"], "l": block["startup_pull_up"]["l"],
                                "count": stack},
                    "sense": device(**block["sense"]), "kick": device(**block["kick"]),
                    "inject_units": block["inject_units"], "inject": device(**block["inject"]),
                    "clamp": device(**block["clamp"])},
        "trim": {"switch": switch, "inverter_n": device(**block["inverter_n"]),
                 "inverter_p": device(**block["inverter_p"])},
    }
    return BlockSizing(params=params, figures=figures, corners=corner_figures, margins=margins_cold, remedy=remedy,
                       closure=closure, coefficients=coefficients)


def saturation_margins(kit, block, tables, core_, ib, x, vref, tail_units, pull_up_units, pair, load, second, rb):
    """VDS past VDSAT of every amplifying transistor at ss, -40 C and the lowest supply."""
    corner = "slow_cold"
    vdd = kit.data["mos"]["corners"][corner]["vdd"]
    p_unit, n_unit, ratio = block["p_unit"], block["n_unit"], block["bias_ratio"]
    half = tail_units * ib / 2
    unit_point = tables.at_id_w("pmos", corner, p_unit["l"], ib / p_unit["w"])
    tail_point = unit_point
    pair_point = tables.at_id_w("pmos", corner, pair["l"], half / pair["w"])
    load_point = tables.at_id_w("nmos", corner, load["l"], half / load["w"])
    second_point = tables.at_id_w("nmos", corner, second["l"], (pull_up_units * ib - core_.load_current) / second["w"])
    one = tables.at_id_w("nmos", corner, n_unit["l"], ib / n_unit["w"])
    many = tables.at_id_w("nmos", corner, n_unit["l"], ib / (n_unit["w"] * ratio))
    pb = vdd - unit_point.vgs
    tail = x + pair_point.vgs
    mirror = load_point.vgs
    rows = [
        ("MTAIL", vdd - tail, tail_point.vdsat),
        ("MP1, MP2", tail - mirror, pair_point.vdsat),
        ("MN1, MN2", mirror, load_point.vdsat),
        ("MN3", vref, second_point.vdsat),
        ("MPU", vdd - vref, unit_point.vdsat),
        ("MB1", one.vgs, one.vdsat),
        ("MB2", pb - ib * rb, many.vdsat),
        ("MB3", unit_point.vgs, unit_point.vdsat),
        ("MB4", vdd - one.vgs, unit_point.vdsat),
    ]
    return [{"device": name, "vds_v": vds, "vdsat_v": vdsat, "margin_v": vds - vdsat} for name, vds, vdsat in rows]
