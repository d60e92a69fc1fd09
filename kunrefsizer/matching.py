"""Mismatch coefficients of the kit's own devices, by Monte Carlo on pairs, held against the kit's card."""

import argparse
import hashlib
import json
import math
import numbers
import os
import re
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import mos, spice
from .equations import BOLTZMANN_OVER_Q, KELVIN
from .kit import KitError, known_kits, load_kit

FORMAT = 1
CONFIDENCE = 0.95
POINT_NAME = "pairs"
MIN_PAIRS = 2
MIN_AREAS = 3
MIN_SIZES = 2
SIDES = ("a", "b")
# devices of each MOS group whose gm is read for gm/ID
GM_DEVICES = 8
PLAN_COUNTS = ("mos_pairs", "resistor_pairs", "bipolar_pairs")

# Newton may stop a node reltol times its voltage from the solution, 2 mV on a pfet gate near
# 2 V against pair differences of 0.1 mV, so the deck tightens it. At ngspice's defaults one
# bipolar group of SKY130 moved by 0.17 %. Sparse spent most of an operating point reordering
# the matrix of a thousand pairs, which KLU does not.
OPTIONS = (".option klu", ".options reltol=1e-7 vntol=1e-10 abstol=1e-16")
# the input pair's kind first
KINDS = ("pmos", "nmos")


class MatchingError(KitError):
    pass


