"""Command bench of the model: block simulations, the fit, and the transistors it is judged against."""

import json
import math
import os
import re
import string
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import hfs_model
import measure

ROOT = os.getcwd()
DECKS = os.path.join(HERE, "decks")
TOP_NETLIST = "analog/hfs_analog.spice"
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# ring alone: copy currents of the staircase, 45 to 100 uA sensed and the 50 uA reference
STAIRCASE_A = (4.5e-6, 5.5e-6, 7.5e-6, 10e-6)
RAMP_START_S = 3.6e-6             # release is done 3.5 us after en at 0.15 us, at ss_hot
FIRST_PLATEAU_S = 0.45e-6
PLATEAU_S = 0.3e-6
FREQUENCY_WINDOW_S = 0.2e-6

# ring held static
REST_COPY_A = 1.0e-6              # under the weakest bleeder at every corner
LOW_COPY_A = 1.6e-6
HIGH_COPY_A = 2.4e-6
TRIP_COPY_A = 2.0e-6
CLAMP_COPY_A = (10e-6, 40e-6)
HOLD_LOW = 0.15                   # capacitance ramp of out4, fractions of vdd
HOLD_HIGH = 0.5
STATIC_START_S = 3.4e-6
STATIC_FIRST_S = 1.0e-6
STATIC_PLATEAU_S = 0.6e-6
STATIC_WINDOW_S = 0.1e-6
SUPPLY_STEP_V = 0.12

# sense stage: sensed plateaus and their lengths, long since the loop settles slowly
# from a step, slowest at low current and ss_hot
SENSED_A = (15e-6, 20e-6, 30e-6, 50e-6, 75e-6, 100e-6)
SENSE_PLATEAU_S = (5.0e-6, 3.5e-6, 3.0e-6, 2.5e-6, 2.5e-6, 2.5e-6)
SUPPLY_SENSED_A = 20e-6
SENSE_WINDOW_S = 0.3e-6

# reference run and noise
REFERENCE_SENSED_A = 50e-6
REFERENCE_SETTLE_S = 1.2e-6
REFERENCE_SPAN_S = 0.4e-6
NOISE_SENSED_A = (45e-6, 100e-6)

# held-node configurations: (node held low, node held at v) for each measured stage
CONFIGURATIONS = {
    "a": {2: (1, 2), 4: (3, 4)},
    "b": {1: (5, 1), 3: (2, 3)},
    "c": {5: (4, 5)},
}


class BenchError(Exception):
    pass


class Deck(string.Template):
    delimiter = "@"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def kit_osdi(header):
    """The kit's compiled device models, beside the model libraries that the header names."""
    with open(header) as handle:
        for line in handle:
            match = re.match(r"\.lib\s+(\S+)/models/cornerMOSlv\.lib", line.strip())
            if match:
                folder = os.path.join(match.group(1), "osdi")
                files = [os.path.join(folder, name) for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
                missing = [path for path in files if not os.path.isfile(path)]
                if missing:
                    raise BenchError(f"kit model missing: {missing[0]}")
                return files
    raise BenchError(f"{header}: no MOS corner library")


def write_spiceinit(folder, header):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit_osdi(header)]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def pwl(points):
    """ngspice pwl text of (time, value) points, which must not run backwards."""
    for (earlier, _), (later, _) in zip(points, points[1:]):
        if later < earlier:
            raise BenchError(f"pwl runs backwards at {later:.4g} s")
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def render(name, fields):
    path = os.path.join(DECKS, f"{name}.sp")
    with open(path) as handle:
        try:
            return Deck(handle.read()).substitute(fields)
        except (KeyError, ValueError) as error:
            raise BenchError(f"{path}: field {error} not filled")


def run(folder, deck_name, fields, name=None):
    """Write deck `deck_name` with its fields into the run folder as `name` and simulate it."""
    name = name or deck_name
    return simulate(folder, name, render(deck_name, dict(fields, output=name)))


def simulate(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name} ({log})")
    with open(log, errors="replace") as handle:
        for line in handle:
            if line.startswith("error") or "simulation(s) aborted" in line or "Error:" in line:
                raise BenchError(f"{name}: {line.strip()} ({log})")
    return log


