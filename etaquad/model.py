import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import deck
from .runlog import MeasurementError, read_values

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K

# V1 - V2 of the pair run, one level a microsecond from the release of the gates at 4 us
LEVELS = (0, 0.05, -0.05, 0.1, -0.1, 0.15, -0.15, 0.2, -0.2, 0.25, -0.25, 0.3, -0.3,
          0.4, -0.4, 0.5, -0.5, 0.6, -0.6, 0)
LEVEL_START = 4e-6
LEVEL_LENGTH = 1e-6
LEVEL_READ = 0.4e-6
PAIR_COLUMNS = ("diff", "ipair", "ireplica", "iout", "sa", "sb", "fg1", "fg2")

STEP_TIME = 2.0002e-6
STEP_CURRENT = 1e-6

# fit quality: largest error of the pair current against its largest value
FIT_TOLERANCE = 0.05


# RECORDS

def read_record(path, columns):
    """A wrdata record as one time axis and a dict of columns; every line must hold every column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{line.strip()[:60]}' is not a row of numbers") from None
        if len(values) != 2 * len(columns) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: expected {2 * len(columns)} finite numbers, got {len(values)}")
        rows.append(values)
    if len(rows) < 10:
        raise MeasurementError(f"{path}: {len(rows)} rows, too short for a record")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def level_means(time, columns):
    """Each column's mean over the read window of every level of the staircase."""
    means = {name: [] for name in columns}
    for index in range(len(LEVELS)):
        stop = LEVEL_START + (index + 1) * LEVEL_LENGTH
        for name, values in columns.items():
            means[name].append(window_mean(time, values, stop - LEVEL_READ, stop))
    means = {name: np.array(values) for name, values in means.items()}
    if np.max(np.abs(means["diff"] - np.array(LEVELS))) > 1e-3:
        raise MeasurementError("the record's input levels are not the staircase of the pair run")
    return means


# SQUARER

def device_current(overdrive, beta, slope, theta, thermal):
    """One pair device: EKV interpolation of (beta/2) w^2, with mobility reduction by theta."""
    x = overdrive / (2 * slope * thermal)
    u = 2 * slope * thermal * np.logaddexp(0, x)
    return 0.5 * beta * u**2 / (1 + theta * u)


def pair_current(diff, beta, k_eq, slope, theta, vbias, thermal):
    return (device_current(k_eq * diff + vbias, beta, slope, theta, thermal)
            + device_current(-k_eq * diff + vbias, beta, slope, theta, thermal))


def slope_of(x, y):
    return float(np.polyfit(x, y, 1)[0])


def fit_pair(diff, ipair, gate_slope, source_slope, thermal):
    """beta, k_eq, slope factor, theta and the bias overdrive from the pair's current at each level.

    The current fixes beta*k_eq^2, theta*k_eq, n*UT/k_eq and the bias. k_eq comes from the nodes: the gate
    difference moves by gate_slope and the follower difference by source_slope per volt of V1 - V2, and a source
    acts n times as strongly as a gate, so k_eq = (gate_slope + n*source_slope)/2.
    """
    diff = np.asarray(diff, float)
    ipair = np.asarray(ipair, float)
    if diff.size < 8 or np.ptp(diff) < 0.5:
        raise MeasurementError("the pair run spans too few levels for a fit")
    scale = np.max(np.abs(ipair))
    if scale <= 0 or np.min(ipair) < -0.01 * scale:
        raise MeasurementError("the pair current is not positive at every level")

    def k_eq_of(slope):
        return 0.5 * (gate_slope + slope * source_slope)

    def model(p):
        beta, slope, theta, vbias = p
        return pair_current(diff, beta, k_eq_of(slope), slope, theta, vbias, thermal)

    def residual(p):
        return (model(p) - ipair) / (np.abs(ipair) + 0.02 * scale)

    k_start = k_eq_of(1.3)
    if k_start <= 0:
        raise MeasurementError(f"gate slope {gate_slope:g} and source slope {source_slope:g} give no positive k_eq")
    widest = np.argmax(np.abs(diff))
    beta_start = 2 * ipair[widest] / (k_start * diff[widest])**2
    start = [beta_start, 1.3, 0.1, 0.0]
    result = least_squares(residual, start, bounds=([0, 1.0, 0, -0.3], [np.inf, 3.0, 10, 0.3]),
                           x_scale=[beta_start, 0.1, 0.1, 0.01], max_nfev=2000)
    if not result.success:
        raise MeasurementError(f"the square-law fit did not converge: {result.message}")
    beta, slope, theta, vbias = result.x
    error = float(np.max(np.abs(model(result.x) - ipair)) / scale)
    if error > FIT_TOLERANCE:
        raise MeasurementError(f"the square-law fit leaves {100 * error:.1f}% of the largest current")
    return {"beta": float(beta), "keq": float(k_eq_of(slope)), "nslope": float(slope), "theta": float(theta),
            "vbias": float(vbias), "fit_error": error}