def _number(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def _whole(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Integral)


def _positive(value, what):
    if not _number(value) or value <= 0:
        raise MatchingError(f"{what} {value!r} is not a positive number")
    return float(value)


# plan

def plan_of(kit):
    """The kit's [matching] table, refused unless every count and size in it can run."""
    plan = kit.data.get("matching")
    if not isinstance(plan, dict):
        raise MatchingError(f"kit {kit.name} has no [matching] table, so its coefficients cannot be extracted")
    check_plan(kit, plan)
    return plan


def check_plan(kit, plan):
    where = f"{kit.name} [matching]"
    for key in PLAN_COUNTS:
        value = plan.get(key)
        if not _whole(value) or value < MIN_PAIRS:
            raise MatchingError(f"{where} {key} = {value!r}; a sigma needs at least {MIN_PAIRS} pairs")
    if not _whole(plan.get("seed")) or plan["seed"] < 0:
        raise MatchingError(f"{where} seed = {plan.get('seed')!r} is not a whole number of 0 or more")
    if plan.get("corner") not in kit.data["corners"]:
        raise MatchingError(f"{where} corner = {plan.get('corner')!r}; expected one of "
                            f"{', '.join(kit.data['corners'])}")
    if not _number(plan.get("temp_c")):
        raise MatchingError(f"{where} temp_c = {plan.get('temp_c')!r} is not a number")
    _positive(plan.get("resistor_ua"), f"{where} resistor_ua")

    fingers = plan.get("fingers")
    if (not isinstance(fingers, list) or not all(_whole(item) and item >= 1 for item in fingers)
            or len(set(fingers)) < MIN_AREAS):
        raise MatchingError(f"{where} fingers = {fingers!r}; a Pelgrom fit needs at least {MIN_AREAS} different "
                            f"whole finger counts")

    sizes = plan.get("bipolar")
    if not isinstance(sizes, list) or len(sizes) < MIN_SIZES:
        raise MatchingError(f"{where} needs at least {MIN_SIZES} [[matching.bipolar]] sizes to show how the "
                            f"bipolar coefficient scales")
    for size in sizes:
        if not isinstance(size, dict) or not all(isinstance(size.get(key), str) for key in ("label", "card", "diode")):
            raise MatchingError(f"{where} bipolar size {size!r} needs a label, card and diode")
        _positive(size.get("emitter_um2"), f"{where} bipolar {size['label']} emitter_um2")
        for field in ("{name}", "{node}"):
            if field not in size["diode"]:
                raise MatchingError(f"{where} bipolar {size['label']}: the diode line has no {field}")
    labels = [size["label"] for size in sizes]
    if len(set(labels)) != len(labels):
        raise MatchingError(f"{where} bipolar labels repeat: {', '.join(labels)}")
    if not isinstance(plan.get("card"), dict):
        raise MatchingError(f"{where} has no [matching.card] table naming the card's files")


# bias

@dataclass(frozen=True)
class Bias:
    """The block's currents (uA) and sizes (um) at which the pairs are measured.

    The MOS groups run at the current density of the block's device, pair_ua over pair_w_um,
    so every area sits at the block's inversion level. Each bipolar size runs at every current
    of bipolar_ua, such as Q1's and one Qn unit's. unit_um and trim_um are (w, l).
    """

    pair_ua: float
    pair_w_um: float
    load_ua: float
    load_w_um: float
    bipolar_ua: tuple
    unit_um: tuple
    trim_um: tuple

    def __post_init__(self):
        for name in ("pair_ua", "pair_w_um", "load_ua", "load_w_um"):
            object.__setattr__(self, name, _positive(getattr(self, name), f"bias {name}"))
        currents = self.bipolar_ua
        if isinstance(currents, (str, bytes)) or not hasattr(currents, "__iter__") or not list(currents):
            raise MatchingError(f"bias bipolar_ua {currents!r} is not a list of currents")
        currents = tuple(_positive(value, "bias bipolar_ua") for value in currents)
        if len(set(currents)) != len(currents):
            raise MatchingError(f"bias bipolar_ua {currents!r} names a current twice")
        object.__setattr__(self, "bipolar_ua", currents)
        for name in ("unit_um", "trim_um"):
            value = getattr(self, name)
            if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 2:
                raise MatchingError(f"bias {name} {value!r} is not a (w, l) pair")
            object.__setattr__(self, name, tuple(_positive(item, f"bias {name}") for item in value))

    def as_dict(self):
        return {"pair_ua": self.pair_ua, "pair_w_um": self.pair_w_um, "load_ua": self.load_ua,
                "load_w_um": self.load_w_um, "bipolar_ua": list(self.bipolar_ua), "unit_um": list(self.unit_um),
                "trim_um": list(self.trim_um)}


def bias_of(params, figures):
    """The bias of a sized block, from its parameter file and the block figures of its sizing report."""
    try:
        opamp, res = params["opamp"], params["res"]
        unit = figures["bias_unit_ua"]
        pair_ua = opamp["tail_units"] * unit / 2
        collector = figures.get("collector_ratio", 1)
        total = figures["core_current_ua"]
        q1 = total * collector / (collector + 1)
        return Bias(pair_ua=pair_ua, pair_w_um=opamp["pair"]["w"], load_ua=pair_ua, load_w_um=opamp["load"]["w"],
                    bipolar_ua=(q1, (total - q1) / params["pnp"]["n"]),
                    unit_um=(res["unit"]["w"], res["unit"]["l"]), trim_um=(res["trim"]["w"], res["trim"]["l"]))
    except (KeyError, TypeError) as error:
        raise MatchingError(f"the sizer's files lack {error} for the matching bias") from None


def bias_of_folder(folder):
    """The bias of the block that `kunrefsizer size` wrote into folder."""
    folder = Path(folder)
    documents = {}
    for name in ("bandgap.params.json", "sizing.json"):
        path = folder / name
        try:
            documents[name] = json.loads(path.read_text())
        except OSError:
            raise MatchingError(f"{path} is missing; run kunrefsizer size --out {folder} or give the bias") from None
        except ValueError as error:
            raise MatchingError(f"{path} is not JSON: {error}") from None
    report = documents["sizing.json"]
    block = report.get("block", {}) if isinstance(report, dict) else None
    figures = block.get("figures") if isinstance(block, dict) else None
    if not isinstance(figures, dict):
        raise MatchingError(f"{folder / 'sizing.json'} holds no block figures")

    # the sizer records the bias at which it measured, the density of the card-sized pair and load
    recorded = block.get("matching", {}).get("bias") if isinstance(block.get("matching"), dict) else None
    if recorded is not None:
        try:
            return Bias(**recorded)
        except TypeError as error:
            raise MatchingError(f"{folder / 'sizing.json'}: block.matching.bias is garbled: {error}") from None
    return bias_of(documents["bandgap.params.json"], figures)


# bias fields that take a list, written A/B on the command line
BIAS_LISTS = ("bipolar_ua", "unit_um", "trim_um")


def parse_bias(text):
    """A bias from NAME=VALUE items, such as 'pair_ua=1.58,pair_w_um=428,load_ua=1.58,load_w_um=376,
    bipolar_ua=0.91/0.038,unit_um=1.41/5.705,trim_um=2.85/0.51'."""
    fields = Bias.__dataclass_fields__
    values = {}
    for item in text.split(","):
        name, equals, value = item.partition("=")
        name = name.strip()
        if not equals or name not in fields:
            raise MatchingError(f"bias item {item!r} is not NAME=VALUE with a name of {', '.join(fields)}")
        try:
            parts = [float(part) for part in value.split("/")]
        except ValueError:
            raise MatchingError(f"bias item {item!r} holds something that is not a number") from None
        if name not in BIAS_LISTS and len(parts) != 1:
            raise MatchingError(f"bias item {item!r} takes one number")
        values[name] = parts if name in BIAS_LISTS else parts[0]
    missing = [name for name in fields if name not in values]
    if missing:
        raise MatchingError(f"the bias lacks {', '.join(missing)}")
    return Bias(**values)


# statistics

def sigma_interval(sigma, dof, confidence=CONFIDENCE):
    """Two-sided interval of a standard deviation from the chi-square law of its sample variance."""
    if not _number(sigma) or sigma < 0:
        raise MatchingError(f"sigma {sigma!r} is not a number of 0 or more")
    if not _number(dof) or dof <= 0:
        raise MatchingError(f"{dof!r} degrees of freedom; at least one is needed")
    tail = (1 - confidence) / 2
    # scipy.stats takes about a second to import, and every ngspice worker that the sizer spawns
    # imports the command line again, so it is imported where it is used
    from scipy import stats

    return (sigma * math.sqrt(dof / stats.chi2.ppf(1 - tail, dof)),
            sigma * math.sqrt(dof / stats.chi2.ppf(tail, dof)))


def sample_sigma(differences, what):
    values = np.asarray(differences, float)
    if values.ndim != 1 or values.size < MIN_PAIRS:
        raise MatchingError(f"{what}: {values.size} pairs; a sigma needs at least {MIN_PAIRS}")
    if not np.all(np.isfinite(values)):
        raise MatchingError(f"{what}: a pair difference is not a finite number")
    sigma = float(np.std(values, ddof=1))
    if sigma <= 0:
        raise MatchingError(f"{what}: every pair came out the same, so the deck drew no mismatch")
    return sigma


@dataclass(frozen=True)
class Fit:
    """Pelgrom fit sigma = A / sqrt(W L) of the pair differences of several areas.

    A is the pooled estimate, the square root of the variances times the areas averaged with
    the degrees of freedom as weights (the maximum-likelihood line through the origin). Its
    interval is the chi-square interval of that pooled variance, which holds while the law
    holds. p_value is Bartlett's test that every area gives the same A.
    """

    areas_um2: tuple
    sigmas: tuple
    pairs: tuple
    pair: float
    low: float
    high: float
    p_value: float

    @property
    def device(self):
        return self.pair / math.sqrt(2)

    @property
    def device_interval(self):
        return self.low / math.sqrt(2), self.high / math.sqrt(2)

    @property
    def scales(self):
        return self.p_value >= 1 - CONFIDENCE


def bartlett_p(variances, dofs):
    """Bartlett's test that the variances, each with its degrees of freedom, share one value."""
    variances = np.asarray(variances, float)
    dofs = np.asarray(dofs, float)
    total = dofs.sum()
    pooled = float(np.sum(dofs * variances) / total)
    statistic = (total * math.log(pooled) - float(np.sum(dofs * np.log(variances)))) / (
        1 + (float(np.sum(1 / dofs)) - 1 / total) / (3 * (len(variances) - 1)))
    from scipy import stats

    return float(stats.chi2.sf(statistic, len(variances) - 1))


def pelgrom_fit(areas_um2, sigmas, pairs, confidence=CONFIDENCE):
    """A of the pair from the sigma of the pair differences at each area W L, with pairs at each."""
    areas = list(areas_um2)
    sigmas = list(sigmas)
    pairs = list(pairs)
    if not (len(areas) == len(sigmas) == len(pairs)):
        raise MatchingError(f"{len(areas)} areas, {len(sigmas)} sigmas and {len(pairs)} pair counts do not match")
    for area in areas:
        if not _number(area) or area <= 0:
            raise MatchingError(f"area {area!r} um2 is not a positive number")
    for sigma in sigmas:
        if not _number(sigma) or sigma <= 0:
            raise MatchingError(f"sigma {sigma!r} is not a positive number")
    for count in pairs:
        if not _whole(count) or count < MIN_PAIRS:
            raise MatchingError(f"{count!r} pairs at an area; a sigma needs at least {MIN_PAIRS}")
    if len(set(areas)) < MIN_AREAS:
        raise MatchingError(f"{len(set(areas))} different areas; a Pelgrom fit needs at least {MIN_AREAS}")

    dofs = np.array(pairs, float) - 1
    variances = np.array(sigmas, float) ** 2 * np.array(areas, float)
    total = float(dofs.sum())
    pair = math.sqrt(float(np.sum(dofs * variances)) / total)
    low, high = sigma_interval(pair, total, confidence)
    return Fit(areas_um2=tuple(float(area) for area in areas), sigmas=tuple(float(sigma) for sigma in sigmas),
               pairs=tuple(int(count) for count in pairs), pair=pair, low=low, high=high,
               p_value=bartlett_p(variances, dofs))


def ratio_interval(sigma_top, pairs_top, sigma_bottom, pairs_bottom, confidence=CONFIDENCE):
    """Interval of sigma_top / sigma_bottom from the F law of the ratio of the two sample variances."""
    tail = (1 - confidence) / 2
    dof_top, dof_bottom = pairs_top - 1, pairs_bottom - 1
    ratio = sigma_top / sigma_bottom
    from scipy import stats

    return (ratio / math.sqrt(stats.f.ppf(1 - tail, dof_top, dof_bottom)),
            ratio / math.sqrt(stats.f.ppf(tail, dof_top, dof_bottom)))


# card

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _card_path(kit, card, key):
    if not isinstance(card.get(key), str):
        raise MatchingError(f"{kit.name} [matching.card] has no {key}")
    path = kit.pdk_path() / card[key]
    if not path.is_file():
        raise MatchingError(f"{path} is not a file; {kit.name} [matching.card] {key} names it")
    return path


def code_lines(text):
    """Lines of a model file without comments, with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def card_parameter(path, name):
    """A numeric .param of a model file, refused when missing, repeated with two values or not a number."""
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s;]+)", re.I)
    found = []
    for line in code_lines(path.read_text(errors="replace")):
        found += pattern.findall(line)
    if not found:
        raise MatchingError(f"{path} has no parameter {name}")
    if len(set(found)) > 1:
        raise MatchingError(f"{path} gives {name} {len(found)} times with different values: {', '.join(found)}")
    text = found[0].strip("'{}")
    if not re.fullmatch(NUMBER, text):
        raise MatchingError(f"{path}: {name} = {found[0]} is not a number")
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise MatchingError(f"{path}: {name} = {found[0]} is not a number of 0 or more")
    return value


def subckt_text(path, name):
    """The lines of one .subckt of a model file, joined into one string."""
    lines = code_lines(path.read_text(errors="replace"))
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}\s", line + " ", re.I)), None)
    if start is None:
        raise MatchingError(f"{path} has no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise MatchingError(f"{path}: subcircuit {name} has no .ends")
    return " ".join(lines[start:end])


def _search(pattern, text, what, path):
    match = re.search(pattern, text, re.I)
    if not match:
        raise MatchingError(f"{path}: {what} is not in the form that we read")
    return match


SKY130_TERM = (r"(?:({number})\s*\*\s*)?(sw_mm_\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*"
               r"AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)\s*/\s*sqrt\(\s*([\w*\s]+?)\s*\)").format(number=NUMBER)


def _sky130_term(text, parameter, scaling, globals_path, path, what):
    """The sigma of one AGAUSS term of a SKY130 subcircuit parameter: its factor times the global coefficient."""
    expression = _search(rf"(?<![\w.]){parameter}\s*=\s*\{{([^}}]*)\}}", text, what, path)[1]
    match = _search(SKY130_TERM, expression, f"{what} ({expression})", path)
    if match[3].replace(" ", "").lower() != scaling:
        raise MatchingError(f"{path}: {what} scales as 1/sqrt({match[3]}), where we read 1/sqrt({scaling})")
    factor = float(match[1]) if match[1] else 1.0
    return factor * card_parameter(globals_path, match[2])


@dataclass(frozen=True)
class Card:
    """The kit card's mismatch terms, in the figures that the extraction gives.

    vth and beta are Pelgrom coefficients of one device (V um and relative um). resistor holds
    the terms of the kit's resistor card: on SKY130 the relative body and head coefficients, on
    SG13G2 the rsh coefficient in % um, the absolute sigmas of w and l in um^1.5 and the two
    widenings of the drawn width. bipolar holds the relative sigma of IS and of BF for each
    bipolar size (BF is zero where the card draws none). notes say what else the card moves.
    """

    kit: str
    style: str
    vth: dict
    beta: dict
    resistor: dict
    bipolar: dict
    notes: tuple

    def resistor_sigma(self, kit, width, length):
        """Relative sigma of one body with its heads, from the card's terms and the kit's head and body shares."""
        head, body = kit.resistor_parts(width, length)
        total = 2 * head + body
        terms = self.resistor
        if self.style == "sky130":
            body_sigma = terms["body"] / math.sqrt(width * length)
            # both heads of an instance take the one rhead parameter, so their draws add as one
            head_sigma = terms["head"] / math.sqrt(width)
            return math.hypot(body / total * body_sigma, 2 * head / total * head_sigma)
        drawn = width + terms["widening_um"]
        effective = drawn + terms["xw_um"]
        body_sigma = math.sqrt((0.01 * terms["rsh_pct_um"] / math.sqrt(drawn * length)) ** 2
                               + (terms["w_um15"] / math.sqrt(length) / effective) ** 2
                               + (terms["l_um15"] / math.sqrt(drawn) / length) ** 2)
        return body / total * body_sigma


def _mos_card(kit, card):
    _, facts = mos.facts(kit)
    vth = {kind: mos.vth_mismatch(kit, kind) for kind in mos.KINDS}
    beta = {kind: 0.0 for kind in mos.KINDS}
    if "mos_beta" in card:
        path = kit.pdk_path(facts["mismatch"]["file"])
        for kind in mos.KINDS:
            beta[kind] = card_parameter(path, card["mos_beta"].format(kind=kind, device=facts[kind]))
    return vth, beta


def _sky130_card(kit, plan):
    card = plan["card"]
    globals_path = _card_path(kit, card, "globals")
    resistors = _card_path(kit, card, "resistors")
    bipolars = _card_path(kit, card, "bipolars")

    text = subckt_text(resistors, kit.resistor["device"])
    head = _sky130_term(text, "rhead", "w*mult", globals_path, resistors, "the head mismatch")
    body = _sky130_term(text, "rbody", "w*l*mult", globals_path, resistors, "the body mismatch")

    bipolar = {}
    for size in plan["bipolar"]:
        text = subckt_text(bipolars, size["card"])
        bipolar[size["label"]] = {
            term: _sky130_term(text, f"mm_{term}", "mult", globals_path, bipolars, f"{size['card']} mm_{term}")
            for term in ("is", "bf")}
    notes = ("pnp: mm_is also scales the temperature exponent xti, and mm_bf scales BF up and ISE and VAF down",
             "res_xhigh_po: both heads of an instance share one draw")
    return {"body": body, "head": head}, bipolar, notes


def _gauss_sigma(text, name, path):
    """Sigma of a gauss(nominal, relative, sigma) instance parameter, in its own unit."""
    match = _search(rf"(?<![\w.]){name}\s*=\s*'gauss\(\s*({NUMBER})\s*,\s*({NUMBER})\s*,\s*"
                    r"(1|\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\))\s*\)'", text, name, path)
    return float(match[1]) * float(match[2])


def _sg13g2_card(kit, plan):
    card = plan["card"]
    resistors = _card_path(kit, card, "resistors")
    bipolars = _card_path(kit, card, "bipolars")

    text = subckt_text(resistors, kit.resistor["device"])
    _search(r"sw_mman\s*=\s*1\b", text, "the mismatch switch sw_mman=1", resistors)
    if re.search(r"sw_mmgeo\s*=\s*1\b", text, re.I):
        raise MatchingError(f"{resistors}: the card takes the mismatch on the effective geometry (sw_mmgeo=1), "
                            "which we do not read")
    terms = {
        "widening_um": float(_search(rf"(?<![\w.])weff\s*=\s*w\s*\+\s*({NUMBER})", text, "weff", resistors)[1]) * 1e6,
        "xw_um": float(_search(rf"(?<![\w.])xw\s*=\s*({NUMBER})", text, "xw", resistors)[1]),
        "rsh_pct_um": float(_search(rf"(?<![\w.])smm_rsh\s*=\s*({NUMBER})", text, "smm_rsh", resistors)[1])
        * _gauss_sigma(text, "nsmm_rsh", resistors),
        "w_um15": float(_search(rf"(?<![\w.])smm_w\s*=\s*({NUMBER})", text, "smm_w", resistors)[1])
        * _gauss_sigma(text, "nsmm_w", resistors),
        "l_um15": float(_search(rf"(?<![\w.])smm_l\s*=\s*({NUMBER})", text, "smm_l", resistors)[1])
        * _gauss_sigma(text, "nsmm_l", resistors),
    }

    bipolar = {}
    for size in plan["bipolar"]:
        text = subckt_text(bipolars, size["card"])
        match = _search(rf"(?<![\w.])qarea\s*=\s*'agauss\(\s*({NUMBER})\s*,\s*({NUMBER})\s*,\s*"
                        r"(1|\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\))\s*\)'", text, f"{size['card']} qarea", bipolars)
        _search(r"\barea\s*=\s*qarea\b", text, f"{size['card']} area=qarea on its transistor", bipolars)
        bipolar[size["label"]] = {"is": float(match[2]) / float(match[1]), "bf": 0.0}
    notes = ("npn13G2: qarea is drawn once per instance whatever Nx, and scales every current and resistance "
             "of the transistor together, so BF does not move",
             "rppd: the r3_cmc card draws rsh, w and l, and the mismatch twin centres each draw on +1 sigma")
    return terms, bipolar, notes


def card_coefficients(kit):
    """The kit card's mismatch terms, read from the kit's own files."""
    kit = load_kit(kit) if isinstance(kit, str) else kit
    plan = plan_of(kit)
    vth, beta = _mos_card(kit, plan["card"])
    style = kit.data["models"]["style"]
    if style == "sky130":
        resistor, bipolar, notes = _sky130_card(kit, plan)
    elif style == "sg13g2":
        resistor, bipolar, notes = _sg13g2_card(kit, plan)
    else:
        raise MatchingError(f"{kit.name}: no card reader for model style {style!r}")
    return Card(kit=kit.name, style=style, vth=vth, beta=beta, resistor=resistor, bipolar=bipolar, notes=notes)


# deck

@dataclass(frozen=True)
class Group:
    """Pairs of one device at one size and current; family is mos, resistor or bipolar."""

    name: str
    family: str
    kind: str
    pairs: int
    current_ua: float
    width_um: float = 0.0
    length_um: float = 0.0
    fingers: int = 0
    emitter_um2: float = 0.0
    diode: str = ""

    @property
    def area_um2(self):
        return self.emitter_um2 if self.family == "bipolar" else self.width_um * self.length_um

    def device(self, index, side):
        return f"{self.name}_{index}{side}"

    def node(self, index, side):
        return f"n_{self.device(index, side)}"

    @property
    def base(self):
        return f"b_{self.name}" if "{base}" in self.diode else None


def groups_of(kit, plan, bias):
    _, facts = mos.facts(kit)
    finger = facts["characterise"]["finger_w_um"]
    block = kit.data.get("block", {})
    found = []
    for kind, length_key, current, width in (("pmos", "pair_l_um", bias.pair_ua, bias.pair_w_um),
                                             ("nmos", "load_l_um", bias.load_ua, bias.load_w_um)):
        if length_key not in block:
            raise MatchingError(f"{kit.name} [block] has no {length_key}")
        for fingers in plan["fingers"]:
            found.append(Group(name=f"{kind[0]}{fingers}", family="mos", kind=kind, pairs=plan["mos_pairs"],
                               current_ua=current / width * fingers * finger, width_um=fingers * finger,
                               length_um=block[length_key], fingers=fingers))
    for kind, (width, length) in (("unit", bias.unit_um), ("trim", bias.trim_um)):
        if not kit.allows_width(width):
            raise MatchingError(f"{kit.name}: a {kind} resistor {width:g} um wide is not drawn; {kit.width_rule()}")
        found.append(Group(name=f"r{kind[0]}", family="resistor", kind=kind, pairs=plan["resistor_pairs"],
                           current_ua=float(plan["resistor_ua"]), width_um=width, length_um=length))
    for index, size in enumerate(plan["bipolar"]):
        for step, current in enumerate(bias.bipolar_ua):
            found.append(Group(name=f"q{index}c{step}", family="bipolar", kind=size["label"],
                               pairs=plan["bipolar_pairs"], current_ua=current, emitter_um2=float(size["emitter_um2"]),
                               diode=size["diode"]))
    return found


def model_lines(kit, plan):
    section = plan["corner"] + kit.data["models"]["mismatch_suffix"]
    # The SKY130 library loads faster with the files of its section included one by one.
    if kit.data["models"]["style"] == "sky130":
        return kit.section_lines(section)
    return kit.model_lines(plan["corner"], mismatch=True)


def deck(kit, plan, bias):
    """One deck with every pair of the plan; each instance draws its own mismatch."""
    _, facts = mos.facts(kit)
    groups = groups_of(kit, plan, bias)
    lines = [f"* {kit.name} mismatch pairs at {plan['corner']}, {plan['temp_c']:g} C",
             *model_lines(kit, plan), *OPTIONS, f".temp {plan['temp_c']!r}", f"Vdd vdd 0 {facts['supply_v']!r}"]
    for group in groups:
        current = f"{group.current_ua!r}u"
        lines.append(f"* {group.family} {group.kind}: {group.pairs} pairs at {group.current_ua:.6g} uA")
        if group.base:
            lines.append(f"V{group.name}b {group.base} 0 0")
        for index in range(group.pairs):
            for side in SIDES:
                device, node = group.device(index, side), group.node(index, side)
                if group.family == "mos" and group.kind == "pmos":
                    lines.append(mos.instance_line(kit, "pmos", device, node, node, "vdd", "vdd", group.width_um,
                                                   group.length_um, group.fingers))
                    lines.append(f"I{device} {node} 0 {current}")
                elif group.family == "mos":
                    lines.append(mos.instance_line(kit, "nmos", device, node, node, "0", "0", group.width_um,
                                                   group.length_um, group.fingers))
                    lines.append(f"I{device} vdd {node} {current}")
                elif group.family == "resistor":
                    lines.append(kit.resistor_line(device, node, "0", group.width_um, group.length_um))
                    lines.append(f"I{device} 0 {node} {current}")
                else:
                    lines.append(group.diode.format(name=device, node=node, base=group.base))
                    lines.append(f"I{device} 0 {node} {current}")
    saves = vectors_of(kit, groups)
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    return "\n".join([*lines, ".end"]) + "\n"


def gm_vector(kit, group, index):
    """gm of the first device of a MOS pair."""
    return mos.probe(kit, group.kind, group.device(index, SIDES[0]), "gm")


def vectors_of(kit, groups):
    names = []
    for group in groups:
        names += [f"v({group.node(index, side)})" for index in range(group.pairs) for side in SIDES]
        if group.base:
            names.append(f"i(v{group.name}b)")
        if group.family == "mos":
            names += [gm_vector(kit, group, index) for index in range(min(GM_DEVICES, group.pairs))]
    return names


def point_of(kit, plan, bias):
    return spice.Point(name=POINT_NAME, analysis=("op",), vectors=tuple(vectors_of(kit, groups_of(kit, plan, bias))),
                       seed=plan["seed"])


def init_lines(kit):
    """The lines that the MOS decks add to the kit's own spiceinit, as block.py runs them."""
    return tuple(kit.data["mos"].get("spiceinit", ()))


# samples

def samples_of(kit, groups, vectors):
    """The raw measurements by group: node voltages of both sides, gm and the base current."""
    def value(name):
        found = vectors.get(name)
        if found is None:
            raise MatchingError(f"the run returned no vector {name}")
        found = np.asarray(found)
        if found.shape != (1,) or np.iscomplexobj(found) or not np.isfinite(found[0]):
            raise MatchingError(f"{name} is not one finite real number: {found!r}")
        return float(found[0])

    samples = {}
    for group in groups:
        entry = {side: [value(f"v({group.node(index, side)})") for index in range(group.pairs)] for side in SIDES}
        if group.base:
            entry["base"] = value(f"i(v{group.name}b)")
        if group.family == "mos":
            entry["gm"] = [value(gm_vector(kit, group, index)) for index in range(min(GM_DEVICES, group.pairs))]
        samples[group.name] = entry
    return samples


def check_samples(groups, samples):
    """Refuse samples whose groups, counts or numbers do not match the plan."""
    if not isinstance(samples, dict) or set(samples) != {group.name for group in groups}:
        raise MatchingError("the samples do not hold the plan's groups")
    for group in groups:
        entry = samples[group.name]
        keys = set(SIDES) | ({"base"} if group.base else set()) | ({"gm"} if group.family == "mos" else set())
        if not isinstance(entry, dict) or set(entry) != keys:
            held = sorted(entry) if isinstance(entry, dict) else entry
            raise MatchingError(f"the samples of {group.name} hold {held}")
        lists = {side: group.pairs for side in SIDES}
        if group.family == "mos":
            lists["gm"] = min(GM_DEVICES, group.pairs)
        for key, count in lists.items():
            values = entry[key]
            if (not isinstance(values, list) or len(values) != count
                    or not all(_number(item) for item in values)):
                raise MatchingError(f"the samples of {group.name} {key} are not {count} finite numbers")
        if group.base and not _number(entry["base"]):
            raise MatchingError(f"the base current of {group.name} is not a finite number")


# cache

def cache_folder():
    if os.environ.get("KUNREFSIZER_CACHE"):
        return Path(os.environ["KUNREFSIZER_CACHE"])
    if os.environ.get("XDG_CACHE_HOME"):
        return Path(os.environ["XDG_CACHE_HOME"]) / "kunrefsizer"
    return Path.home() / ".cache" / "kunrefsizer"


REFERENCE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.I)
OSDI = re.compile(r"^\s*osdi\s+(.*)$", re.I)


