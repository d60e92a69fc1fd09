import json
import os
import subprocess
from pathlib import Path

import pytest

from kunrefsizer.params import main as params_main

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "cells" / "sky130" / "bandgap.params.json"
CELLS = ["bandgap_pnp_array", "bandgap_res_array"]


def magic(cell, params_tcl, outdir):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    env = dict(os.environ, PARAMS=str(params_tcl), OUTDIR=str(outdir))
    script = ROOT / "layout" / "sky130" / f"{cell}.tcl"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          env=env, cwd=outdir, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=600)


@pytest.mark.parametrize("cell", CELLS)
def test_generator_fails_on_missing_parameters(tmp_path, cell):
    result = magic(cell, tmp_path / "absent.tcl", tmp_path)
    assert result.returncode != 0
    assert cell in result.stderr
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


@pytest.mark.parametrize("cell", CELLS)
def test_generator_fails_on_incomplete_parameters(tmp_path, cell):
    params_tcl = tmp_path / "params.tcl"
    params_tcl.write_text("array set P {kit sky130}\n")
    result = magic(cell, params_tcl, tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


def test_pnp_generator_follows_n(tmp_path):
    data = json.loads(PARAMS.read_text())
    data["pnp"]["n"] = 8
    source = tmp_path / "params.json"
    source.write_text(json.dumps(data))
    assert params_main(["tcl", str(source), str(tmp_path / "params.tcl")]) == 0
    result = magic("bandgap_pnp_array", tmp_path / "params.tcl", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "5 x 5 units" in result.stdout
    assert (tmp_path / "gds" / "bandgap_pnp_array.gds").stat().st_size > 0
