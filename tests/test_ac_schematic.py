import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DCMS = ("-0.05", "0.0", "0.05")
ROWS = ("dc_gain_corners", "ugf_corners", "phase_margin_corners")
FIGURES = ("dc_gain_db", "ugf_mhz", "phase_margin_deg")


def corner_values(values_csv, corner):
    """Row name to {dcm: value} for the nominal runs of the corner."""
    where = re.compile(rf"^{corner} dcm=(\S+)$")
    values = {}
    with values_csv.open() as file:
        for record in csv.DictReader(file):
            match = where.match(record["where"])
            if match:
                values.setdefault(record["row"], {})[match.group(1)] = float(record["value"])
    return values


# The supply ramp of the bench crosses the start of the bias reference, where the schematic lost its operating point
# at tt and ss_cold, so both corners run at the three DAC common modes and every run must find all its operating
# points by source stepping.
# Cost: 3 ac runs on two cores a corner, 3 s a corner on an idle machine.
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_schematic_finds_every_operating_point(corner, tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for tool in ("ngspice", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    out = tmp_path / "sim"
    command = ["signoff", "sim", "signoff/ota1.toml", "ac", "--schematic", "--corner", corner, "--samples", "0",
               "--at", "dcm=" + ",".join(DCMS), "-j", "2", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"runs failed|gave no value|not measured|ngspice:", output), output

    # EVERY ROW HAS EVERY COMMON MODE
    values = corner_values(out / "spec/values.csv", corner)
    for row in ROWS:
        assert sorted(values.get(row, {})) == sorted(DCMS), f"row {row}: {values.get(row)}"

    # EVERY RUN FOUND ITS OPERATING POINTS
    runs = sorted((out / "spec/ac").iterdir())
    assert [run.name for run in runs] == sorted(f"{corner}_dcm_{dcm}" for dcm in DCMS)
    for run in runs:
        log = (run / "run.log").read_text()
        assert "Error" not in log, f"{run.name}: {log}"
        assert "source stepping failed" not in log, f"{run.name}: {log}"
        for figure in FIGURES:
            match = re.search(rf"^{figure} = (\S+)$", log, re.M)
            assert match and math.isfinite(float(match.group(1))), f"{run.name} printed no {figure}"