def _section_lines(lines, name):
    start = next((index for index, line in enumerate(lines)
                  if re.fullmatch(rf"\s*\.lib\s+{re.escape(name)}\s*", line, re.I)), None)
    if start is None:
        return None
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.endl\b", lines[index], re.I)),
               len(lines))
    return lines[start + 1:end]


def model_files(lines, init=()):
    """Every file that the deck's .include and .lib lines and the init's osdi lines load, by path.

    Each file's own .include and .lib lines are followed, within the named section of a .lib,
    and a relative name is taken from the folder of the file that names it.
    """
    found = {}
    seen = set()

    def follow(lines, folder):
        for line in lines:
            match = REFERENCE.match(line)
            if not match:
                continue
            words = match[2].replace('"', " ").replace("'", " ").split()
            if not words or (match[1].lower() == "lib" and len(words) < 2):
                continue
            path = Path(os.path.expanduser(os.path.expandvars(words[0])))
            if not path.is_absolute():
                path = folder / path
            visit(Path(os.path.normpath(path)), words[1] if match[1].lower() == "lib" else None)

    def visit(path, section):
        if (path, section) in seen:
            return
        seen.add((path, section))
        try:
            data = path.read_bytes()
        except OSError:
            raise MatchingError(f"the deck loads {path}, which cannot be read") from None
        found[path] = hashlib.sha256(data).hexdigest()
        lines = data.decode(errors="replace").splitlines()
        if section is not None:
            lines = _section_lines(lines, section)
            if lines is None:
                raise MatchingError(f"{path} has no section {section}")
        follow(lines, path.parent)

    follow(lines, Path.cwd())
    for line in init:
        match = OSDI.match(line)
        if match:
            visit(Path(os.path.expandvars(match[1].strip().strip("'\""))), None)
    return found


