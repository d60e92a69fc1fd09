"""Kit description files and the device facts derived from them."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT_DIR = Path(__file__).parent / "kits"


class KitError(ValueError):
    pass


def known_kits():
    return sorted(path.stem for path in KIT_DIR.glob("*.toml"))


def load_kit(name):
    path = KIT_DIR / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"kit '{name}' is not known; expected one of: {', '.join(known_kits())}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    return Kit(name=name, data=data)


@dataclass(frozen=True)
class Kit:
    name: str
    data: dict

    @property
    def resistor(self):
        return self.data["resistor"]

    @property
    def bipolar(self):
        return self.data["bipolar"]

    def resistor_width_name(self, width):
        """Device name of the fixed-width resistor, e.g. sky130_fd_pr__res_xhigh_po_1p41."""
        if "widths_um" not in self.resistor:
            return self.resistor["device"]
        whole, frac = f"{width:.2f}".split(".")
        return f"{self.resistor['device']}_{whole}p{frac}"

    def resistor_parts(self, width, length):
        """Nominal head (one end) and body resistance of one body, from the kit's model equations."""
        res = self.resistor
        weff = width - res["dw_um"]
        crowding = res.get("crowding", 0.0) * max(res.get("crowding_below_um", 0.0) - width, 0.0)
        head = res["head_ohm_um"] / (weff - crowding + res["head_w_um"])
        body = res["sheet_ohm"] * (length - res["dl_um"]) / (weff - crowding)
        return head, body

    def resistor_factors(self, temp_c, card=False):
        """Head and body multipliers at temp_c as ngspice applies them, or as the model card writes them."""
        res = self.resistor
        rise = np.asarray(temp_c, float) - res["tnom_c"]
        head = 1 + res["head_tc1_card"] * rise + res["head_tc2_card"] * rise ** 2
        body = 1 + res["tc1_card"] * rise + res["tc2_card"] * rise ** 2
        if res["flat_in_ngspice"] and not card:
            body = np.ones_like(rise)
        return head, body

    def resistor_ohm(self, width, length, temp_c=None, card=False):
        """Resistance of one body with its two heads, nominal or at temp_c."""
        head, body = self.resistor_parts(width, length)
        if temp_c is None:
            return 2.0 * head + body
        head_factor, body_factor = self.resistor_factors(temp_c, card)
        return 2.0 * head * head_factor + body * body_factor

    def smallest_body_ohm(self, width):
        return self.resistor_ohm(width, self.resistor["lmin_um"])

    def on_grid(self, value):
        grid = self.resistor["grid_um"]
        return math.isclose(round(value / grid) * grid, value, abs_tol=1e-9)

    # SPICE views

    def pdk_path(self, relative=""):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set; it must name the folder that holds " + self.data["pdk"])
        path = Path(root, self.data["pdk"], relative)
        if not path.exists():
            raise KitError(f"{path} not found; PDK_ROOT={root} must hold {self.data['pdk']}")
        return path

    def model_lines(self, process="tt", res="typ", hbt="typ", mismatch=False):
        """Deck lines that load the kit's models at one corner."""
        models = self.data["models"]
        if process not in self.data["corners"]:
            raise KitError(f"{self.name} has no process corner '{process}'; expected one of "
                           f"{', '.join(self.data['corners'])}")
        if res not in models["res_corners"]:
            raise KitError(f"{self.name} has no resistor corner '{res}'; expected one of "
                           f"{', '.join(models['res_corners'])}")
        if hbt not in models.get("hbt_corners", ["typ"]):
            raise KitError(f"{self.name} has no bipolar corner '{hbt}'; expected one of "
                           f"{', '.join(models.get('hbt_corners', ['typ']))}")
        if models["style"] == "sky130":
            return self._sky130_models(process, res, mismatch)
        if models["style"] == "sg13g2":
            folder = self.pdk_path(models["folder"])
            suffix = models["mismatch_suffix"] if mismatch else ""
            picks = {"mos": process, "res": res, "hbt": hbt}
            return [f".lib {folder / models[part]['library']} {models[part]['sections'][pick]}{suffix}"
                    for part, pick in picks.items()]
        raise KitError(f"{self.name}: model style {models['style']!r} is not known")

    def _sky130_models(self, process, res, mismatch):
        section = process + (self.data["models"]["mismatch_suffix"] if mismatch else "")
        if res == "typ":
            return [f".lib {self.pdk_path(self.data['models']['library'])} {section}"]
        return self.section_lines(section, res)

    def section_lines(self, section, res="typ"):
        """The files of one section of the SKY130 library, included one by one as signoff writes them.

        The kit pairs high and low passives with typical transistors only, so any other
        passive corner is swapped into the section's lines.
        """
        library = self.pdk_path(self.data["models"]["library"])
        match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
        if not match:
            raise KitError(f"{library} has no section {section}")
        lines = []
        for line in match[1].splitlines():
            if line.startswith(".include "):
                line = f".include {library.parent / line.split()[1].strip(chr(34))}"
            elif not line.startswith("."):
                continue
            if res != "typ":
                line = line.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
                line = line.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
            lines.append(line)
        return lines

    def spiceinit_lines(self):
        return list(self.data.get("spiceinit", []))

    def diode_lines(self, prefix, node, count):
        """count diode-connected bipolar units from node to ground, one instance each."""
        if count < 1:
            raise KitError(f"{prefix}: {count} bipolar units; at least one is needed")
        template = self.bipolar["diode"]
        names = [prefix] if count == 1 else [f"{prefix}_{index}" for index in range(1, count + 1)]
        return [template.format(name=name, node=node) for name in names]

    def resistor_line(self, name, a, b, width, length):
        return self.resistor["instance"].format(name=name, a=a, b=b, l=length, w=width,
                                                device=self.resistor_width_name(width))

    def allows_width(self, width):
        res = self.resistor
        if "widths_um" in res:
            return any(math.isclose(width, allowed, abs_tol=1e-6) for allowed in res["widths_um"])
        return width >= res["wmin_um"] - 1e-9 and self.on_grid(width)

    def width_rule(self):
        res = self.resistor
        if "widths_um" in res:
            return "only at " + ", ".join(str(w) for w in res["widths_um"]) + " um"
        return f"at {res['wmin_um']} um or wider on the {res['grid_um']} um grid"
