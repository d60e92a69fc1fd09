"""Sizing of the bandgap core from the kit's characterised devices."""

import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import block, core, spice
from .characterise import REFERENCE_C, characterise, joined, predict_vref, sweep_points
from .equations import BOLTZMANN_OVER_Q, KELVIN, box_tc_ppm
from .kit import KitError

STEP_LIMIT = 0.003
FAULT_TC_MIN = 60.0
TARGET_WINDOW = 0.005
PREDICTION_POINTS = 331


class SizingError(ValueError):
    pass


class Runner:
    """ngspice for the sizer: a pool that is kept while the deck stays the same, and a count of points."""

    OPEN_DECKS = 3

    def __init__(self, workers=None, folder=None, init_lines=()):
        self.workers = workers
        self.folder = folder
        self.init_lines = tuple(init_lines)
        self.count = 0
        self.decks = 0
        self.curves = {}
        self._pools = {}

    def __call__(self, netlist, points, init_lines=()):
        """Run points on the pool that holds this deck; init_lines add to the runner's own."""
        key = (netlist, tuple(init_lines))
        pool = self._pools.pop(key, None)
        if pool is None:
            while len(self._pools) >= self.OPEN_DECKS:
                self._pools.pop(next(iter(self._pools))).close()
            self.decks += 1
            folder = None if self.folder is None else Path(self.folder).resolve() / f"deck_{self.decks:03d}"
            pool = spice.Pool(netlist, workers=self.workers, folder=folder,
                              init_lines=self.init_lines + tuple(init_lines))
        self._pools[key] = pool
        results = pool.run(points)
        self.count += len(points)
        return results

    def close(self):
        while self._pools:
            self._pools.pop(next(iter(self._pools))).close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


@dataclass(frozen=True)
class Request:
    low_c: float = -40.0
    high_c: float = 125.0
    vdd_low: float = 2.7
    vdd_high: float = 3.6
    vref: float | None = None

    def check(self):
        if not self.low_c < REFERENCE_C < self.high_c:
            raise SizingError(f"temperature range {self.low_c:g}:{self.high_c:g} C must rise and hold "
                              f"{REFERENCE_C:g} C, such as -40:125")
        if not 0 < self.vdd_low <= self.vdd_high:
            raise SizingError(f"supply range {self.vdd_low:g}:{self.vdd_high:g} V must be positive and rise, "
                              "such as 2.7:3.6")
        if self.vref is not None and not 0.5 < self.vref < self.vdd_low:
            raise SizingError(f"target VREF {self.vref:g} V must lie between 0.5 V and the lowest supply "
                              f"({self.vdd_low:g} V)")


# hand estimate

def unit_length(kit, width, ohms):
    """Shortest length on the kit grid whose body with heads reaches ohms."""
    grid = kit.resistor["grid_um"]
    low, high = kit.resistor["lmin_um"], kit.resistor["lmin_um"]
    while kit.resistor_ohm(width, high) < ohms:
        high *= 2
    while high - low > grid / 4:
        middle = (low + high) / 2
        low, high = (middle, high) if kit.resistor_ohm(width, middle) < ohms else (low, middle)
    return round(round(high / grid) * grid, 6)


def code_vrefs(kit, sizing, dvbe, vbe, kq=BOLTZMANN_OVER_Q):
    """VREF at 27 C of every code, from dVBE and VBE(Qn) at the mid code.

    A code step moves the collector ratio and the R3 current as well as the gain, and both
    shift VREF by VT ln of their ratios the same way as the gain does, by about 8% of a step.
    """
    values = core.Values.of(kit, sizing)
    vt = kq * (REFERENCE_C + KELVIN)
    codes = np.arange(sizing.segments + 1)
    ratio = np.array([values.collector_ratio(code) for code in codes])
    dvbe_codes = dvbe + vt * np.log(ratio / values.collector_ratio())
    current = dvbe_codes / np.array([values.r3_side(code) for code in codes]) / (dvbe / values.r3_side())
    vbe_codes = vbe + vt * np.log(current)
    return vbe_codes / values.divider_ratio() + np.array([values.ptat_gain(code) for code in codes]) * dvbe_codes