def cache_key(kit, plan, bias, netlist, point, init):
    """What the samples depend on: the kit, plan, bias, deck and point, and every model file's contents."""
    root = os.environ.get("PDK_ROOT", "")

    def portable(text):
        return text.replace(root, "$PDK_ROOT") if root else text

    files = model_files(netlist.splitlines(), [*kit.spiceinit_lines(), *init])
    models = {}
    for path, digest in files.items():
        name = str(path)
        models[portable(name) if root and name.startswith(root) else name] = digest
    return {"format": FORMAT, "kit": kit.name, "plan": plan, "bias": bias.as_dict(),
            "deck": hashlib.sha256(portable(netlist).encode()).hexdigest(),
            "point": {"analysis": list(point.analysis), "seed": point.seed},
            "init": [portable(line) for line in [*kit.spiceinit_lines(), *init]],
            "models": dict(sorted(models.items()))}


def cache_key_of(kit, bias):
    """The cache key of the kit's plan at the bias, which runs nothing."""
    kit = load_kit(kit) if isinstance(kit, str) else kit
    plan = plan_of(kit)
    return cache_key(kit, plan, bias, deck(kit, plan, bias), point_of(kit, plan, bias), init_lines(kit))


def cache_path(key):
    digest = hashlib.sha256(json.dumps(key, sort_keys=True).encode()).hexdigest()
    return cache_folder() / f"matching-{key['kit']}-{digest[:24]}.json"


