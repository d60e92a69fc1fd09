"""A second simulation of one MOS bias point, shared by the tests of both kits' tables."""

import math

from kunrefsizer import mos, spice

GATE_STEP = 1e-3
AC_HZ = 1e3


def second_look(kit, kind, vgs, width, length, fingers):
    """ID and gm from three op runs and Cgg from the gate current of an ac run, one device at tt."""
    facts = mos.facts(kit)[1]
    supply, vds = facts["supply_v"], facts["characterise"]["vds_v"]
    if kind == "nmos":
        drain, source, gate = vds, "0", "{vgs}"
    else:
        drain, source, gate = supply - vds, "vdd", f"{{{supply:g} - vgs}}"
    netlist = "\n".join([
        f"* {kind} of {fingers} fingers at one bias",
        *mos.model_lines(kit, "tt"),
        ".temp 27",
        f".param vgs={vgs!r}",
        f"Vdd vdd 0 {supply:g}",
        f"Vd d 0 {drain:g}",
        f"Vg g 0 dc {gate} ac 1",
        mos.instance_line(kit, kind, "dut", "d", "g", source, source, width, length, fingers),
        ".end",
    ])
    points = [spice.Point(name, ("op",), ("i(vd)",), alter=(("vgs", vgs + shift),))
              for name, shift in (("low", -GATE_STEP), ("mid", 0.0), ("high", GATE_STEP))]
    points.append(spice.Point("ac", (f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",), ("i(vg)",), alter=(("vgs", vgs),)))
    results = spice.run_points(netlist, points, workers=1, init_lines=mos.init_lines(kit))
    current = {name: abs(float(results[name]["i(vd)"][0])) for name in ("low", "mid", "high")}
    gm = (current["high"] - current["low"]) / (2 * GATE_STEP)
    cgg = abs(results["ac"]["i(vg)"][0].imag) / (2 * math.pi * AC_HZ)
    return current["mid"], gm, cgg