def steps(vrefs):
    """VREF change of each code step as a fraction of VREF at that code, codes 0 to 30."""
    vrefs = np.asarray(vrefs, float)
    return list(np.abs(np.diff(vrefs)) / vrefs[:-1])


ARRAY_SIZES = (8, 24, 48, 80)


def first_order_gain(slope, ratio):
    """1 + R2/R3 that cancels a VBE slope with k/q ln(ratio), ratio being n I1/I2."""
    return -slope / (BOLTZMANN_OVER_Q * math.log(ratio))


def choose_n(slope, max_gain):
    """Smallest n of a full odd square whose first-order zero-TC gain stays within max_gain.

    The op-amp offset reaches VREF multiplied by that gain, and the array grows with n.
    """
    for n in ARRAY_SIZES:
        gain = first_order_gain(slope, n)
        if gain <= max_gain:
            return n, gain
    raise SizingError(f"no array up to n = {ARRAY_SIZES[-1]} keeps the zero-TC gain within {max_gain:g} "
                      f"with a VBE slope of {slope * 1e3:.2f} mV/K")


CURRENT_SCALES = (1.0, 0.9, 0.8)
ESTIMATE_MARGIN = 0.97


def first_estimate(kit, request, collector=1):
    """Counts and sizes from the kit file and the first-order equations alone.

    The trim segment is the kit's smallest body at one of its widths, and the branch current
    may drop to 80% of the kit's figure. Of the pairs whose worst step stays within the limit,
    the one with the widest trim range is taken, the higher current first among equals. The
    estimate keeps 3% off the limit because its VBE and dVBE are guesses.
    """
    plan = kit.data["sizing"]
    slope = plan["vbe_slope_guess_mv_per_k"] * 1e-3
    n, _ = choose_n(slope, plan["max_gain"])
    temp = REFERENCE_C + KELVIN
    dvbe = BOLTZMANN_OVER_Q * temp * math.log(n * collector)
    gain_guess = first_order_gain(slope, n * collector)

    best = None
    for scale in CURRENT_SCALES:
        r3_side = dvbe / (scale * plan["branch_current_ua"] * 1e-6)
        for width in plan["trim_widths_um"]:
            segment = kit.smallest_body_ohm(width)
            unit = (r3_side - core.MID_CODE * segment) / plan["r3_units"]
            if unit <= 0:
                continue
            length = unit_length(kit, plan["unit_w_um"], unit)
            sizing = core.CoreSizing(kit=kit.name, n=n, unit_w=plan["unit_w_um"], unit_l=length, r1=1, r2=1,
                                     r3=plan["r3_units"], trim_w=width, trim_l=kit.resistor["lmin_um"],
                                     dummies=plan["dummies"], collector=collector)
            sizing = counts_for_gain(kit, sizing, gain_guess)
            vrefs = code_vrefs(kit, sizing, dvbe, plan["vbe_guess_v"])
            if max(steps(vrefs)) > ESTIMATE_MARGIN * STEP_LIMIT:
                continue
            span = abs(vrefs[0] - vrefs[-1])
            if best is None or span > best[0] + 1e-6:
                best = (span, sizing)
    if best is None:
        raise SizingError(f"no trim width of {kit.name} gives a step of {STEP_LIMIT:.1%} of VREF or less "
                          f"with a segment at the smallest body; widths tried: {plan['trim_widths_um']} um, "
                          f"branch currents {', '.join(f'{scale:.0%}' for scale in CURRENT_SCALES)} of "
                          f"{plan['branch_current_ua']} uA")
    return best[1]


def counts_for_gain(kit, sizing, gain, extra=0.0):
    """R2 and R1 in whole units for a core gain at the mid code, R1 the R2 side over the collector ratio."""
    values = core.Values.of(kit, sizing)
    r2_side = (gain - 1) * values.r3_side() + extra
    string = (sizing.segments - core.MID_CODE) * values.segment
    r2 = max(1, round((r2_side - string) / values.unit))
    return with_r2(kit, sizing, r2)