def load_cached(key, groups, progress):
    """The cached samples of key, or None when the file is missing, garbled or of another key."""
    path = cache_path(key)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except (OSError, ValueError) as error:
        progress(f"ignoring the garbled cache file {path} ({error})")
        return None
    if not isinstance(document, dict) or document.get("key") != json.loads(json.dumps(key)):
        progress(f"ignoring the cache file {path}, which holds another key")
        return None
    try:
        check_samples(groups, document.get("samples"))
    except MatchingError as error:
        progress(f"ignoring the garbled cache file {path} ({error})")
        return None
    return document["samples"]


def store(key, samples, progress):
    path = cache_path(key)
    text = json.dumps({"key": key, "samples": samples}, sort_keys=True) + "\n"
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
        try:
            with os.fdopen(handle, "w") as file:
                file.write(text)
            os.chmod(temporary, 0o644)
            os.replace(temporary, path)
        except BaseException:
            os.unlink(temporary)
            raise
    except OSError as error:
        # Without a cache the next call simulates again, which costs time but changes no figure.
        progress(f"the cache file {path} was not written: {error}")


# coefficients

@dataclass(frozen=True)
class MosCoefficient:
    """Threshold mismatch of one kind at its block length; fit.pair and fit.device are in V um."""

    kind: str
    device_name: str
    length_um: float
    fit: Fit
    gm_id: tuple
    card_vth: float
    card_beta: float

    @property
    def card(self):
        """The card's one-device figure of delta VGS: the threshold term and the mobility term over gm/ID,
        the latter averaged over the areas as the fit pools them."""
        beta = float(np.mean([(self.card_beta / value) ** 2 for value in self.gm_id]))
        return math.sqrt(self.card_vth ** 2 + beta)