# AVERAGER

def fit_pole(time, vout, step_time=STEP_TIME, current=STEP_CURRENT):
    """Resistance and time constant of the averager from its response to a current step."""
    before = time < step_time
    after = time > step_time
    if before.sum() < 3 or after.sum() < 20:
        raise MeasurementError("the averager record holds too little before or after the step")
    start = float(np.mean(vout[before]))
    t = time[after] - step_time
    v = vout[after] - start
    final = float(v[-1])
    if final <= 0:
        raise MeasurementError(f"the averager moved by {final:g} V on a positive current step")
    crossing = np.argmax(v >= (1 - math.exp(-1)) * final)
    if crossing == 0:
        raise MeasurementError("the averager record never reaches 63% of its last value")
    tau_start = float(t[crossing])

    def residual(p):
        level, tau = p
        return (level * (1 - np.exp(-t / tau)) - v) / final

    result = least_squares(residual, [final, tau_start], bounds=([0, 1e-9], [np.inf, 1.0]))
    level, tau = result.x
    if not result.success or t[-1] < 5 * tau:
        raise MeasurementError(f"the pole fit failed or the record ends within 5 tau ({tau:g} s)")
    return {"rout": float(level / current), "tau": float(tau)}


# MODEL

PARAMETERS = ("beta", "keq", "nslope", "theta", "vbias", "kmirror", "rout", "voffset", "tau")


def model_card(params, name="etaquad_fit"):
    missing = [key for key in PARAMETERS if key not in params]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    values = " ".join(f"{key}={params[key]:.8g}" for key in PARAMETERS)
    return f".model {name} etaquad_model {values}"