def with_r2(kit, sizing, r2):
    """R2 in whole units, with R1 the R2 side over the collector ratio in whole units."""
    values = core.Values.of(kit, sizing)
    string = (sizing.segments - core.MID_CODE) * values.segment
    r1 = max(1, round((r2 * values.unit + string) / sizing.collector / values.unit))
    return core.replace(sizing, r1=r1, r2=r2)


# prediction and simulation of the core

def temps_between(low_c, high_c, points=PREDICTION_POINTS):
    return np.linspace(low_c, high_c, points)


def tc_of(temps, vref):
    nominal = float(np.interp(REFERENCE_C, temps, vref))
    return box_tc_ppm(vref, nominal, temps[-1] - temps[0]), nominal


@dataclass
class Curve:
    temps_c: np.ndarray
    vref: np.ndarray
    vbe_n: np.ndarray | None = None
    tc_ppm: float = field(init=False)
    vref_27: float = field(init=False)

    def __post_init__(self):
        self.tc_ppm, self.vref_27 = tc_of(self.temps_c, self.vref)


def predicted(char, kit, sizing, request, code=core.MID_CODE, extra=0.0, card=False):
    temps = temps_between(request.low_c, request.high_c)
    return Curve(temps, predict_vref(char, kit, sizing, temps, code=code, extra=extra, card=card))


ZERO_STATE_V = 0.45


def simulated(kit, sizing, request, runner, code=core.MID_CODE, extra=0.0, resistors="kit", label="core"):
    netlist = core.core_netlist(kit, sizing, code=code, resistors=resistors)
    known = getattr(runner, "curves", {})
    key = (netlist, request.low_c, request.high_c, float(extra))
    if key in known:
        return known[key]
    names = ("v(vref)", "v(x)", "v(en)")
    points, halves = sweep_points(label, request.low_c, request.high_c, names, alter=(("extra", extra),))
    temps, vectors = joined(runner(netlist, points), label, names, halves)
    lowest = float(np.min(vectors["v(x)"]))
    if lowest < ZERO_STATE_V:
        raise spice.SpiceError(f"{label}: the core settled with X at {lowest:.3f} V, below {ZERO_STATE_V} V, "
                               "which is the zero-current state and not a bandgap")
    known[key] = Curve(temps, vectors["v(vref)"], vectors["v(en)"])
    return known[key]


def least_box(temps, first, second, first_extra, second_extra, low, high):
    """Extra ohms with the least box TC, with VREF taken as linear in the extra resistance."""
    slope = (second - first) / (second_extra - first_extra)
    grid = np.linspace(low, high, 2001)
    curves = first[None, :] + (grid - first_extra)[:, None] * slope[None, :]
    nominal = np.array([np.interp(REFERENCE_C, temps, curve) for curve in curves])
    tcs = np.ptp(curves, axis=1) / (nominal * (temps[-1] - temps[0])) * 1e6
    return float(grid[int(np.argmin(tcs))])


def least_tc(candidates, curves):
    """The candidate whose curve has the least box TC; the first of equals."""
    if not candidates or len(candidates) != len(curves):
        raise ValueError("least_tc needs one curve for each candidate")
    index = min(range(len(curves)), key=lambda position: curves[position].tc_ppm)
    return candidates[index], curves[index]


def refine_extra(kit, sizing, request, runner, start, span, resistors="kit", rounds=3):
    """Extra ohms in R1 and R2 that give the least simulated box TC.

    VREF is linear in the extra resistance to well under a microvolt over a unit, so two
    sweeps give the whole family of curves. The least-TC point is then simulated, and the
    search repeats around it while it moves by more than a tenth of the step.
    """
    step = span / 3
    label = f"refine_{resistors}"
    first = simulated(kit, sizing, request, runner, extra=start, resistors=resistors, label=f"{label}0")
    sims = 1
    for _ in range(rounds):
        second = simulated(kit, sizing, request, runner, extra=start + step, resistors=resistors,
                           label=f"{label}{sims}")
        sims += 1
        best = least_box(first.temps_c, first.vref, second.vref, start, start + step, start - span, start + span)
        curve = simulated(kit, sizing, request, runner, extra=best, resistors=resistors, label=f"{label}{sims}")
        sims += 1
        moved = abs(best - start)
        start, first = best, curve
        if moved < step / 10:
            break
        step = max(moved, span / 30)
    return start, first, sims