class _PairFigure:
    """A sigma of pair differences with its interval, whose one unit is the pair's over sqrt 2."""

    @property
    def unit(self):
        return self.pair / math.sqrt(2)

    @property
    def unit_interval(self):
        return self.low / math.sqrt(2), self.high / math.sqrt(2)


@dataclass(frozen=True)
class ResistorCoefficient(_PairFigure):
    """sigma of delta R / R of a pair and of one unit (relative), and of one unit times sqrt(W L) (relative um)."""

    kind: str
    width_um: float
    length_um: float
    ohms: float
    pairs: int
    pair: float
    low: float
    high: float
    card_unit: float

    @property
    def area_coefficient(self):
        return self.unit * math.sqrt(self.width_um * self.length_um)


@dataclass(frozen=True)
class BipolarCoefficient(_PairFigure):
    """sigma of delta VBE of a pair and of one unit, in V, at one size and current."""

    label: str
    current_ua: float
    emitter_um2: float
    pairs: int
    pair: float
    low: float
    high: float
    base_fraction: float | None
    card_is: float
    card: float


@dataclass(frozen=True)
class Scaling:
    """sigma of the smaller emitter over that of the larger at one current, against sqrt of their area ratio."""

    current_ua: float
    small: str
    large: str
    ratio: float
    low: float
    high: float
    area_ratio: float
    card_ratio: float

    @property
    def expected(self):
        return math.sqrt(self.area_ratio)

    @property
    def scales(self):
        return self.low <= self.expected <= self.high


