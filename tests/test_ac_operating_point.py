import csv
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER = "ff_hot"
SAMPLES = 20
FAILED_SAMPLE = 8  # voided by an out-of-range res_xhigh_po body while gmin stepping
ROWS = ("dc_gain", "ugf", "phase_margin")
FIGURES = ("dc_gain_db", "ugf_mhz", "phase_margin_deg")
WHERE = re.compile(rf"^{CORNER}(?: dcm=\S+)? sample (\d+)$")


def sample_values(values_csv):
    """Row name to {sample: value} for the mismatch samples of the corner."""
    values = {}
    with values_csv.open() as file:
        for record in csv.DictReader(file):
            match = WHERE.match(record["where"])
            if match:
                values.setdefault(record["row"], {})[int(match.group(1))] = float(record["value"])
    return values


# Which sample trips gmin stepping moves with every change of the sizes or the layout, so every sample of
# the corner is run, and every run must have found its operating point by source stepping alone.
# Cost: 21 ac runs and one extraction on two cores, 40 s on an idle machine and 90 s under load.
def test_ff_hot_samples_find_their_operating_point(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for tool in ("ngspice", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert (ROOT / "build/gds/ota1.gds").is_file(), "build/gds/ota1.gds is missing: run make layout first"

    out = tmp_path / "sim"
    command = ["signoff", "sim", "signoff/ota1.toml", "ac", "--corner", CORNER, "--samples", str(SAMPLES),
               "--at", "dcm=0", "-j", "2", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"runs failed|gave no value|not measured|ngspice:", output), output

    # EVERY SAMPLE HAS ITS FIGURES
    values = sample_values(out / "spec/values.csv")
    for row in ROWS:
        assert sorted(values.get(row, {})) == list(range(1, SAMPLES + 1)), f"row {row}: {values.get(row)}"
        assert math.isfinite(values[row][FAILED_SAMPLE])

    # NO RUN SEARCHED BY GMIN STEPPING
    runs = sorted((out / "spec/ac").iterdir())
    assert len(runs) == SAMPLES + 1, [run.name for run in runs]
    for run in runs:
        log = (run / "run.log").read_text()
        assert "Error" not in log, f"{run.name}: {log}"
        assert "gmin stepping" not in log, f"{run.name} searched by gmin stepping"
        assert "Transient op" not in log, f"{run.name} fell back to the transient operating point"
        assert log.count("Source stepping completed") == 4, f"{run.name}: {log}"
        for figure in FIGURES:
            assert re.search(rf"^{figure} = \S+$", log, re.M), f"{run.name} printed no {figure}"
