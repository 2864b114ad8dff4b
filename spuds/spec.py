import math
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from . import files
from . import loop as model
from .errors import InputError, known_keys, read_toml, shown
from .sizes import OUTPUT_WINDOW

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
RANGE_STEP = 0.005  # V, output ranges are rounded up to it
LEAST_SUPPLY = 1.71  # V, the specification's

MODULATOR = "design/modulator.toml"
INTEGRATORS = "design/integrators.toml"


# SETTLING AND SLEWING

def time_constant(beta, fu):
    """Closed-loop time constant of an integrator whose OTA crosses unity gain at fu."""
    return 1 / (2 * math.pi * beta * fu)


def kick_ratio(ci, inputs, cin, co):
    """Jump of the output against its final step when the input capacitors' bottom plates switch, before the OTA
    answers: charge is shared through Ci, so the output first moves the wrong way, by Ci^2/((Cs + Cin)(Ci + Co) + Ci Co)
    of the step, where Co is the load on the output beside Ci."""
    return ci * ci / ((inputs + cin) * (ci + co) + ci * co)


def linear_error(tau, time, kick):
    """Error against the step after linear settling from the jump."""
    return (1 + kick) * math.exp(-time / tau)


def fu_min(beta, time, error, kick):
    """Least unity-gain frequency for linear settling from the jump to the error in the time."""
    return math.log((1 + kick) / error) / (2 * math.pi * beta * time)


def settle_time(slew, tau, kick, error):
    """Time to settle a unit step to the error, the output slewing at slew (in steps a second) while its distance
    to the final value exceeds slew*tau, then settling linearly. The distance starts at 1 + kick."""
    distance = 1 + kick
    if distance <= slew * tau:
        return tau * math.log(distance / error)
    return (distance - slew * tau) / slew + tau * math.log(slew * tau / error)


def linear_current(load, step, tau, kick):
    """Least tail current that never slews: the largest slope of the linear response, (1 + kick) step/tau.
    A differential step slews at I/CL with CL the load of one side."""
    return load * (1 + kick) * step / tau


def slewing_current(load, step, tau, kick, time, error):
    """Least tail current that still settles in the time when slewing is allowed."""
    linear = tau * math.log((1 + kick) / error)
    if linear > time * (1 + 1e-9):
        raise ValueError("the time constant alone does not settle in the time, so no current can")
    if linear >= time * (1 - 1e-9):
        # At fu_min itself only a step that never slews settles in time.
        return linear_current(load, step, tau, kick)
    fastest = (1 + kick) / tau
    if settle_time(fastest * 1e-6, tau, kick, error) <= time:
        raise ValueError("the step settles at a millionth of the linear slope, so the bound is not defined")
    slew = brentq(lambda slew: settle_time(slew, tau, kick, error) - time, fastest * 1e-6, fastest)
    return load * step * slew


def continuous_current(load, amplitude, coefficient):
    """Imin = CL Ain c of the Ghent thesis (section 5.1.3, eq. 5.9) for a sine into an integrator c/s."""
    return load * amplitude * coefficient


# FINITE GAIN

def gain_min(loop, quantizer, index, beta, rise_db):
    """Least DC gain of integrator index for which eq. 5.23 raises the in-band quantization noise by rise_db."""
    target = 10 ** (rise_db / 10)

    def excess(exponent):
        stages = [model.Stage()] * loop.order
        stages[index] = model.Stage(10 ** exponent, beta)
        return model.noise_rise(loop, quantizer, stages) - target

    if excess(0) <= 0:
        raise ValueError(f"integrator {index + 1} meets the noise rise even at unity gain")
    if excess(9) >= 0:
        raise ValueError(f"integrator {index + 1} misses the noise rise even at 180 dB")
    return 10 ** brentq(excess, 0, 9, xtol=1e-9)


def range_of(largest, margin):
    """Output range per side from the largest differential state, with the margin, rounded up to RANGE_STEP."""
    side = largest / 2 * (1 + margin)
    return math.ceil(side / RANGE_STEP - 1e-9) * RANGE_STEP


# MODULATOR FILE

@dataclass(frozen=True)
class Integrator:
    cs: float  # F, per side
    shared: bool  # Cs samples the sensor or state in phase 1 and the DAC level in phase 2


@dataclass(frozen=True)
class Modulator:
    loop: model.Loop
    integrators: tuple
    nonoverlap: float
    edge: float
    amplitude: float  # of full scale
    tone: float
    cin: float
    cc: float
    cr: float
    wiring: float
    quantizer_load: float
    mim_high: float
    settling_error: float
    noise_rise_db: float
    range_margin: float
    temperature: float
    periods: int
    seed: int
    source: str = MODULATOR