class Schedule:
    """Piecewise-constant sources in phases joined by short ramps."""

    def __init__(self, edge=10e-9):
        self.edge = edge
        self.time = 0.0
        self.points = {}
        self.phases = []

    def phase(self, name, length, **levels):
        start = self.time
        for source, level in levels.items():
            points = self.points.setdefault(source, [(0.0, level)])
            if points[-1][1] != level:
                if start == 0:
                    points[-1] = (0.0, level)
                else:
                    points.append((start, points[-1][1]))
                    points.append((start + self.edge, level))
        self.time = start + length
        self.phases.append((name, start, self.time))
        return start

    def ramp(self, source, start, stop, value):
        """A linear ramp of `source` to `value` from start to stop, inside the current phase."""
        points = self.points[source]
        points.append((start, points[-1][1]))
        points.append((stop, value))

    def end(self, name):
        for phase, start, stop in self.phases:
            if phase == name:
                return stop
        raise BenchError(f"no phase {name}")

    def text(self, source):
        points = list(self.points[source])
        points.append((self.time, points[-1][1]))
        return pwl(points)


# ring frequency against copy current

def ring_frequency(folder, top):
    schedule = [(0, 0), (1.0e-6, 0), (1.5e-6, REST_COPY_A), (RAMP_START_S, REST_COPY_A)]
    windows = []
    time = RAMP_START_S + 0.1e-6
    for index, copy in enumerate(STAIRCASE_A):
        length = FIRST_PLATEAU_S if index == 0 else PLATEAU_S
        if index == 0:
            schedule.append((time, copy))
        else:
            schedule += [(time, STAIRCASE_A[index - 1]), (time + 20e-9, copy)]
        windows.append((copy, time + length - FREQUENCY_WINDOW_S, time + length))
        time += length
    schedule.append((time, STAIRCASE_A[-1]))
    limit = [(0, 0), (RAMP_START_S - 50e-9, 0), (RAMP_START_S, 1)]
    run(folder, "ring_frequency", dict(top, copy=pwl(schedule), limit=pwl(limit), stop=f"{time + 50e-9:.6g}"))

    time_s, (clock, supply) = measure.read_columns(os.path.join(folder, "ring_frequency.txt"), 2)
    level = supply[-1]
    edges = measure.hfs_wave.rising_edges(time_s, clock, 0.1 * level, 0.9 * level)
    return [(copy, measure.window_frequency(edges, start, stop)) for copy, start, stop in windows]


# trip, bleeders, capacitance and clamp of the ring held static

def static_start(vdd):
    schedule = Schedule()
    rest = {f"hold{node}": 0.0 for node in range(1, 6)}
    schedule.phase("start", STATIC_START_S, copy=0.0, supply=vdd, enable=0.0, limit=0.0, **rest)
    schedule.ramp("enable", 0.05e-6, 0.15e-6, vdd)
    schedule.ramp("copy", 1.0e-6, 1.5e-6, LOW_COPY_A)
    return schedule, rest


def trip_schedule(vdd, step):
    """out4 ramped under stage 5 with tap held at mid-supply, at vdd and at the stepped supply."""
    schedule, rest = static_start(vdd)
    starts = []
    for name, supply in (("trip", vdd), ("trip_stepped", vdd + step)):
        holds = dict(rest, hold5=0.5 * supply, hold4=0.1 * supply)
        start = schedule.phase(name, 1.4e-6, copy=TRIP_COPY_A, supply=supply, enable=supply, **holds)
        schedule.ramp("hold4", start + 0.4e-6, start + 1.4e-6, 0.6 * supply)
        starts.append(start + 0.4e-6)
    return schedule, starts