def compile_model(folder):
    target = (folder / "etaquad.osdi").resolve()
    try:
        done = subprocess.run(["openvaf", str(deck.ROOT / "model/etaquad.va"), "-o", str(target)],
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("openvaf is not installed") from None
    if done.returncode != 0 or not target.is_file():
        raise MeasurementError(f"OpenVAF failed: {done.stderr.strip()[-400:]}")
    return target


def corner_lines():
    """The corner's temperature and supply from the sign-off header, without the kit's models."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temperature = re.search(r"(?m)^\.temp\s+(\S+)", text)
    supply = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
    if not (temperature and supply):
        raise MeasurementError("the sign-off header gives no temperature or vdd")
    return float(temperature[1]), float(supply[1])


def model_deck(folder, osdi, params, temperature, supply, amplitude=0.3, frequency=10e6, name="model"):
    """A deck of the model alone in normal mode, read over whole periods after 10 tau."""
    periods = max(1, round(5e-6 * frequency))
    window = periods / frequency
    stop = 10 * params["tau"] + window
    lines = [
        f"{name}: the fitted model, {1000 * amplitude:g} mV peak at {frequency:g} Hz",
        f".temp {temperature}",
        f".param vdd={supply}",
        model_card(params),
        "Vdd vdd 0 {vdd}",
        "Voutref outref 0 0.3",
        f"Bsrcp srcp 0 V = {{vdd/2}} + {0.5 * amplitude}*sin(2*pi*{frequency}*time)",
        f"Bsrcn srcn 0 V = {{vdd/2}} - {0.5 * amplitude}*sin(2*pi*{frequency}*time)",
        "Rinp srcp inp 1k",
        "Rinn srcn inn 1k",
        "Vatbp atbp 0 {vdd/2}",
        "Vatbn atbn 0 {vdd/2}",
        "Vsel_norm sel_norm 0 {vdd}",
        "Vlow low 0 0",
        "Ratout atout 0 10meg",
        "Ratref atref 0 10meg",
        "N1 vdd 0 inp inn atbp atbn out outref atout atref low low low low low sel_norm low etaquad_fit",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "save out outref",
        f"tran {min(2e-9, 0.02 / frequency):g} {stop:g} 0 {min(10e-9, 0.02 / frequency):g}",
        "let vo = v(out) - v(outref)",
        f"meas tran omodel_v avg vo from={stop - window:g} to={stop:g}",
        "print omodel_v",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(folder, osdi, params, temperature, supply, amplitude=0.3, frequency=10e6, name="model"):
    path = model_deck(folder, osdi, params, temperature, supply, amplitude, frequency, name)
    log = deck.finish(path, deck.start(path))
    return read_values(log, ["omodel_v"])["omodel_v"][-1]


# FIT FROM BLOCK RUNS

def squarer_params(folder, temperature):
    """The squarer's parameters and the mirror's ratio from the pair run's record."""
    time, columns = read_record(folder / "pair.dat", PAIR_COLUMNS)
    means = level_means(time, columns)
    gate_slope = slope_of(means["diff"], means["fg1"] - means["fg2"])
    source_slope = slope_of(means["diff"], means["sa"] - means["sb"])
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    params = fit_pair(means["diff"], means["ipair"], gate_slope, source_slope, thermal)
    params["kmirror"] = slope_of(means["ipair"] - means["ireplica"], means["iout"])
    if params["kmirror"] <= 0:
        raise MeasurementError(f"the mirror's ratio reads {params['kmirror']:g}, not positive")
    return params


def fit(folder, temperature, runs=("pair", "averager", "detector")):
    """Runs the blocks at the corner and returns the model's parameters and the detector's output at 300 mV."""
    deck.link_sequencer(folder)
    paths = {name: deck.write(folder, name, f"benches/model/{name}.sp") for name in runs}
    processes = {name: deck.start(path) for name, path in paths.items()}
    logs = {name: deck.finish(paths[name], process) for name, process in processes.items()}

    params = squarer_params(folder, temperature)
    if "averager" not in runs:
        return params, None
    time, columns = read_record(folder / "averager.dat", ("vout",))
    params.update(fit_pole(time, columns["vout"]))

    outputs = read_values(logs["detector"], ["ozero_v", "otone_v"])
    params["voffset"] = outputs["ozero_v"][-1]
    return params, outputs["otone_v"][-1]


def print_squarer(params):
    print(f"beta_ua_v2 = {1e6 * params['beta']:.6g}")
    print(f"k_eq = {params['keq']:.6g}")
    print(f"n_slope = {params['nslope']:.6g}")
    print(f"theta_per_v = {params['theta']:.6g}")
    print(f"vbias_mv = {1e3 * params['vbias']:.6g}")
    print(f"kmirror = {params['kmirror']:.6g}")
    print(f"fit_error_pct = {100 * params['fit_error']:.6g}")


def agree_db(model_volts, detector_volts):
    if model_volts <= 0 or detector_volts <= 0:
        raise MeasurementError(f"model {model_volts:g} V against transistors {detector_volts:g} V: both must be positive")
    return 20 * math.log10(model_volts / detector_volts)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # "pair" runs the pair's block run alone, for the rows on k_eq and the mirror's ratio
    pair_only = sys.argv[1:] == ["pair"]
    try:
        temperature, supply = corner_lines()
        if pair_only:
            params, _ = fit(folder, temperature, runs=("pair",))
            print_squarer(params)
            return
        osdi = compile_model(folder)
        params, detector = fit(folder, temperature)
        params.update(temperature=temperature, vdd=supply)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        (folder / "params.inc").write_text(model_card(params) + "\n")
        model = run_model(folder, osdi, params, temperature, supply)
        agreement = agree_db(model, detector)
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    print_squarer(params)
    print(f"rout_kohm = {1e-3 * params['rout']:.6g}")
    print(f"voffset_mv = {1e3 * params['voffset']:.6g}")
    print(f"pole_khz = {1e-3 / (2 * math.pi * params['tau']):.6g}")
    print(f"detector_mv = {1e3 * detector:.6g}")
    print(f"model_mv = {1e3 * model:.6g}")
    print(f"agree_db = {agreement:.6g}")


if __name__ == "__main__":
    main()
