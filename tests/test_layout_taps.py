import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REACH = 2800  # 14 um in internal units


@pytest.fixture
def tcl(tmp_path):
    """Runs lines after the drawing procedures in tclsh, which exits 1 on an error in a script file."""
    def run(lines):
        script = tmp_path / "script.tcl"
        script.write_text(f"source {ROOT / 'layout' / 'draw.tcl'}\n{lines}\n")
        return subprocess.run(["tclsh", str(script)], cwd=tmp_path, capture_output=True, text=True)
    return run


@pytest.fixture
def taps_reach(tcl):
    def run(spans, below, above):
        spans = " ".join(f"{{{low} {high}}}" for low, high in spans)
        done = tcl(f"puts [taps_reach {{{spans}}} {below} {above}]")
        assert done.returncode == 0, done.stderr
        assert done.stdout.strip() in ("0", "1"), done.stdout
        return done.stdout.strip() == "1"
    return run


def test_reach_in_the_layout(tcl):
    assert tcl("puts $route(tap_reach)").stdout.strip() == str(REACH)


# REACH FROM BELOW AND FROM ABOVE
@pytest.mark.parametrize("high, reached", [(REACH, True), (REACH + 1, False)])
def test_from_below(taps_reach, high, reached):
    assert taps_reach([(100, high)], 0, 100_000) is reached


@pytest.mark.parametrize("low, reached", [(10_000 - REACH, True), (10_000 - REACH - 1, False)])
def test_from_above(taps_reach, low, reached):
    assert taps_reach([(low, 9_900)], -100_000, 10_000) is reached


# A span between two taps, reached half from each
@pytest.mark.parametrize("above, reached", [(2 * REACH, True), (2 * REACH + 1, False)])
def test_from_both(taps_reach, above, reached):
    assert taps_reach([(100, above - 100)], 0, above) is reached


# One span out of reach beside a reached one, in either order
@pytest.mark.parametrize("spans", [[(100, 500), (6_000, 6_100)], [(6_000, 6_100), (100, 500)]])
def test_one_span_out_of_reach(taps_reach, spans):
    assert not taps_reach(spans, 0, 20_000)
    assert taps_reach([(100, 500)], 0, 20_000)


def test_no_diffusion_is_reached(taps_reach):
    assert taps_reach([], 0, 100_000)


@pytest.mark.parametrize("spans", ["{{100}}", "{{100 x}}", "{{100 200} {300}}"])
def test_garbled_spans_fail(tcl, spans):
    done = tcl(f"puts [taps_reach {spans} 0 100000]")
    assert done.returncode == 1 and "taps_reach" in done.stderr, done.stdout + done.stderr