MODULATOR_KEYS = {
    "loop": ("a", "b", "quantizer_bits"),
    "clock": ("fs_hz", "osr", "nonoverlap_s", "edge_s"),
    "levels": ("fullscale_v", "input_amplitude", "tone_hz"),
    "integrator": ("cs_pf", "dac"),
    "estimate": ("cin_pf", "cc_pf", "cr_pf", "wiring_pf", "quantizer_pf", "mim_high"),
    "rules": ("settling_error_pct", "noise_rise_db", "range_margin_pct", "temperature_c"),
    "simulation": ("periods", "seed"),
}


def _section(path, data, name):
    """A table of the file, named with what stands in its place when it is not one."""
    if name not in data:
        raise InputError(path, name, "is missing")
    if not isinstance(data[name], dict):
        raise InputError(path, name, f"must be a table, not {shown(data[name])}")
    return data[name]


def _number(path, table, key, least=None, greatest=None, whole=False, name=None):
    """A number at a dotted key of a TOML table, named in errors as name or as the key."""
    name = name or key
    section, _, key = key.rpartition(".")
    data = table
    for part in section.split(".") if section else []:
        data = _section(path, data, part)
    if key not in data:
        raise InputError(path, name, "is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, name, f"must be a number, not {value!r}")
    if whole and not isinstance(value, int):
        raise InputError(path, name, f"must be a whole number, not {value!r}")
    if (least is not None and value < least) or (greatest is not None and value > greatest):
        if greatest is None:
            raise InputError(path, name, f"must be at least {least:g}, not {value!r}")
        if least is None:
            raise InputError(path, name, f"must be at most {greatest:g}, not {value!r}")
        raise InputError(path, name, f"must lie between {least:g} and {greatest:g}, not {value!r}")
    return value


def read(path=MODULATOR):
    """The modulator file, checked field by field."""
    path = Path(path)
    data = read_toml(path)
    known_keys(path, data, MODULATOR_KEYS)
    for name, keys in MODULATOR_KEYS.items():
        if isinstance(data.get(name), dict):
            known_keys(path, data[name], keys, f"{name}.")
        elif name == "integrator" and isinstance(data.get(name), list):
            for index, stage in enumerate(data[name]):
                if isinstance(stage, dict):
                    known_keys(path, stage, keys, f"integrator {index + 1}: ")

    loop = _section(path, data, "loop")
    coefficients = {}
    for key in ("a", "b"):
        values = loop.get(key)
        if not isinstance(values, list) or not values:
            raise InputError(path, f"loop.{key}", f"must be a list of coefficients, one for each integrator, not {values!r}")
        for index, value in enumerate(values):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= 4:
                raise InputError(path, f"loop.{key}[{index}]", f"must be a number above 0 and at most 4, not {value!r}")
        coefficients[key] = tuple(float(value) for value in values)
    if len(coefficients["a"]) != len(coefficients["b"]):
        raise InputError(path, "loop.b", f"has {len(coefficients['b'])} coefficients for {len(coefficients['a'])} integrators")
    if _number(path, data, "loop.quantizer_bits", whole=True) != 1:
        raise InputError(path, "loop.quantizer_bits", "must be 1, the only quantizer the model has")

    stages = data.get("integrator")
    if not isinstance(stages, list) or len(stages) != len(coefficients["a"]):
        raise InputError(path, "integrator", f"must be one [[integrator]] table for each of the {len(coefficients['a'])} "
                                             f"integrators, not {shown(stages)}")
    integrators = []
    for index, stage in enumerate(stages):
        if not isinstance(stage, dict):
            raise InputError(path, f"integrator {index + 1}", f"must be a table, not {shown(stage)}")
        cs = _number(path, stage, "cs_pf", 0.01, 100, name=f"integrator {index + 1}: cs_pf") * 1e-12
        dac = stage.get("dac")
        if dac not in ("shared", "separate"):
            raise InputError(path, f"integrator {index + 1}: dac", f"must be shared or separate, not {dac!r}")
        if dac == "shared" and coefficients["a"][index] != coefficients["b"][index]:
            raise InputError(path, f"integrator {index + 1}: dac", "can be shared only where a equals b")
        integrators.append(Integrator(cs, dac == "shared"))

    fs = _number(path, data, "clock.fs_hz", 1e3, 1e9)
    osr = _number(path, data, "clock.osr", 4, 4096, whole=True)
    fullscale = _number(path, data, "levels.fullscale_v", 0.01, 2)
    built = model.Loop(coefficients["a"], coefficients["b"], float(fs), osr, float(fullscale))
    modulator = Modulator(
        loop=built,
        integrators=tuple(integrators),
        nonoverlap=_number(path, data, "clock.nonoverlap_s", 0, 0.25 / fs),
        edge=_number(path, data, "clock.edge_s", 0, 0.05 / fs),
        amplitude=_number(path, data, "levels.input_amplitude", 0.01, 1),
        tone=_number(path, data, "levels.tone_hz", 0, fs / (2 * osr)),
        cin=_number(path, data, "estimate.cin_pf", 0, 10) * 1e-12,
        cc=_number(path, data, "estimate.cc_pf", 0, 10) * 1e-12,
        cr=_number(path, data, "estimate.cr_pf", 0, 10) * 1e-12,
        wiring=_number(path, data, "estimate.wiring_pf", 0, 10) * 1e-12,
        quantizer_load=_number(path, data, "estimate.quantizer_pf", 0, 10) * 1e-12,
        mim_high=_number(path, data, "estimate.mim_high", 1, 1.5),
        settling_error=_number(path, data, "rules.settling_error_pct", 1e-4, 10) / 100,
        noise_rise_db=_number(path, data, "rules.noise_rise_db", 0.001, 3),
        range_margin=_number(path, data, "rules.range_margin_pct", 0, 100) / 100,
        temperature=_number(path, data, "rules.temperature_c", -55, 150),
        periods=_number(path, data, "simulation.periods", 1024, 2 ** 22, whole=True),
        seed=_number(path, data, "simulation.seed", 0, 2 ** 32, whole=True),
        source=str(path),
    )
    try:
        model.tone_bin(built, modulator.tone, modulator.periods)
    except ValueError as error:
        raise InputError(path, "levels.tone_hz", str(error)) from None
    return modulator


# INTEGRATOR SPECIFICATIONS

def check_loop(modulator, quantizer, run):
    """Refuses a loop whose states run away or whose output ranges cannot swing on the least supply."""
    loop = modulator.loop
    ranges = [range_of(largest, modulator.range_margin) for largest in run.largest]
    widest = max(range(loop.order), key=lambda index: ranges[index])
    pole = max(abs(model.ntf_poles(loop, quantizer)), default=0.0)
    if pole >= 1 - 1e-9:
        raise InputError(modulator.source, "loop",
                         f"a = {list(loop.a)} and b = {list(loop.b)} put an NTF pole at |z| = {pole:.4g} with the "
                         f"quantizer gain {quantizer:.4g}, so the states run away: integrator {widest + 1} reaches "
                         f"{ranges[widest]:.4g} V per side")
    swing = (OUTPUT_WINDOW[1] - OUTPUT_WINDOW[0]) / 2
    for index, value in enumerate(ranges):
        if value > swing + 1e-9:
            raise InputError(modulator.source, f"integrator {index + 1}: range_v",
                             f"{value:.4g} V per side from the behavioural run of a = {list(loop.a)} and "
                             f"b = {list(loop.b)} at levels.input_amplitude = {modulator.amplitude:g} does not fit the "
                             f"{swing:.4g} V per side that an output can swing from {OUTPUT_WINDOW[0]:g} V to {OUTPUT_WINDOW[1]:g} V on the least supply of {LEAST_SUPPLY:g} V")


def derive(modulator):
    """The loop's figures and one dict of figures for each integrator, in the units their names give."""
    loop = modulator.loop
    quantizer, residual = model.quantizer_gain(loop)
    try:
        run = model.run(loop, modulator.amplitude * loop.dac, modulator.tone, modulator.periods, modulator.seed)
    except ValueError as error:
        raise InputError(modulator.source, "loop", f"the behavioural run of a = {list(loop.a)} and b = {list(loop.b)} "
                                                   f"fails: {error}") from None
    check_loop(modulator, quantizer, run)
    omega = model.band_grid(loop)
    paths = model.responses(loop, omega, quantizer)
    thermal = BOLTZMANN * (modulator.temperature + CELSIUS)
    signal = (modulator.amplitude * loop.dac) ** 2 / 2
    time = 1 / (2 * loop.fs) - modulator.nonoverlap

    integrators, total_noise = [], 0.0
    for index, stage in enumerate(modulator.integrators):
        a, b = loop.a[index], loop.b[index]
        cs = stage.cs
        ci = cs / a
        cdac = b * ci
        inputs = cs if stage.shared else cs + cdac
        last = index == loop.order - 1
        following = modulator.integrators[index + 1].cs if not last else 0.0
        beside = modulator.quantizer_load if last else 0.0

        # Phase 2 integrates, phase 1 holds the state while the next stage samples it.
        co_integration = modulator.cc + modulator.cr + modulator.wiring + beside
        beta_integration = ci / (ci + inputs + modulator.cin)
        beta_sampling = ci / (ci + modulator.cin)

        # The MIM capacitors scale at a capacitor corner, the OTA input and the wiring do not.
        def loads(mim):
            series_2 = ci * mim * (inputs * mim + modulator.cin) / (ci * mim + inputs * mim + modulator.cin)
            series_1 = ci * mim * modulator.cin / (ci * mim + modulator.cin)
            integration = series_2 + (modulator.cc + modulator.cr) * mim + modulator.wiring + beside
            sampling = series_1 + (modulator.cc + following) * mim + modulator.wiring + beside
            return integration, sampling

        load_integration, load_sampling = loads(1.0)
        high_integration, high_sampling = loads(modulator.mim_high)
        kick = kick_ratio(ci, inputs, modulator.cin, co_integration)

        previous = modulator.amplitude * loop.dac if index == 0 else run.largest[index - 1]
        step = a * previous + b * loop.dac
        fu_least = fu_min(beta_integration, time, modulator.settling_error, kick)
        fu_rule = 4 * loop.fs
        fu_target = max(fu_least, fu_rule)
        tau = time_constant(beta_integration, fu_target)
        try:
            gain = gain_min(loop, quantizer, index, beta_integration, modulator.noise_rise_db)
        except ValueError as error:
            field, value = (("clock.osr", loop.osr) if "unity gain" in str(error)
                            else ("rules.noise_rise_db", modulator.noise_rise_db))
            raise InputError(modulator.source, field, f"{error} with {field} = {value:g}, so no least gain follows") from None
        at_gain = model.Stage(gain, beta_integration)

        # kT/C: Cs and the DAC capacitor each sample once a period on each side, referred to the stage's input
        sampled = 2 * thermal / cs * (1 + (cs if stage.shared else cdac) / cs)
        referred = paths["noise"][index] / paths["stf"]
        noise = sampled * model.inband_power(referred, omega)
        total_noise += noise

        try:
            slewing = slewing_current(load_integration, step, tau, kick, time, modulator.settling_error)
        except ValueError as error:
            raise InputError(modulator.source, "rules.settling_error_pct",
                             f"integrator {index + 1}: {error} at {modulator.settling_error * 100:g} %") from None

        integrators.append({
            "index": index + 1,
            "a": a,
            "b": b,
            "cs_pf": cs * 1e12,
            "cdac_pf": cdac * 1e12,
            "ci_pf": ci * 1e12,
            "dac": "shared" if stage.shared else "separate",
            "cin_pf": modulator.cin * 1e12,
            "wiring_pf": modulator.wiring * 1e12,
            "beta_integration": beta_integration,
            "beta_sampling": beta_sampling,
            "load_integration_pf": load_integration * 1e12,
            "load_sampling_pf": load_sampling * 1e12,
            "load_integration_high_pf": high_integration * 1e12,
            "load_sampling_high_pf": high_sampling * 1e12,
            "largest_state_v": run.largest[index] / 2,
            "range_v": range_of(run.largest[index], modulator.range_margin),
            "step_v": step,
            "kick_ratio": kick,
            "gain_min": gain,
            "gain_min_db": 20 * math.log10(gain),
            "gain_error": 1 - at_gain.numerator,
            "pole_error": 1 - at_gain.pole,
            "settle_time_ns": time * 1e9,
            "fu_min_mhz": fu_least / 1e6,
            "fu_min_without_kick_mhz": fu_min(beta_integration, time, modulator.settling_error, 0) / 1e6,
            "fu_4fs_mhz": fu_rule / 1e6,
            "fu_target_mhz": fu_target / 1e6,
            "current_linear_ua": linear_current(load_integration, step, tau, kick) * 1e6,
            "current_slewing_ua": slewing * 1e6,
            "current_continuous_ua": continuous_current(load_integration, previous, a * loop.fs) * 1e6,
            "ktc_noise_uvrms": math.sqrt(noise) * 1e6,
            "snr_db": 10 * math.log10(signal / noise),
        })

    summary = {
        "order": loop.order,
        "fs_hz": loop.fs,
        "osr": loop.osr,
        "nonoverlap_ns": modulator.nonoverlap * 1e9,
        "edge_ns": modulator.edge * 1e9,
        "fullscale_v": loop.dac,
        "quantizer_gain": quantizer,
        "ntf_residual": residual,
        "band_hz": loop.fs / (2 * loop.osr),
        "tone_hz": model.tone_bin(loop, modulator.tone, modulator.periods) * loop.fs / modulator.periods,
        "amplitude_v": modulator.amplitude * loop.dac,
        "sqnr_db": run.sqnr_db,
        "textbook_sqnr_db": model.textbook_sqnr(modulator.amplitude * loop.dac, loop.dac, loop.osr) if loop.order == 2 else None,
        "ktc_noise_uvrms": math.sqrt(total_noise) * 1e6,
        "snr_db": 10 * math.log10(signal / total_noise),
    }
    return summary, integrators


# WRITERS

SUMMARY_FIELDS = ("order", "fs_hz", "osr", "nonoverlap_ns", "edge_ns", "fullscale_v", "quantizer_gain", "ntf_residual",
                  "band_hz", "tone_hz", "amplitude_v", "sqnr_db", "textbook_sqnr_db", "ktc_noise_uvrms", "snr_db")
INTEGRATOR_FIELDS = ("index", "a", "b", "cs_pf", "cdac_pf", "ci_pf", "dac", "cin_pf", "wiring_pf", "beta_integration",
                     "beta_sampling", "load_integration_pf", "load_sampling_pf", "load_integration_high_pf",
                     "load_sampling_high_pf", "largest_state_v", "range_v", "step_v", "kick_ratio", "gain_min",
                     "gain_min_db", "gain_error", "pole_error", "settle_time_ns", "fu_min_mhz", "fu_min_without_kick_mhz",
                     "fu_4fs_mhz", "fu_target_mhz", "current_linear_ua", "current_slewing_ua", "current_continuous_ua",
                     "ktc_noise_uvrms", "snr_db")

# Fields that the readers rely on, with the bounds of the modulator file. None marks a value that must be above 0.
LOOP_KEYS = {"fs_hz": (1e3, 1e9), "nonoverlap_ns": (0, None), "edge_ns": (0, None), "fullscale_v": (0.01, 2),
             "amplitude_v": (None, 2)}
INTEGRATOR_KEYS = {"a": (None, 4), "b": (None, 4), "cs_pf": (0.01, 100), "cdac_pf": (None, None), "ci_pf": (None, None),
                   "cin_pf": (0, 10), "wiring_pf": (0, 10), "range_v": (None, None), "step_v": (None, None),
                   "beta_integration": (None, 1), "beta_sampling": (None, 1), "current_slewing_ua": (None, None),
                   "current_linear_ua": (None, None)}

# Significant figures of each written value, enough to catch a change and few enough to be stable across machines
FIGURES = 6

UNITS = {
    "a": "", "b": "", "cs_pf": "per side, as every capacitor here", "cdac_pf": "", "ci_pf": "", "dac": "",
    "cin_pf": "OTA input, estimate", "wiring_pf": "estimate",
    "fs_hz": "", "osr": "", "nonoverlap_ns": "", "edge_ns": "bench clocks", "fullscale_v": "differential, the DAC level",
    "beta_integration": "phase 2, Ci/(Ci + Cs + Cin)",
    "beta_sampling": "phase 1, Ci/(Ci + Cin)",
    "load_integration_pf": "per side, Ci in series with Cs + Cin, CMFB and wiring",
    "load_sampling_pf": "per side, the next stage's Cs on the output",
    "load_integration_high_pf": "MIM capacitors at cap high",
    "load_sampling_high_pf": "MIM capacitors at cap high",
    "largest_state_v": "per side, behavioural run at the input amplitude",
    "range_v": "per side, largest state plus the margin, rounded up to 5 mV",
    "step_v": "differential, a times the largest input plus b times the DAC level",
    "kick_ratio": "opposite jump of the output against the step, phase 2",
    "gain_min": "eq. 5.23 of the Ocampo dissertation, in-band noise rise as set",
    "gain_min_db": "",
    "gain_error": "1 - epsilon_n at gain_min",
    "pole_error": "1 - epsilon_d at gain_min",
    "settle_time_ns": "half a period less the non-overlap",
    "fu_min_mhz": "linear settling from the jump to the settling error",
    "fu_min_without_kick_mhz": "the same from the step alone",
    "fu_4fs_mhz": "the rule of four times the clock",
    "fu_target_mhz": "the larger of fu_min and 4 fs, where the currents are taken",
    "current_linear_ua": "tail current that never slews",
    "current_slewing_ua": "least tail current that slews and still settles",
    "current_continuous_ua": "CL Ain c, eq. 5.9 of the Ghent thesis",
    "ktc_noise_uvrms": "in band, referred to the modulator input",
    "snr_db": "against the input amplitude, kT/C noise alone",
    "order": "", "quantizer_gain": "NTF poles at the origin",
    "ntf_residual": "0 when they all are",
    "band_hz": "", "tone_hz": "coherent with the periods",
    "amplitude_v": "differential peak",
    "sqnr_db": "behavioural run, ideal integrators",
    "textbook_sqnr_db": "ideal second-order loop, quantizer step twice the DAC level",
}


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    text = f"{float(value):.{FIGURES}g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def _lines(values):
    lines = []
    for key, value in values.items():
        if value is None:
            continue
        note = UNITS.get(key, "")
        lines.append(f"{key} = {_value(value)}" + (f" # {note}" if note else ""))
    return lines


def render(summary, integrators, command="spuds spec", source=MODULATOR):
    lines = [f"# Written by {command} from {source}. Do not edit.", "", "[loop]", *_lines(summary)]
    for values in integrators:
        lines += ["", "[[integrator]]", *_lines(values)]
    return "\n".join(lines) + "\n"


def write(source=MODULATOR, out=INTEGRATORS, command="spuds spec"):
    """Reads the modulator file and writes the integrator specifications. Nothing is written on an error."""
    files.check_apart([(out, "--out", "file")], [(source, "--modulator")])
    modulator = read(source)
    files.check(out)
    summary, integrators = derive(modulator)
    files.write_all([(out, render(summary, integrators, command, source), "--out")], inputs=[source])
    return summary, integrators


# INTEGRATOR FILE

def load(path=INTEGRATORS):
    """The integrator specifications as written by spuds spec: the [loop] table and one table for each integrator."""
    path = Path(path)
    data = read_toml(path, "does not exist, run spuds spec")
    known_keys(path, data, ("loop", "integrator"))
    summary = _section(path, data, "loop")
    integrators = data.get("integrator")
    if not isinstance(integrators, list) or not integrators:
        raise InputError(path, "integrator", f"holds no [[integrator]] table, found {shown(integrators)}")
    known_keys(path, summary, SUMMARY_FIELDS, "loop.")
    for key, bounds in LOOP_KEYS.items():
        _bounded(path, summary, key, bounds, f"loop.{key}")
    _number(path, data, "loop.osr", 4, 4096, whole=True)
    order = _number(path, data, "loop.order", 1, 8, whole=True)
    if order != len(integrators):
        raise InputError(path, "loop.order", f"is {order}, but the file holds {len(integrators)} [[integrator]] tables")
    for index, table in enumerate(integrators):
        if not isinstance(table, dict):
            raise InputError(path, f"integrator {index + 1}", f"must be a table, not {shown(table)}")
        known_keys(path, table, INTEGRATOR_FIELDS, f"integrator {index + 1}: ")
        if not is_index(table.get("index"), index + 1):
            raise InputError(path, f"integrator {index + 1}: index", f"must be {index + 1}, not {table.get('index')!r}")
        if table.get("dac") not in ("shared", "separate"):
            raise InputError(path, f"integrator {index + 1}: dac", f"must be shared or separate, not {table.get('dac')!r}")
        for key, bounds in INTEGRATOR_KEYS.items():
            _bounded(path, table, key, bounds, f"integrator {index + 1}: {key}")
        if table["current_linear_ua"] < table["current_slewing_ua"]:
            raise InputError(path, f"integrator {index + 1}: current_linear_ua",
                             f"{table['current_linear_ua']!r} uA is below current_slewing_ua = {table['current_slewing_ua']!r} uA, "
                             "but a tail that never slews carries at least the least current that slews")
    return summary, integrators


def is_index(value, index):
    return isinstance(value, int) and not isinstance(value, bool) and value == index


def _bounded(path, table, key, bounds, name):
    least, greatest = bounds
    value = _number(path, table, key, least, greatest, name=name)
    if least is None and value <= 0:
        raise InputError(path, name, f"must be above 0, not {value!r}")
    return value
