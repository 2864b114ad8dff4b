import shutil
import subprocess
from pathlib import Path

from spuds import cardview

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "ota1.gds"


# signoff cannot run the card resistor view, because its [spice] include follows the kit's models, where ngspice
# keeps the kit's res_xhigh_po subcircuit. This stands in for the gain row at the one crossing that missed in the
# card view before the crossing repair, on the extracted layout that `make test` has just built.
def test_card_view_gain_at_ss_hot_lv_low(tmp_path):
    assert LAYOUT.is_file(), f"{LAYOUT} is missing, run make layout first"
    assert shutil.which("signoff"), "signoff is not on PATH"
    kit = tmp_path / "kit"
    done = subprocess.run(["signoff", "sim", "signoff/ota1.toml", "ac", "--corner", "ss_hot_lv_low", "--samples", "0",
                           "--at", "dcm=-0.05", "-j", "1", "--out", str(kit)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert list((kit / "spec").glob("ac/*/run.log")), done.stdout + done.stderr

    rows = cardview.compare(kit, tmp_path / "card")
    gain = {(name, view): value for _, name, figure, *values in rows if figure == "dc_gain_db"
            for view, value in zip(("kit", "card"), values)}
    assert set(gain) == {("ss_hot_lv_low_dcm_-0.05", "kit"), ("ss_hot_lv_low_dcm_-0.05", "card")}
    assert gain[("ss_hot_lv_low_dcm_-0.05", "card")] >= 60