def static_schedule(vdd, step, trip, stepped_trip):
    schedule, rest = static_start(vdd)

    # every stage node is held at its successor's trip voltage, here stage 5's, and the held
    # nodes settle slowest after a change of configuration, so its first plateau is longest
    def configuration(name, suffix, supply, voltage, order):
        holds = dict(rest)
        for low_node, high_node in CONFIGURATIONS[name].values():
            holds[f"hold{low_node}"] = 0.0
            holds[f"hold{high_node}"] = voltage
        for index, copy in enumerate(order):
            level = "low" if copy == LOW_COPY_A else "high"
            schedule.phase(f"{name}_{level}{suffix}", STATIC_FIRST_S if index == 0 else STATIC_PLATEAU_S,
                           copy=copy, supply=supply, enable=supply, **holds)

    for index, name in enumerate(CONFIGURATIONS):
        order = (LOW_COPY_A, HIGH_COPY_A) if index % 2 == 0 else (HIGH_COPY_A, LOW_COPY_A)
        configuration(name, "", vdd, trip, order)

    # capacitance: out4 up and down by the same slew at a steady copy, 2 ns steps
    low = HOLD_LOW * vdd
    high = HOLD_HIGH * vdd
    holds = dict(rest, hold4=low)
    start = schedule.phase("capacitance", 0.6e-6, copy=HIGH_COPY_A, supply=vdd, enable=vdd, limit=2.0, **holds)
    schedule.ramp("hold4", start + 0.2e-6, start + 0.3e-6, high)
    schedule.ramp("hold4", start + 0.4e-6, start + 0.5e-6, low)
    ramps = (start + 0.25e-6, start + 0.45e-6, (high - low) / 0.1e-6)

    for index, name in enumerate(CONFIGURATIONS):
        order = (LOW_COPY_A, HIGH_COPY_A) if index % 2 == 0 else (HIGH_COPY_A, LOW_COPY_A)
        configuration(name, "_stepped", vdd + step, stepped_trip, order)

    holds = dict(rest, hold4=trip)
    schedule.phase("clamp_knee", STATIC_FIRST_S, copy=CLAMP_COPY_A[0], supply=vdd, enable=vdd, limit=0.0, **holds)
    schedule.phase("clamp", 1.6e-6, copy=CLAMP_COPY_A[1], supply=vdd, enable=vdd, **holds)
    return schedule, ramps


def static_run(folder, top, schedule, name):
    fields = {source: schedule.text(source) for source in schedule.points}
    run(folder, "ring_static", dict(top, stop=f"{schedule.time + 50e-9:.6g}", **fields), name)
    time, columns = measure.read_columns(os.path.join(folder, f"{name}.txt"), 6)
    return time, {node: columns[node - 1] for node in range(1, 6)}, columns[5]


def ring_static(folder, top, vdd, step):
    schedule, starts = trip_schedule(vdd, step)
    time, currents, held_voltage = static_run(folder, top, schedule, "ring_trip")

    # the source on tap takes stage 5's pull-up less its bleeder and pull-down, which falls
    # through zero where out4 trips stage 5
    trips = []
    for start in starts:
        span = [index for index, t in enumerate(time) if start <= t <= start + 1.0e-6]
        if len(span) < 20:
            raise BenchError("trip ramp has too few samples")
        trips.append(measure.first_crossing([held_voltage[index] for index in span],
                                            [currents[5][index] for index in span]))
    trip, stepped_trip = trips

    schedule, ramps = static_schedule(vdd, step, trip, stepped_trip)
    time, currents, _ = static_run(folder, top, schedule, "ring_static")

    def plateau(node, phase, tolerance=0.01):
        return measure.settled_mean(time, currents[node], schedule.end(phase), STATIC_WINDOW_S, tolerance, 5e-9)

    def crossings(suffix=""):
        """Per stage: the copy at which pull-up and bleeder balance, and pull-up per copy."""
        result = {}
        for name, stages in CONFIGURATIONS.items():
            for stage, (_, high_node) in stages.items():
                low_current = plateau(high_node, f"{name}_low{suffix}")
                high_current = plateau(high_node, f"{name}_high{suffix}")
                slope = (high_current - low_current) / (HIGH_COPY_A - LOW_COPY_A)
                if slope <= 0:
                    raise BenchError(f"stage {stage}: pull-up does not rise with the copy")
                result[stage] = (measure.zero_crossing(LOW_COPY_A, low_current, HIGH_COPY_A, high_current), slope)
        return result

    stages = crossings()
    bleed = [stages[stage][0] for stage in range(1, 6)]
    mirror = [stages[stage][1] for stage in range(1, 6)]
    stepped = crossings("_stepped")

    rising_time, falling_time, slew = ramps
    rising = measure.value_at(time, currents[4], rising_time)
    falling = measure.value_at(time, currents[4], falling_time)
    capacitance = measure.ramp_capacitance(rising, falling, slew)

    # clamp: stage 4's pull-up at the knee and under a hard copy, as copy current
    knee = plateau(4, "clamp_knee") / mirror[3] + bleed[3]
    clamp = plateau(4, "clamp") / mirror[3] + bleed[3]
    return {
        "bleed_a": bleed,
        "mirror": mirror,
        "onset_stage": bleed.index(max(bleed)) + 1,
        "trip_v": trip,
        "stage_capacitance_f": capacitance,
        "knee_copy_a": knee,
        "clamp_a": clamp,
        "stepped_bleed_a": max(stepped[stage][0] for stage in range(1, 6)),
    }