# the whole sizing

@dataclass
class SizingResult:
    request: Request
    unrefined: core.CoreSizing
    refined: core.CoreSizing
    characterisation: dict
    table: list
    target_v: float
    silicon_target_v: float
    extra_ohm: float
    card_extra_ohm: float
    fault_predicted_tc: float
    fault_simulated_tc: float
    worst_step: float
    trim_range_v: tuple
    runs: int
    core_zero_tc_v: float
    char: object = None
    curves: dict = field(default_factory=dict)
    block: object = None

    def report(self):
        return {
            "request": asdict(self.request),
            "unrefined": asdict(self.unrefined),
            "refined": asdict(self.refined),
            "characterisation": self.characterisation,
            "comparison": self.table,
            "target_v": self.target_v,
            "silicon_target_v": self.silicon_target_v,
            "extra_ohm": self.extra_ohm,
            "card_extra_ohm": self.card_extra_ohm,
            "fault_r3_minus_one": {"predicted_tc_ppm": self.fault_predicted_tc,
                                   "simulated_tc_ppm": self.fault_simulated_tc},
            "worst_step_fraction": self.worst_step,
            "trim_range_v": list(self.trim_range_v),
            "core_zero_tc_v": self.core_zero_tc_v,
            "ngspice_points": self.runs,
            "block": self.block.report() if self.block is not None else None,
        }


def plan_divider(kit, sizing, core_v, vref):
    """Divider counts that bring the core voltage up to vref at the kit's divider current."""
    plan = kit.data["sizing"]
    values = core.Values.of(kit, sizing)
    ratio = core_v / vref
    bottom_units = core_v / (plan["divider_current_ua"] * 1e-6) / values.unit
    best = None
    for bottom in range(max(2, round(0.8 * bottom_units)), round(1.25 * bottom_units) + 1):
        top = max(1, round(bottom * (1 - ratio) / ratio))
        reached = core_v * (top + bottom) / bottom
        if best is None or abs(reached - vref) < abs(best[2] - vref) - 1e-9:
            best = (top, bottom, reached)
    return best


def check_target(kit, request, core_v, reachable):
    if request.vref is None:
        return
    if request.vref < core_v - TARGET_WINDOW - 1e-9:
        raise SizingError(f"target VREF {request.vref:.4f} V is below the zero-TC voltage of the {kit.name} core, "
                          f"{core_v:.4f} V; the reachable value is {reachable:.4f} V")
    if abs(request.vref - reachable) > TARGET_WINDOW + 1e-9:
        raise SizingError(f"target VREF {request.vref:.4f} V is {abs(request.vref - reachable) * 1e3:.1f} mV from "
                          f"the reachable value {reachable:.4f} V; it must lie within "
                          f"{TARGET_WINDOW * 1e3:g} mV of it")


def check_fault(sizing, predicted_tc):
    if predicted_tc < FAULT_TC_MIN:
        raise SizingError(f"one coarse unit removed from R3 ({sizing.r3} to {sizing.r3 - 1}) predicts "
                          f"{predicted_tc:.1f} ppm/C, under the {FAULT_TC_MIN:g} ppm/C that the fault needs")


def check_step(worst):
    if not worst <= STEP_LIMIT:
        raise SizingError(f"the trim step reaches {worst:.3%} of VREF, over {STEP_LIMIT:.1%}")


def check_trim_range(trim_range, target, silicon_target):
    for name, value in (("trim target", target), ("silicon trim target", silicon_target)):
        if not trim_range[0] <= value <= trim_range[1]:
            raise SizingError(f"the {name} {value:.4f} V lies outside the trim range "
                              f"{trim_range[0]:.4f} to {trim_range[1]:.4f} V")


