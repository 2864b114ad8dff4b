import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from spuds import bias

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "dead_startup.patch"


def supply_after_slow_ramp(netlist, folder, process="tt", passives="nom", temperature=27):
    """Run benches/startup.sp on one netlist and return the printed supply current in uA."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "startup.sp").read_text()
    deck = deck.replace(".include ../cells/ota1.spice", "\n".join([*bias.model_lines(process, passives), f".temp {temperature}", f".include {netlist}"]))
    deck = deck.replace(".include ota1_values.spice", f".include {ROOT / 'benches' / 'ota1_values.spice'}")
    (folder / "startup.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"(?m)^supply_current_ua\s*=\s*(\S+)", done.stdout)
    if done.returncode or len(found) != 1:
        raise RuntimeError(f"startup.sp failed in {folder}: {done.stdout[-2000:]}")
    return float(found[0])


@pytest.fixture(scope="module")
def dead_netlist(tmp_path_factory):
    copy = tmp_path_factory.mktemp("dead_startup")
    for name in ("spuds", "design"):
        shutil.copytree(ROOT / name, copy / name)
    subprocess.run(["patch", "-p1", "--batch", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "spuds", "netlist", "ota1", "--out", "ota1.spice"], cwd=copy, env=environment, check=True)
    text = (copy / "ota1.spice").read_text()
    assert "xsuk" not in text and "xsup1" in text
    return copy / "ota1.spice"


def test_live_reference_starts_on_slow_ramp(tmp_path):
    assert supply_after_slow_ramp(ROOT / "cells" / "ota1.spice", tmp_path) > 2.0


# The weak-inversion beta multiplier keeps a loop gain near K = 4 as its current falls, so in ngspice the
# leakage and gmin currents start it without the kick device. The bench therefore cannot show a dead start-up.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="a reference without its start-up kick still starts in ngspice on a 10 ms ramp")
@pytest.mark.parametrize("process, passives, temperature", [("tt", "nom", 27), ("ss", "high", -40)])
def test_dead_start_up_is_seen(dead_netlist, tmp_path, process, passives, temperature):
    current = supply_after_slow_ramp(dead_netlist, tmp_path, process, passives, temperature)
    assert current < 1.0, f"{current:.3g} uA after the ramp"
