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

# ring alone: copy currents of the staircase, 45 to 100 uA sensed, plateau and its window
STAIRCASE = ((4.5e-6, 0.45e-6, 0.2e-6), (5.5e-6, 0.3e-6, 0.2e-6), (7.5e-6, 0.3e-6, 0.2e-6), (10e-6, 0.3e-6, 0.2e-6))
RAMP_START_S = 3.6e-6             # release is done 3.5 us after en at 0.15 us, at ss_hot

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

# sense stage: sensed plateaus and their lengths, long since the loop settles slowly
# from a step, slowest at low current and ss_hot
SENSED_A = (15e-6, 20e-6, 30e-6, 50e-6, 75e-6, 100e-6)
SENSE_PLATEAU_S = (5.0e-6, 3.5e-6, 3.0e-6, 3.0e-6, 3.0e-6, 3.0e-6)
SENSE_WINDOW_S = 0.3e-6

# steady references of the whole circuit: sensed current and its window, the clamp last
REFERENCE_SENSED_A = (25e-6, 50e-6, 100e-6)
REFERENCE_CLAMP_SENSED_A = 300e-6
# Each window opens once the sense loop has settled from the step, and the clamp's once its burst
# is over: shorter waits read up to 30% off at ss_hot and ff_cold (doc/attempts/model_freq.md).
REFERENCE_WINDOWS_S = ((4.4e-6, 6.0e-6), (7.8e-6, 8.2e-6), (9.8e-6, 10.1e-6), (11.0e-6, 11.3e-6))
NOISE_SENSED_A = (45e-6, 100e-6)

# grid of supply and temperature around the nominal point, never at the corner's own
NOMINAL = (hfs_model.NOMINAL_VDD_V, hfs_model.NOMINAL_TEMP_C)
NOMINAL_GRID = ((1.08, 27.0), (1.32, 27.0), (1.2, 85.0))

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

def ring_frequency(folder, top, name):
    """Ring frequency at each plateau of the staircase."""
    plateaus = STAIRCASE
    schedule = [(0, 0), (1.0e-6, 0), (1.5e-6, REST_COPY_A), (RAMP_START_S, REST_COPY_A)]
    windows = []
    time = RAMP_START_S + 0.1e-6
    previous = REST_COPY_A
    for copy, length, window in plateaus:
        schedule += [(time, previous), (time + 20e-9, copy)]
        windows.append((copy, time + length - window, time + length))
        time += length
        previous = copy
    schedule.append((time, previous))
    limit = [(0, 0), (RAMP_START_S - 50e-9, 0), (RAMP_START_S, 1)]
    run(folder, "ring_frequency", dict(top, copy=pwl(schedule), limit=pwl(limit), stop=f"{time + 50e-9:.6g}"), name)

    time_s, (clock, supply) = measure.read_columns(os.path.join(folder, f"{name}.txt"), 2)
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


def trip_schedule(vdd):
    """out4 ramped under stage 5 with tap held at mid-supply."""
    schedule, rest = static_start(vdd)
    holds = dict(rest, hold5=0.5 * vdd, hold4=0.1 * vdd)
    start = schedule.phase("trip", 1.4e-6, copy=TRIP_COPY_A, supply=vdd, enable=vdd, **holds)
    schedule.ramp("hold4", start + 0.4e-6, start + 1.4e-6, 0.6 * vdd)
    return schedule, start + 0.4e-6


def static_schedule(vdd, trip):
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

    holds = dict(rest, hold4=trip)
    schedule.phase("clamp_knee", STATIC_FIRST_S, copy=CLAMP_COPY_A[0], supply=vdd, enable=vdd, limit=0.0, **holds)
    schedule.phase("clamp", 1.6e-6, copy=CLAMP_COPY_A[1], supply=vdd, enable=vdd, **holds)
    return schedule, ramps


