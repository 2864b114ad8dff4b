"""The OTA1 model's figures of tests/cases/refine_start.toml at tt, held by tests/test_model.py. Run as a script to
write tests/cases/model_refine_start_tt.toml again: python tests/model_figures.py."""
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spuds import model, size, tables  # noqa: E402
from spuds import sizes as sizing  # noqa: E402

START = ROOT / "tests" / "cases" / "refine_start.toml"
FIGURES = ROOT / "tests" / "cases" / "model_refine_start_tt.toml"
LENGTHS = (0.7, 1.5, 2.0, 4.0)  # um, every length of the start at a grid point
GENERATOR = "tests/model_figures.py"


def build_tables(folder, workers=2):
    tables.build(lengths=LENGTHS, corners=("tt",), temperatures=(27.0,), out=folder, workers=workers, progress=False)
    return folder


def tt_model(table_folder, runs):
    """The model of the start at tt and 27 C, with the passives of tt at nominal resistors and capacitors only."""
    start = sizing.load(START)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(model, "PROCESSES", ("tt",))
        patch.setattr(model, "PASSIVES", ("nom",))
        passives = model.measure_passives(start, runs)
    return start, model.Model(model.Lookups(table_folder, start["finger"]), passives, size.read_first())


def figures(table_folder, runs):
    start, tt_model_ = tt_model(table_folder, runs)
    tt = model.corner_of(size.conditions_by_name(("tt",))[0])
    state = tt_model_.bias(start, tt)
    side = model.solve_side(start, tt_model_.lookups, state, 0.0, start["bench"]["vcm"])
    found = {
        "bias": {"reference_ua": state.reference * 1e6, "nb_v": state.nb, "pb_v": state.pb, "vbcm_v": state.vbcm,
                 "vbnc_v": state.vbnc, "vicm_v": state.vicm, "vbpc_v": state.vbpc, "start_ua": state.start * 1e6,
                 "bias_current_ua": state.bias_current * 1e6},
        "side": {"tail_node_v": side.tail_node, "dn_v": side.dn, "sn_v": side.sn, "tail_ua": side.tail.id * 1e6,
                 "pair_gm_us": side.pair.gm * 1e6, "pcas_margin_mv": side.pcas.margin * 1e3},
    }
    for dcm in model.DCM:
        item = tt_model_.figures(start, tt, dcm)
        found[f"evaluation_dcm_{dcm * 1e3:.0f}mv".replace("-", "minus_")] = {
            "gain_db": item.gain_db, "ugf_mhz": item.ugf / 1e6, "phase_margin_deg": item.phase_margin,
            "settling_pct": item.settling, "supply_ua": item.supply * 1e6, "halved_ugf_mhz": item.halved_ugf / 1e6}
    worst = model.least(tt_model_.headroom(start, [tt]))
    found["headroom"] = {"least_margin_mv": worst.margin * 1e3}
    placed = tt_model_.place(start, [tt])
    found["placement"] = {"vcm_v": placed["bench"]["vcm"],
                          **{f"{name}_segments": placed["resistor"][name]["segments"] for name in model.SHIFTS.values()}}
    return found


def render(found):
    lines = [f"# Written by {GENERATOR} from tests/cases/refine_start.toml and tables of tt at 27 C at "
             f"{', '.join(f'{value:g}' for value in LENGTHS)} um. Do not edit."]
    for group, values in found.items():
        lines += ["", f"[{group}]"]
        lines += [f"{name} = {value!r}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as folder:
        found = figures(build_tables(Path(folder) / "gmid"), Path(folder) / "runs")
    FIGURES.write_text(render(found))
    print(f"wrote {FIGURES}")