# copy ratio of the sense stage

def sense_schedule(supply, plateaus):
    """Sensed plateaus from rest, the first long enough for the bias and loop to start."""
    schedule = Schedule(edge=50e-9)
    for index, (sensed, length) in enumerate(plateaus):
        if index == 0:
            schedule.phase(f"sensed_{sensed * 1e6:.0f}u", length, sensed=0.0, supply=supply, enable=0.0)
            schedule.ramp("enable", 0.2e-6, 0.3e-6, supply)
            schedule.ramp("sensed", 0.5e-6, 1.0e-6, sensed)
        else:
            schedule.phase(f"sensed_{sensed * 1e6:.0f}u", length, sensed=sensed, supply=supply, enable=supply)
    return schedule


def sense_copy(folder, top, supply, plateaus, name):
    """Copy error at each plateau, K I_copy / I_sensed - 1."""
    schedule = sense_schedule(supply, plateaus)
    fields = {source: schedule.text(source) for source in schedule.points}
    run(folder, "sense_copy", dict(top, stop=f"{schedule.time + 50e-9:.6g}", **fields), name)
    time, (copy,) = measure.read_columns(os.path.join(folder, f"{name}.txt"), 1)
    errors = []
    for sensed, _ in plateaus:
        end = schedule.end(f"sensed_{sensed * 1e6:.0f}u")
        value = measure.settled_mean(time, copy, end, SENSE_WINDOW_S, 0.005)
        errors.append(hfs_model.K * value / sensed - 1)
    return errors


# current noise of one stage, and the kit's devices making noise

def read_spectrum(path):
    frequency, (density,) = measure.read_columns(path, 1)
    return frequency, density


def density_at(frequency, density, at):
    return measure.interpolate(at, frequency, density)


def stage_noise(folder, top, copy, trip, temp_c, index):
    name = f"stage_noise_{index}"
    log = run(folder, "stage_noise", dict(top, copy=f"{copy:.6g}", trip=f"{trip:.6g}"), name)
    figures = measure.read_figures(log, ["stage_current", "resistance", "mirror_current"])

    kelvin = temp_c + 273.15
    frequency, density = read_spectrum(os.path.join(folder, f"{name}_resistor.txt"))
    resistor_ratio = density_at(frequency, density, 1e6) ** 2 / (4 * BOLTZMANN * kelvin * figures["resistance"])
    if not 0.8 <= resistor_ratio <= 1.25:
        raise BenchError(f"rppd noise is {resistor_ratio:.3g} of 4kTR: the kit's resistors are not making noise")
    frequency, density = read_spectrum(os.path.join(folder, f"{name}_mirror.txt"))
    mirror_ratio = density_at(frequency, density, 10e6) ** 2 / (2 * ELECTRON * figures["mirror_current"])
    if not 0.2 <= mirror_ratio <= 5:
        raise BenchError(f"mirror noise is {mirror_ratio:.3g} of 2qI: the kit's MOS are not making noise")

    frequency, density = read_spectrum(os.path.join(folder, f"{name}.txt"))
    variance = measure.gated_charge_variance(frequency, density, hfs_model.T_GATE)
    return {
        "net_current_a": figures["stage_current"],
        "charge_sigma_c": math.sqrt(variance),
        "resistor_ratio": resistor_ratio,
        "mirror_ratio": mirror_ratio,
    }


# references on the transistors