def static_run(folder, top, schedule, name):
    fields = {source: schedule.text(source) for source in schedule.points}
    run(folder, "ring_static", dict(top, stop=f"{schedule.time + 50e-9:.6g}", **fields), name)
    time, columns = measure.read_columns(os.path.join(folder, f"{name}.txt"), 6)
    return time, {node: columns[node - 1] for node in range(1, 6)}, columns[5]


def ring_static(folder, top, vdd, name):
    """One grid point's block figures of the ring held static, at the supply and temperature of top's header."""
    schedule, start = trip_schedule(vdd)
    time, currents, held_voltage = static_run(folder, top, schedule, f"ring_trip_{name}")

    # the source on tap takes stage 5's pull-up less its bleeder and pull-down, which falls
    # through zero where out4 trips stage 5
    span = [index for index, t in enumerate(time) if start <= t <= start + 1.0e-6]
    if len(span) < 20:
        raise BenchError("trip ramp has too few samples")
    trip = measure.first_crossing([held_voltage[index] for index in span], [currents[5][index] for index in span])

    schedule, ramps = static_schedule(vdd, trip)
    time, currents, _ = static_run(folder, top, schedule, f"ring_static_{name}")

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
        "trip_v": trip,
        "stage_capacitance_f": capacitance,
        "knee_copy_a": knee,
        "clamp_a": clamp,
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
    """Ring frequency of the whole circuit at each steady sensed current and at the clamp, a static ring
    reading zero."""
    levels = list(REFERENCE_SENSED_A) + [REFERENCE_CLAMP_SENSED_A]
    points = [(0.0, 0.0), (0.5e-6, 0.0), (1.2e-6, levels[0])]
    for (_, stop), level, following in zip(REFERENCE_WINDOWS_S, levels, levels[1:]):
        points += [(stop, level), (stop + 20e-9, following)]
    end = REFERENCE_WINDOWS_S[-1][1]
    points.append((end, levels[-1]))
    run(folder, "frequency_reference", dict(top, sensed=pwl(points), stop=f"{end + 20e-9:.6g}"))
    time, (clock, supply) = measure.read_columns(os.path.join(folder, "frequency_reference.txt"), 2)
    level = supply[-1]
    edges = measure.hfs_wave.rising_edges(time, clock, 0.1 * level, 0.9 * level)
    frequencies = []
    for start, stop in REFERENCE_WINDOWS_S:
        inside = [edge for edge in edges if start <= edge <= stop]
        frequencies.append(0.0 if len(inside) < 2 else measure.window_frequency(edges, start, stop))
    return frequencies[:-1], frequencies[-1]


def grid_points(vdd, temp):
    """Three points that span supply and temperature, none at the corner's own: the corner's supply
    and the corner's temperature each at the other's nominal value, and the nominal point itself."""
    if abs(vdd - NOMINAL[0]) < 1e-6 and abs(temp - NOMINAL[1]) < 1e-6:
        return list(NOMINAL_GRID)
    if abs(vdd - NOMINAL[0]) < 1e-6 or abs(temp - NOMINAL[1]) < 1e-6:
        raise BenchError(f"no grid for {vdd:g} V and {temp:g} C, which shares one axis with the nominal point")
    return [NOMINAL, (vdd, NOMINAL[1]), (NOMINAL[0], temp)]