@dataclass(frozen=True)
class Coefficients:
    kit: str
    corner: str
    temp_c: float
    seed: int
    bias: Bias
    mos: dict
    resistor: dict
    bipolar: tuple
    scaling: tuple
    notes: tuple

    def summary(self):
        """The figures as plain numbers for a JSON report: V um, relative, relative um and V."""
        return {
            "kit": self.kit, "corner": self.corner, "temp_c": self.temp_c, "seed": self.seed,
            "bias": self.bias.as_dict(),
            "mos": {kind: {"device_v_um": item.fit.device, "pair_v_um": item.fit.pair,
                           "pair_interval_v_um": [item.fit.low, item.fit.high], "card_v_um": item.card,
                           "length_um": item.length_um, "areas_um2": list(item.fit.areas_um2),
                           "pair_sigmas_v": list(item.fit.sigmas), "bartlett_p": item.fit.p_value,
                           "gm_id": list(item.gm_id)}
                    for kind, item in self.mos.items()},
            "resistor": {kind: {"w_um": item.width_um, "l_um": item.length_um, "unit": item.unit, "pair": item.pair,
                                "pair_interval": [item.low, item.high], "area_coefficient_um": item.area_coefficient,
                                "card_unit": item.card_unit}
                         for kind, item in self.resistor.items()},
            "bipolar": [{"label": item.label, "current_ua": item.current_ua, "unit_v": item.unit, "pair_v": item.pair,
                         "pair_interval_v": [item.low, item.high], "card_v": item.card, "card_is_v": item.card_is,
                         "base_fraction": item.base_fraction} for item in self.bipolar],
            "scaling": [{"current_ua": item.current_ua, "small": item.small, "large": item.large, "ratio": item.ratio,
                         "interval": [item.low, item.high], "sqrt_area_ratio": item.expected,
                         "card_ratio": item.card_ratio, "scales": item.scales} for item in self.scaling],
        }

    def bipolar_at(self, label, current_ua):
        for item in self.bipolar:
            if item.label == label and item.current_ua == current_ua:
                return item
        raise MatchingError(f"no bipolar coefficient of {label} at {current_ua:g} uA")


def analyse(kit, plan, bias, card, samples):
    groups = groups_of(kit, plan, bias)
    check_samples(groups, samples)
    _, facts = mos.facts(kit)
    vt = BOLTZMANN_OVER_Q * (plan["temp_c"] + KELVIN)

    def differences(group):
        entry = samples[group.name]
        return np.array(entry["a"]) - np.array(entry["b"])

    fits = {}
    for kind in KINDS:
        members = [group for group in groups if group.family == "mos" and group.kind == kind]
        sigmas = [sample_sigma(differences(group), f"{kind} {group.fingers} fingers") for group in members]
        fit = pelgrom_fit([group.area_um2 for group in members], sigmas, [group.pairs for group in members])
        gm_id = tuple(float(np.mean(samples[group.name]["gm"])) / (group.current_ua * 1e-6) for group in members)
        if not all(value > 0 for value in gm_id):
            raise MatchingError(f"{kind}: gm/ID reads {', '.join(f'{value:.3g}' for value in gm_id)}/V, "
                                "which is not positive at every area")
        fits[kind] = MosCoefficient(kind=kind, device_name=facts[kind], length_um=members[0].length_um, fit=fit,
                                    gm_id=gm_id, card_vth=card.vth[kind], card_beta=card.beta[kind])

    resistors = {}
    for group in (group for group in groups if group.family == "resistor"):
        entry = samples[group.name]
        first, second = np.array(entry["a"]), np.array(entry["b"])
        sigma = sample_sigma((first - second) / ((first + second) / 2), f"resistor {group.kind}")
        low, high = sigma_interval(sigma, group.pairs - 1)
        resistors[group.kind] = ResistorCoefficient(
            kind=group.kind, width_um=group.width_um, length_um=group.length_um,
            ohms=kit.resistor_ohm(group.width_um, group.length_um), pairs=group.pairs, pair=sigma, low=low, high=high,
            card_unit=card.resistor_sigma(kit, group.width_um, group.length_um))

    bipolars = []
    for group in (group for group in groups if group.family == "bipolar"):
        sigma = sample_sigma(differences(group), f"bipolar {group.kind} at {group.current_ua:g} uA")
        low, high = sigma_interval(sigma, group.pairs - 1)
        terms = card.bipolar[group.kind]
        fraction = None
        if group.base:
            fraction = abs(samples[group.name]["base"]) / (2 * group.pairs * group.current_ua * 1e-6)
            if not 0 < fraction < 1:
                raise MatchingError(f"bipolar {group.kind}: the base carries {fraction:.3g} of the emitter current")
        elif terms["bf"]:
            raise MatchingError(f"bipolar {group.kind}: the card draws BF, so the diode line must give its base "
                                "as {base} to read the base current")
        card_is = vt * terms["is"]
        combined = vt * math.hypot(terms["is"], (fraction or 0.0) * terms["bf"])
        bipolars.append(BipolarCoefficient(label=group.kind, current_ua=group.current_ua,
                                           emitter_um2=group.emitter_um2, pairs=group.pairs, pair=sigma, low=low,
                                           high=high, base_fraction=fraction, card_is=card_is, card=combined))

    scaling = []
    for current in bias.bipolar_ua:
        here = sorted((item for item in bipolars if item.current_ua == current), key=lambda item: item.emitter_um2)
        small, large = here[0], here[-1]
        low, high = ratio_interval(small.pair, small.pairs, large.pair, large.pairs)
        scaling.append(Scaling(current_ua=current, small=small.label, large=large.label, ratio=small.pair / large.pair,
                               low=low, high=high, area_ratio=large.emitter_um2 / small.emitter_um2,
                               card_ratio=small.card / large.card))

    return Coefficients(kit=kit.name, corner=plan["corner"], temp_c=float(plan["temp_c"]), seed=plan["seed"],
                        bias=bias, mos=fits, resistor=resistors, bipolar=tuple(bipolars), scaling=tuple(scaling),
                        notes=card.notes)


def _run_alone(kit):
    def run(netlist, points, init_lines=()):
        return spice.run_points(netlist, points, workers=1, init_lines=[*kit.spiceinit_lines(), *init_lines])
    return run