def reference_deck(text, top, root):
    """A bench deck of the whole circuit made to run in the run folder, as signoff runs it.

    Its top-netlist include gets the corner's header and cells before it, other
    relative includes and $ROOT point into the project.
    """
    lines = []
    found = False
    for line in text.splitlines():
        match = re.match(r"\.include\s+\"?([^\s\"]+)\"?\s*$", line.strip(), re.IGNORECASE)
        if match and match.group(1) == TOP_NETLIST:
            lines += [f".include {top['header']}", f".include {top['netlist']}", f".include {top['top']}"]
            found = True
            continue
        if match and not os.path.isabs(match.group(1)) and not match.group(1).startswith("$"):
            line = f".include {os.path.join(root, match.group(1))}"
        lines.append(line.replace("$ROOT", root))
    if not found:
        raise BenchError(f"no include of {TOP_NETLIST} to give the corner's cells")
    return "\n".join(lines) + "\n"


def onset_reference(folder, top):
    path = os.path.join(ROOT, "benches", "onset.sp")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        log = simulate(folder, "onset_reference", reference_deck(handle.read(), top, ROOT))
    return measure.read_figures(log, ["onset_ua"])["onset_ua"] * 1e-6


def frequency_reference(folder, top):
    fields = dict(top, settle=f"{REFERENCE_SETTLE_S:.6g}", span=f"{REFERENCE_SPAN_S:.6g}")
    log = run(folder, "frequency_reference", fields)
    first_edge = measure.read_figures(log, ["first_edge"])["first_edge"]
    time, (clock, supply) = measure.read_columns(os.path.join(folder, "frequency_reference.txt"), 2)
    level = supply[-1]
    edges = measure.hfs_wave.rising_edges(time, clock, 0.1 * level, 0.9 * level)
    start = first_edge + REFERENCE_SETTLE_S
    middle = start + REFERENCE_SPAN_S / 2
    stop = start + REFERENCE_SPAN_S
    whole = measure.window_frequency(edges, start, stop)
    drift = measure.window_frequency(edges, middle, stop) / measure.window_frequency(edges, start, middle) - 1
    return whole, drift


# fit