def size(kit, request, runner, progress=print):
    """Size the core, and where the kit file has a [block] table the op-amp, bias, start-up and trim tree.

    Where the loop misses its target margin around the plain core, the core is sized again with
    each collector ratio of the kit file in turn.
    """
    request.check()
    ratios = collector_ratios(kit) if "block" in kit.data else []
    plain = size_core(kit, request, runner, progress)
    if "block" not in kit.data:
        return plain

    def attempt(ratio):
        sized_core = plain
        if ratio != 1:
            progress(f"sizing the core again with a collector ratio of {ratio}")
            sized_core = size_core(kit, request, runner, progress, collector=ratio)
        sized_block = block.size_block(kit, sized_core.refined, sized_core.char, sized_core.target_v, runner,
                                       vdd_max=request.vdd_high, progress=progress)
        return sized_core, sized_block

    chosen, options = pick_option(ratios, attempt)
    sized_core, sized_block = chosen
    if sized_core.refined.collector != 1:
        plain_loop = options[0]
        why = (f"keeps only {plain_loop['worst_deg']:.1f} deg" if plain_loop["closed"]
               else f"does not close ({plain_loop['outcome']})")
        sized_block.remedy = (f"collector-ratio option, I1/I2 = {sized_core.refined.collector}, taken because the "
                              f"loop around the plain core {why}; then {sized_block.remedy}")
    sized_block.options = options
    sized_core.block = sized_block
    return sized_core


def collector_ratios(kit):
    """The plain core's 1 and then the kit file's collector ratios."""
    ratios = block.plan_of(kit).get("collector_ratios", [])
    if not isinstance(ratios, list):
        raise KitError(f"kit {kit.name}: collector_ratios must be a list of whole numbers, got {ratios!r}")
    odd = [ratio for ratio in ratios if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2]
    if odd:
        raise KitError(f"kit {kit.name}: collector_ratios holds {odd[0]!r}; each must be a whole number of 2 or more")
    return [1, *ratios]


def option_name(ratio):
    return "plain core" if ratio == 1 else f"collector ratio {ratio}"


def pick_option(ratios, attempt):
    """The first collector ratio whose loop reaches the target margin, else the one with the best margin.

    attempt(ratio) returns the sized core and block, or raises. Any error of the plain core other
    than the loop's ends the sizing; a later option's error is recorded and the next one tried.
    """
    options = []
    found = []
    for ratio in ratios:
        try:
            result = attempt(ratio)
        except block.LoopError as error:
            options.append({"collector_ratio": ratio, "worst_deg": error.best_deg, "reached": False, "closed": False,
                            "outcome": str(error)})
            continue
        except (block.BlockError, SizingError) as error:
            if ratio == ratios[0]:
                raise SizingError(str(error)) from None
            options.append({"collector_ratio": ratio, "worst_deg": None, "reached": False, "closed": False,
                            "outcome": str(error)})
            continue
        closure = result[1].closure
        outcome = (f"reaches {closure.worst_deg:.1f} deg" if closure.reached
                   else f"keeps only {closure.worst_deg:.1f} deg at the worst corner")
        options.append({"collector_ratio": ratio, "worst_deg": closure.worst_deg, "reached": closure.reached,
                        "closed": True, "outcome": outcome})
        found.append(result)
        if closure.reached:
            return result, options
    if not found:
        if len(options) == 1:
            raise SizingError(options[0]["outcome"])
        raise SizingError("phase margin: no collector ratio closes the loop; " + "; ".join(
            f"{option_name(item['collector_ratio'])}: {item['outcome']}" for item in options))
    best = found[0]
    for result in found[1:]:
        if result[1].closure.worst_deg > best[1].closure.worst_deg + 1e-9:
            best = result
    return best, options