def extract(kit, bias, runner=None, cache=True, progress=None):
    """The kit's mismatch coefficients at the bias, from the cache or from one ngspice run.

    runner(netlist, points, init_lines) runs the deck, such as the sizer's Runner; without one
    the deck gets a pool of one worker. With cache, the samples are kept under cache_folder()
    by a key of the kit, plan, bias, deck and every model file's contents.
    """
    kit = load_kit(kit) if isinstance(kit, str) else kit
    say = progress or (lambda text: None)
    plan = plan_of(kit)
    if not isinstance(bias, Bias):
        raise MatchingError(f"the bias must be a matching.Bias, not {type(bias).__name__}")
    card = card_coefficients(kit)
    groups = groups_of(kit, plan, bias)
    netlist = deck(kit, plan, bias)
    point = point_of(kit, plan, bias)
    extra = init_lines(kit)

    key = cache_key(kit, plan, bias, netlist, point, extra) if cache else None
    samples = load_cached(key, groups, say) if cache else None
    if samples is not None:
        say(f"{kit.name}: samples from {cache_path(key)}")
    else:
        devices = 2 * sum(group.pairs for group in groups)
        say(f"{kit.name}: {devices} devices in one deck at {plan['corner']}, seed {plan['seed']}")
        run = runner if runner is not None else _run_alone(kit)
        results = run(netlist, [point], init_lines=extra)
        if point.name not in results:
            raise MatchingError(f"the runner returned no point {point.name}")
        samples = samples_of(kit, groups, results[point.name])
        if cache:
            store(key, samples, say)
    return analyse(kit, plan, bias, card, samples)


# report

def _range(low, high, scale, digits):
    return f"{low * scale:.{digits}f} to {high * scale:.{digits}f}"


def table(coefficients):
    """The extracted coefficients against the card, as lines of text."""
    c = coefficients
    lines = [f"mismatch of {c.kit} by Monte Carlo on pairs, {c.corner} at {c.temp_c:g} C, seed {c.seed}",
             f"  {'figure':<46} {'unit':<6} {'extracted':>10} {'95 % interval':>20} {'card':>9} {'ratio':>6}"]

    def row(name, unit, value, interval, card, scale, digits):
        lines.append(f"  {name:<46} {unit:<6} {value * scale:>10.{digits}f} {_range(*interval, scale, digits):>20} "
                     f"{card * scale:>9.{digits}f} {value / card:>6.3f}")

    for item in c.mos.values():
        fit = item.fit
        name = f"{item.device_name.split('__')[-1]} L={item.length_um:g}"
        row(f"{name} A_VT one device", "mV um", fit.device, fit.device_interval, item.card, 1e3, 2)
        row(f"{name} A_VT pair", "mV um", fit.pair, (fit.low, fit.high), item.card * math.sqrt(2), 1e3, 2)
    for kind, item in c.resistor.items():
        name = f"{kind} {item.width_um:g} x {item.length_um:g} um"
        row(f"{name} one unit", "%", item.unit, item.unit_interval, item.card_unit, 100, 3)
        row(f"{name} pair", "%", item.pair, (item.low, item.high), item.card_unit * math.sqrt(2), 100, 3)
        root = math.sqrt(item.width_um * item.length_um)
        row(f"{name} one unit times sqrt(W L)", "% um", item.area_coefficient,
            tuple(value * root for value in item.unit_interval), item.card_unit * root, 100, 3)
    for item in c.bipolar:
        name = f"{item.label} at {item.current_ua:.4g} uA"
        row(f"{name} VBE one unit", "uV", item.unit, item.unit_interval, item.card, 1e6, 1)
        row(f"{name} VBE pair", "uV", item.pair, (item.low, item.high), item.card * math.sqrt(2), 1e6, 1)

    lines.append("")
    for kind, item in c.mos.items():
        fit = item.fit
        verdict = "one A at every area" if fit.scales else "A differs between areas"
        lines.append(f"  {kind} Pelgrom fit over {len(fit.areas_um2)} areas ({min(fit.areas_um2):g} to "
                     f"{max(fit.areas_um2):g} um2), gm/ID {min(item.gm_id):.1f} to {max(item.gm_id):.1f}/V: "
                     f"{verdict} (Bartlett p = {fit.p_value:.2f})")
    for item in c.scaling:
        verdict = "scales with area" if item.scales else "does not scale with area"
        lines.append(f"  bipolar at {item.current_ua:.4g} uA: sigma of {item.small} over {item.large} is "
                     f"{item.ratio:.2f} ({_range(item.low, item.high, 1, 2)}) against sqrt of the area ratio "
                     f"{item.expected:.2f} and the card's {item.card_ratio:.2f}: {verdict}")
    alone = {item.label: item.card_is for item in c.bipolar}
    lines.append("  bipolar card, VT sigma(IS)/IS of one unit: "
                 + ", ".join(f"{label} {value * 1e6:.1f} uV" for label, value in alone.items()))
    fractions = [item for item in c.bipolar if item.base_fraction is not None]
    if fractions:
        lines.append("  bipolar card column: IS and BF, with BF weighted by the measured IB/IE of "
                     + ", ".join(f"{item.base_fraction:.3f} ({item.label}, {item.current_ua:.4g} uA)"
                                 for item in fractions))
    lines.append("  ratio: extracted over card; intervals: chi-square of the sample variance (pooled over the "
                 "areas for A_VT), bipolar ratio from the F law")
    lines += [f"  card: {note}" for note in c.notes]
    return "\n".join(lines) + "\n"


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunrefsizer.matching",
                                     description="the kit's mismatch coefficients by Monte Carlo on pairs")
    parser.add_argument("--kit", required=True, help=f"one of: {', '.join(known_kits())}")
    parser.add_argument("--bias", help="the sizer's output folder (default build/KIT/size), or "
                                       "pair_ua=..,pair_w_um=..,load_ua=..,load_w_um=..,bipolar_ua=A/B,"
                                       "unit_um=W/L,trim_um=W/L")
    parser.add_argument("--no-cache", action="store_true", help="simulate even when the cache holds the samples")
    args = parser.parse_args(argv)

    begin = time.monotonic()

    def say(text):
        print(f"[{time.monotonic() - begin:6.1f} s] {text}", file=sys.stderr, flush=True)

    try:
        kit = load_kit(args.kit)
        kit.pdk_path()
        given = args.bias or f"build/{kit.name}/size"
        bias = parse_bias(given) if "=" in given else bias_of_folder(given)
        result = extract(kit, bias, cache=not args.no_cache, progress=say)
    except (KitError, spice.SpiceError) as error:
        print(f"kunrefsizer.matching: error: {error}", file=sys.stderr)
        return 1
    print(table(result), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