def fit_shape(points, bleed, capacitance, swing):
    """Shape s and period offset from 1 / f = sum over stages of C V / (s (I - I_bleed,k)) + t_offset.

    1 / f is a line in the sum of C V / (I - I_bleed,k), of slope 1 / s and intercept t_offset.
    """
    if min(copy for copy, _ in points) <= max(bleed):
        raise BenchError("a staircase copy lies under the onset stage's bleeder")
    charge = [sum(capacitance * swing / (copy - stage) for stage in bleed) for copy, _ in points]
    slope, intercept = measure.line_fit(charge, [1 / frequency for _, frequency in points])
    if slope <= 0:
        raise BenchError("ring frequency does not rise with the copy")
    return 1 / slope, intercept


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    step = SUPPLY_STEP_V if vdd < 1.2 + 1e-6 else -SUPPLY_STEP_V
    top = {
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "top": os.path.join(ROOT, TOP_NETLIST),
        "step_limit": os.path.join(ROOT, "build", "osdi", "step_limit.osdi"),
    }
    if not os.path.isfile(top["step_limit"]):
        raise BenchError(f"{top['step_limit']} is missing: run make osdi")
    write_spiceinit(folder, env["SIGNOFF_HEADER"])

    static = ring_static(folder, top, vdd, step)
    sense = {
        "sensed_a": list(SENSED_A),
        "error": sense_copy(folder, top, vdd, list(zip(SENSED_A, SENSE_PLATEAU_S)), "sense_copy"),
        "stepped_error": sense_copy(folder, top, vdd + step, [(SUPPLY_SENSED_A, SENSE_PLATEAU_S[0])],
                                    "sense_copy_stepped")[0],
    }
    staircase = ring_frequency(folder, top)
    bleed = max(static["bleed_a"])
    shape, offset = fit_shape(staircase, static["bleed_a"], static["stage_capacitance_f"], vdd)

    copy_table = {"sensed_a": sense["sensed_a"], "error": sense["error"]}
    jitter = []
    for index, sensed in enumerate(NOISE_SENSED_A):
        copy = sensed * (1 + hfs_model.interpolate(sensed, sense["sensed_a"], sense["error"])) / hfs_model.K
        noise = stage_noise(folder, top, copy, static["trip_v"], temp, index)
        # .noise takes an operating point, which must be the transient's state of stage 4
        predicted = static["mirror"][3] * (copy - static["bleed_a"][3])
        if abs(noise["net_current_a"] - predicted) > 0.1 * abs(predicted) + 50e-9:
            raise BenchError(f"noise operating point: stage 4 passes {noise['net_current_a']:.4g} A "
                             f"against {predicted:.4g} A in the transient")
        jitter.append((copy, noise))

    onset_transistors = onset_reference(folder, top)
    f50_transistors, f50_drift = frequency_reference(folder, top)

    table = {
        "vdd_v": vdd,
        "temp_c": temp,
        "copy_error": copy_table,
        "bleed_a": static["bleed_a"],
        "trip_v": static["trip_v"],
        "stage_capacitance_f": static["stage_capacitance_f"],
        "swing_v": vdd,
        "shape": shape,
        "offset_s": offset,
        "clamp_a": static["clamp_a"],
        "jitter": {
            "copy_a": [copy for copy, _ in jitter],
            "charge_sigma_c": [noise["charge_sigma_c"] for _, noise in jitter],
            "net_current_a": [noise["net_current_a"] for _, noise in jitter],
        },
        "supply": {"step_v": step, "sensed_a": SUPPLY_SENSED_A, "bleed_a": static["stepped_bleed_a"],
                   "copy_error": sense["stepped_error"]},
        "transistors": {"onset_a": onset_transistors, "f50_hz": f50_transistors},
    }
    with open(os.path.join(folder, "corner_fit.json"), "w") as handle:
        json.dump({"corner": corner, "fit": table}, handle, indent=1)
    model = hfs_model.Model({corner: hfs_model.CornerFit(corner, table)})

    onset_model = model.onset_a(corner)
    f50_model = model.frequency_hz(REFERENCE_SENSED_A, corner)
    residuals = [model.ring_frequency_hz(copy, corner) / frequency - 1 for copy, frequency in staircase]

    figures = [
        ("onset_error_pct", abs(onset_model / onset_transistors - 1) * 100),
        ("freq_error_pct", abs(f50_model / f50_transistors - 1) * 100),
        ("count_error_lsb", model.count_error_lsb(corner)),
        ("model_onset_ua", onset_model * 1e6),
        ("transistor_onset_ua", onset_transistors * 1e6),
        ("model_f50_mhz", f50_model / 1e6),
        ("transistor_f50_mhz", f50_transistors / 1e6),
        ("transistor_f50_drift_pct", f50_drift * 100),
        ("model_clamp_mhz", model.clamp_frequency_hz(corner) / 1e6),
        ("onset_stage", static["onset_stage"]),
        ("bleed_ua", bleed * 1e6),
        ("trip_mv", static["trip_v"] * 1000),
        ("stage_capacitance_ff", static["stage_capacitance_f"] * 1e15),
        ("shape", shape),
        ("period_offset_ns", offset * 1e9),
        ("fit_residual_pct", abs(measure.worst(residuals)) * 100),
        ("clamp_knee_copy_ua", static["knee_copy_a"] * 1e6),
        ("clamp_copy_ua", static["clamp_a"] * 1e6),
        ("copy_error_onset_pct", model.copy_error(onset_model, corner) * 100),
        ("copy_error_50u_pct", model.copy_error(50e-6, corner) * 100),
        ("copy_error_100u_pct", model.copy_error(100e-6, corner) * 100),
        ("onset_supply_shift_ua", model.onset_supply_shift_a(corner) * 1e6),
        ("jitter_estimate_sigma_100u_lsb", model.jitter_sigma_lsb(100e-6, corner)),
        ("resistor_noise_ratio", jitter[0][1]["resistor_ratio"]),
        ("mos_noise_ratio", jitter[0][1]["mirror_ratio"]),
    ]
    for stage, value in enumerate(static["bleed_a"], 1):
        figures.append((f"bleed_stage{stage}_ua", value * 1e6))
    for copy, frequency in staircase:
        figures.append((f"ring_copy_{copy * 1e9:.0f}n_mhz", frequency / 1e6))
    print("note: count_error_lsb is an estimate: quantization of 2 LSB plus 3 sigma of a jitter "
          "estimate from the .noise of one stage, since ngspice has no periodic noise analysis")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, hfs_model.FitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
