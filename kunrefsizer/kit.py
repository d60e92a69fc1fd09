"""Kit description files and the device facts derived from them."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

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
        whole, frac = f"{width:.2f}".split(".")
        return f"{self.resistor['device']}_{whole}p{frac}"

    def resistor_ohm(self, width, length):
        """Nominal resistance of one body with its two heads, from the kit's model equations."""
        res = self.resistor
        weff = width - res["dw_um"]
        crowding = 0.0672 * max(0.69 - width, 0.0)
        head = res["head_ohm_um"] / (weff - crowding + res["head_w_um"])
        body = res["sheet_ohm"] * (length - res["dl_um"]) / (weff - crowding)
        return 2.0 * head + body

    def smallest_body_ohm(self, width):
        return self.resistor_ohm(width, self.resistor["lmin_um"])

    def on_grid(self, value):
        grid = self.resistor["grid_um"]
        return math.isclose(round(value / grid) * grid, value, abs_tol=1e-9)