def size_core(kit, request, runner, progress=print, collector=1):
    """Size the core: first estimate, characterisation, equations, then refinement in ngspice."""
    request.check()
    if "sizing" not in kit.data:
        raise KitError(f"kit {kit.name} has no [sizing] table")
    plan = kit.data["sizing"]

    progress(f"first estimate from the {kit.name} kit file")
    estimate = first_estimate(kit, request, collector)

    progress("characterising Qn at the core bias")
    char = characterise(kit, estimate, request.low_c, request.high_c, runner)

    # zero-TC gain from the characterisation, curvature included
    gain = char.model.best_gain(request.low_c, request.high_c)
    core_v = float(char.model.core([REFERENCE_C], gain)[0])
    sizing_ = estimate
    vref = request.vref if request.vref is not None else plan.get("vref_default")
    if plan.get("divider") and vref is not None and vref > core_v + TARGET_WINDOW:
        top, bottom, _ = plan_divider(kit, estimate, core_v, vref)
        sizing_ = core.replace(estimate, divider_top=top, divider_bottom=bottom)
        values = core.Values.of(kit, sizing_)
        ratio = values.divider_ratio()
        gain -= ratio * values.divider_top() * (1 + values.collector_ratio()) / values.r3_side()
        if gain < 1.5:
            raise SizingError(f"the divider top of {top} units carries the core current into a PTAT term that "
                              f"leaves a core gain of {gain:.2f}; raise divider_current_ua in the kit file")
    unrefined = counts_for_gain(kit, sizing_, gain)

    progress("refining R2/R3 in the ideal-amplifier core")
    values = core.Values.of(kit, unrefined)
    wanted = (gain - 1) * values.r3_side() - values.r2_side()
    extra, best_curve, _ = refine_extra(kit, unrefined, request, runner, wanted, 0.6 * values.unit)
    target = best_curve.vref_27
    check_target(kit, request, core_v if unrefined.has_divider else target, target)
    if target + plan["headroom_v"] > request.vdd_low:
        raise SizingError(f"VREF {target:.3f} V leaves less than {plan['headroom_v']:g} V of headroom at the "
                          f"lowest supply {request.vdd_low:g} V")

    # whole units for the refined extra, and the next unit too where the extra lies near a half
    units = extra / values.unit
    nearest = round(units)
    candidates = [with_r2(kit, unrefined, unrefined.r2 + nearest)]
    if abs(units - nearest) > 0.3:
        step = 1 if units > nearest else -1
        candidates.append(with_r2(kit, unrefined, unrefined.r2 + nearest + step))
    curves = [simulated(kit, candidate, request, runner, label=f"quantised{index}")
              for index, candidate in enumerate(candidates)]
    refined, refined_curve = least_tc(candidates, curves)

    # ngspice holds the SKY130 body flat, so silicon that follows the card has its own zero-TC point
    rows = [("unrefined", unrefined, "kit", 0.0), ("refined", refined, "kit", 0.0)]
    if kit.resistor["flat_in_ngspice"]:
        progress("refining with the model card's resistor TC")
        card_extra, card_curve, _ = refine_extra(kit, unrefined, request, runner, extra, 0.6 * values.unit,
                                                 resistors="card")
        rows.append(("card, refined", unrefined, "card", card_extra))
    else:
        card_extra, card_curve = extra, best_curve

    table = []
    curves = {}
    for name, counts, resistors, added in rows:
        guess = predicted(char, kit, counts, request, extra=added, card=resistors == "card")
        sim = simulated(kit, counts, request, runner, extra=added, resistors=resistors, label=name.split(",")[0])
        curves[name] = (guess, sim)
        table.append({"sizing": name, "predicted_vref_v": guess.vref_27, "simulated_vref_v": sim.vref_27,
                      "predicted_tc_ppm": guess.tc_ppm, "simulated_tc_ppm": sim.tc_ppm})

    progress("checking the R3 unit fault")
    fault = refined.with_r3(refined.r3 - 1)
    fault_predicted = predicted(char, kit, fault, request).tc_ppm
    check_fault(refined, fault_predicted)
    fault_simulated = simulated(kit, fault, request, runner, label="fault").tc_ppm

    vrefs = [predicted(char, kit, refined, request, code=code).vref_27 for code in range(refined.segments + 1)]
    worst_step = max(steps(vrefs))
    check_step(worst_step)
    trim_range = (min(vrefs[0], vrefs[-1]), max(vrefs[0], vrefs[-1]))
    check_trim_range(trim_range, target, card_curve.vref_27)

    return SizingResult(request=request, unrefined=unrefined, refined=refined, characterisation=char.summary(),
                        table=table, target_v=target, silicon_target_v=card_curve.vref_27, extra_ohm=extra,
                        card_extra_ohm=card_extra, fault_predicted_tc=fault_predicted,
                        fault_simulated_tc=fault_simulated, worst_step=worst_step, trim_range_v=trim_range,
                        runs=0, core_zero_tc_v=core_v, char=char, curves=curves)
