import math
import shutil
import tomllib

import numpy as np
import pytest
from scipy.optimize import brentq

import model_figures
from spuds import model, size
from spuds.errors import InputError

TT = model.corner_of(size.conditions_by_name(("tt",))[0])


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    # About 10 s on two cores: 12 decks, the three devices at every length of the start, tt, 27 C
    return model_figures.build_tables(tmp_path_factory.mktemp("gmid"))


@pytest.fixture(scope="module")
def held(small, tmp_path_factory):
    return model_figures.tt_model(small, tmp_path_factory.mktemp("passives"))


# ROOTS

FUNCTIONS = [(lambda x: x ** 3 - 2, 0.0, 3.0), (lambda x: math.cos(x) - x, 0.0, 1.0), (lambda x: math.exp(x) - 5, -1.0, 4.0),
             (lambda x: 1e-3 - math.exp(-x), 0.0, 20.0), (lambda x: (x - 0.3) ** 5, 0.0, 1.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_roots_step_each_bracket_as_brentq_does(order):
    cases = FUNCTIONS[::order]
    # Each function takes a plain float, as brentq gives it, because numpy's power may differ from C's in the last bit.
    found = model.roots(lambda x, index: np.array([cases[item][0](float(value)) for value, item in zip(x, index)]),
                        [low for _, low, _ in cases], [high for _, _, high in cases], 1e-6)
    for (function, low, high), root in zip(cases, found):
        assert root == brentq(function, low, high, xtol=1e-6)


def test_roots_refuse_a_bracket_that_does_not_close_in_its_steps():
    with pytest.raises(model.SizeError, match="did not converge in 3 steps"):
        model.roots(lambda x, index: x ** 3 - 2, [0.0], [3.0], 1e-12, steps=3)


# GRID AGAINST THE TABLE'S OWN INTERPOLATOR

@pytest.mark.parametrize("device, l", [("nfet_01v8", 0.7), ("pfet_01v8", 1.1), ("pfet_01v8_lvt", 3.0)])
def test_a_batch_reads_as_the_table_reads_each_point(small, device, l):
    lookups = model.Lookups(small)
    table = lookups.table(device, "tt", 27.0)
    draw = np.random.default_rng(7)
    count = 25
    vgs, vds, vsb = (draw.uniform(table.axes[axis][0], table.axes[axis][-1], count) for axis in ("vgs", "vds", "vsb"))
    points = model.Points([TT] * count)
    grid = lookups.grid(device, l, points)
    read = grid.read(points, vgs, vds, vsb)
    curves = grid.curves(points, vds, vsb)
    for index in range(count):
        expected = table.point(l, vgs[index], vds[index], vsb[index])
        for name in model.READ:
            assert read[name][index] == pytest.approx(expected[name], rel=1e-9, abs=1e-30), (name, index)
        assert np.exp(curves[index]) == pytest.approx(table.currents(l, vds[index], vsb[index]), rel=1e-9)


def test_a_point_past_an_axis_is_refused_as_the_table_refuses_it(small):
    lookups = model.Lookups(small)
    with pytest.raises(InputError, match="vgs: 2.5 V is outside the swept"):
        lookups.current("nfet_01v8", "tt", 27.0, 0.7, 1, 2.5, 0.5)
    with pytest.raises(InputError, match="l: 0.5 um is outside the swept 0.7 to 4 um"):
        lookups.current("nfet_01v8", "tt", 27.0, 0.5, 1, 0.7, 0.5)


# FIGURES OF THE START AT TT

def test_the_model_holds_its_figures_of_the_start(small, tmp_path):
    committed = tomllib.loads(model_figures.FIGURES.read_text())
    assert model_figures.FIGURES.read_text().startswith(f"# Written by {model_figures.GENERATOR} ")
    found = model_figures.figures(small, tmp_path / "runs")
    assert set(found) == set(committed)
    for group, values in committed.items():
        assert set(found[group]) == set(values), group
        for name, value in values.items():
            if isinstance(value, int):
                assert found[group][name] == value, (group, name)
            else:
                assert found[group][name] == pytest.approx(value, rel=1e-6), (group, name)


# PLACEMENT

def swung(held, swing):
    start, tt_model = held
    return model.Model(tt_model.lookups, tt_model.passives, {**tt_model.first, "range_v": swing})


def test_a_sizing_1_mv_inside_the_window_is_placed_and_1_mv_outside_is_refused(held):
    # At tt the window closes between the output bound 0.4 V + swing and the PMOS cascode's ceiling, so the swing
    # that closes it is found, and the window is opened and closed by 1 mV about it.
    start, tt_model = held

    def width(swing):
        try:
            placed = swung(held, swing).place(start, [TT])
        except model.NoRoom as error:
            return -error.shortfall
        found = swung(held, swing).window(model.changed(placed, bench={"vcm": start["bench"]["vcm"]}), [TT])
        return found.highest - found.lowest

    closing = brentq(width, 0.2, 0.45, xtol=1e-8)
    inside, outside = closing - 0.0005, closing + 0.0005
    assert width(inside) == pytest.approx(0.001, rel=0.2)
    assert swung(held, inside).place(start, [TT])["bench"]["vcm"] > 0
    with pytest.raises(model.NoRoom, match="vcm: the output swing of .* mV a side leaves no room") as refused:
        swung(held, outside).place(start, [TT])
    assert refused.value.shortfall == pytest.approx(0.001, rel=0.2)


@pytest.mark.parametrize("damage, words", [("missing", "does not exist; spuds tables writes it"),
                                           ("garbled", "is truncated or not a table")])
def test_a_missing_or_garbled_table_fails_placement_with_its_name(held, small, tmp_path, damage, words):
    start, tt_model = held
    shutil.copytree(small, tmp_path / "gmid", ignore=shutil.ignore_patterns("runs"))
    path = tmp_path / "gmid" / "pfet_01v8_lvt-tt-27C.npz"
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:2000])
    broken = model.Model(model.Lookups(tmp_path / "gmid", start["finger"]), tt_model.passives, tt_model.first)
    with pytest.raises(InputError, match=words) as error:
        broken.place(start, [TT])
    assert error.value.path == str(path)


def test_placement_of_every_headroom_corner_agrees_with_one_corner_at_a_time(held):
    # The batch steps each point until it settles alone, so a corner reads the same in a batch of two as on its own.
    start, tt_model = held
    corners = [corner for corner in model.headroom_corners() if corner.process == "tt" and corner.temperature == 27.0
               and corner.passives == "nom"]
    batch = tt_model.headroom(start, corners)
    alone = [item for corner in corners for item in tt_model.headroom(start, [corner])]
    assert [(item.corner, item.device, item.dcm) for item in batch] == [(item.corner, item.device, item.dcm) for item in alone]
    assert [item.margin for item in batch] == pytest.approx([item.margin for item in alone], rel=1e-12, abs=1e-15)