def grid_header(folder, header, vdd, temp, name):
    """The corner's header at another supply and temperature of the same process."""
    with open(header) as handle:
        lines = handle.read().splitlines()
    found = {"temp": False, "vdd": False}
    result = []
    for line in lines:
        if re.match(r"\.temp\s", line.strip(), re.IGNORECASE):
            line, found["temp"] = f".temp {temp:g}", True
        elif re.match(r"\.param\s+vdd\s*=", line.strip(), re.IGNORECASE):
            line, found["vdd"] = f".param vdd={vdd:g}", True
        result.append(line)
    missing = [key for key, seen in found.items() if not seen]
    if missing:
        raise BenchError(f"{header}: no {' and no '.join(missing)} line to move to the grid point")
    path = os.path.join(folder, f"header_{name}.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(result) + "\n")
    return path


# fit

def fit_shape(points, point):
    """Dynamics s and period offset from 1 / f = sum over stages of C V_trip / (s m_k (I - I_bleed,k)) + t_offset.

    1 / f is a line in the sum of C V_trip / (m_k (I - I_bleed,k)), of slope 1 / s and intercept t_offset.
    """
    if min(copy for copy, _ in points) <= max(point["bleed_a"]):
        raise BenchError("a staircase copy lies under the onset stage's bleeder")
    charge = [sum(hfs_model.stage_rise_s(point["stage_capacitance_f"], point["trip_v"], mirror, copy, bleed)
                  for bleed, mirror in zip(point["bleed_a"], point["mirror"])) for copy, _ in points]
    slope, intercept = measure.line_fit(charge, [1 / frequency for _, frequency in points])
    if slope <= 0:
        raise BenchError("ring frequency does not rise with the copy")
    return 1 / slope, intercept


def grid_point(folder, top, vdd, temp, name):
    """Every block figure of the model at one grid point, with the ring's staircase and its fit."""
    point_top = dict(top, header=grid_header(folder, top["header"], vdd, temp, name))
    static = ring_static(folder, point_top, vdd, name)
    errors = sense_copy(folder, point_top, vdd, list(zip(SENSED_A, SENSE_PLATEAU_S)), f"sense_copy_{name}")
    staircase = ring_frequency(folder, point_top, f"ring_frequency_{name}")
    table = {"vdd_v": vdd, "temp_c": temp, "copy_error": {"sensed_a": list(SENSED_A), "error": errors}}
    table.update({key: static[key] for key in ("bleed_a", "mirror", "trip_v", "stage_capacitance_f", "clamp_a")})
    table["shape"], table["offset_s"] = fit_shape(staircase, table)
    return table, static, staircase


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    top = {
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "top": os.path.join(ROOT, TOP_NETLIST),
        "step_limit": os.path.join(ROOT, "build", "osdi", "step_limit.osdi"),
    }
    if not os.path.isfile(top["step_limit"]):
        raise BenchError(f"{top['step_limit']} is missing: run make osdi")
    write_spiceinit(folder, env["SIGNOFF_HEADER"])

    # block simulations on the grid
    points = grid_points(vdd, temp)
    grid, staircases, knees = [], [], []
    for index, (point_vdd, point_temp) in enumerate(points):
        point, static, staircase = grid_point(folder, top, point_vdd, point_temp, f"grid{index}")
        grid.append(point)
        staircases.append(staircase)
        knees.append(static["knee_copy_a"])

    table = {
        "vdd_v": vdd,
        "temp_c": temp,
        "grid": grid,
        "jitter": {"copy_a": [1.0], "charge_sigma_c": [0.0], "net_current_a": [1.0]},
        "transistors": {"onset_a": 1.0, "sensed_a": list(REFERENCE_SENSED_A),
                        "frequency_hz": [1.0] * len(REFERENCE_SENSED_A), "clamp_hz": 1.0},
    }
    model = hfs_model.Model({corner: hfs_model.CornerFit(corner, table)})
    here = model.at(corner)

    # noise of one stage at the corner, with the copy and trip that the model gives there
    jitter = []
    for index, sensed in enumerate(NOISE_SENSED_A):
        copy = model.copy_a(sensed, corner)
        noise = stage_noise(folder, top, copy, here.trip_v, temp, index)
        # .noise takes an operating point, which must be the model's state of stage 4
        predicted = here.mirror[3] * (copy - here.bleed_a[3])
        if abs(noise["net_current_a"] - predicted) > 0.1 * abs(predicted) + 50e-9:
            raise BenchError(f"noise operating point: stage 4 passes {noise['net_current_a']:.4g} A "
                             f"against {predicted:.4g} A in the model")
        jitter.append((copy, noise))
    table["jitter"] = {
        "copy_a": [copy for copy, _ in jitter],
        "charge_sigma_c": [noise["charge_sigma_c"] for _, noise in jitter],
        "net_current_a": [noise["net_current_a"] for _, noise in jitter],
    }

    # the transistors at the corner's own supply and temperature
    frequencies, clamp = frequency_reference(folder, top)
    table["transistors"] = {"onset_a": onset_reference(folder, top), "sensed_a": list(REFERENCE_SENSED_A),
                            "frequency_hz": frequencies, "clamp_hz": clamp}
    with open(os.path.join(folder, "corner_fit.json"), "w") as handle:
        json.dump({"corner": corner, "fit": table}, handle, indent=1)
    model = hfs_model.Model({corner: hfs_model.CornerFit(corner, table)})

    # the plane through three points returns each point's own fit there
    residuals = [model.ring_frequency_hz(copy, corner, *point) / frequency - 1
                 for point, staircase in zip(points, staircases) for copy, frequency in staircase]
    figures = [
        ("onset_error_pct", model.onset_error_pct(corner)),
        ("freq_error_pct", model.freq_error_pct(corner)),
        ("count_error_lsb", model.count_error_lsb(corner)),
        ("model_onset_ua", model.onset_a(corner) * 1e6),
        ("transistor_onset_ua", table["transistors"]["onset_a"] * 1e6),
    ]
    for where, predicted, measured, error in model.frequency_errors_pct(corner):
        label = "clamp" if where == "clamp" else f"{where * 1e6:.0f}u"
        figures += [(f"model_f{label}_mhz", predicted / 1e6), (f"transistor_f{label}_mhz", measured / 1e6),
                    (f"freq_error_{label}_pct", error)]
    figures += [
        ("onset_stage", model.onset_stage(corner)),
        ("bleed_ua", model.bleed_a(corner) * 1e6),
        ("trip_mv", here.trip_v * 1000),
        ("stage_capacitance_ff", here.stage_capacitance_f * 1e15),
        ("shape", here.shape),
        ("period_offset_ns", here.offset_s * 1e9),
        ("fit_residual_pct", abs(measure.worst(residuals)) * 100),
        ("clamp_knee_copy_min_ua", min(knees) * 1e6),
        ("clamp_copy_ua", here.clamp_a * 1e6),
        ("copy_error_onset_pct", model.copy_error(model.onset_a(corner), corner) * 100),
        ("copy_error_50u_pct", model.copy_error(50e-6, corner) * 100),
        ("copy_error_100u_pct", model.copy_error(100e-6, corner) * 100),
        ("onset_supply_shift_ua", model.onset_supply_shift_a(corner) * 1e6),
        ("jitter_estimate_sigma_100u_lsb", model.jitter_sigma_lsb(100e-6, corner)),
        ("resistor_noise_ratio", jitter[0][1]["resistor_ratio"]),
        ("mos_noise_ratio", jitter[0][1]["mirror_ratio"]),
    ]
    for stage, value in enumerate(here.bleed_a, 1):
        figures.append((f"bleed_stage{stage}_ua", value * 1e6))
    for index, staircase in enumerate(staircases):
        for copy, frequency in staircase:
            figures.append((f"grid{index}_ring_copy_{copy * 1e9:.0f}n_mhz", frequency / 1e6))
    print(f"note: the model is fitted at {', '.join(f'{v:g} V and {t:g} C' for v, t in points)} of this process "
          f"and judged at {vdd:g} V and {temp:g} C, a point it was not fitted on")
    print("note: count_error_lsb is an estimate: quantization of 1 LSB plus 3 sigma of a jitter "
          "estimate from the .noise of one stage, since ngspice has no periodic noise analysis")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, hfs_model.FitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
