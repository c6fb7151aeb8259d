"""Behavioural model of hardfaultsense, with its parameters fitted per corner from block simulations."""

import argparse
import json
import math
import os

K = 10                                   # header units per sense unit
STAGES = 5
REFERENCE_HZ = 10e6
GATE_CYCLES = 16
T_GATE = GATE_CYCLES / REFERENCE_HZ      # 1.6 us
COUNT_FULL = 255
WINDOW_EDGE_LSB = 1                      # a window edge falls anywhere in a ring cycle
SYNCHRONIZER_EDGES = 2                   # ring edges through the gate synchronizer
READ_DELAY_S = 1 / REFERENCE_HZ          # the Gray count is taken one cycle after the gate falls
JITTER_SIGMAS = 3
COUNT_RANGE_A = (45e-6, 100e-6)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# onset sigma at ss_cold over 40 samples with mismatch on one block alone, from the
# schematic (make mc-split at commit c680005 with the onset bench's step-limited fall)
MISMATCH_SPLIT = (
    ("hfs_bias", "reference pair and output mirrors", 0.387e-6),
    ("hfs_sense", "OTA offset and header to sense mirror", 1.047e-6),
    ("hfs_ring", "copy, trim and bleeder mirrors", 0.418e-6),
)
# onset sigma at ss_cold over 40 samples with every block's mismatch, extracted monitor (CI at commit 3fcc692)
MISMATCH_WHOLE = 1.13e-6
MISMATCH_CORNER = "ss_cold"


NOMINAL_VDD_V = 1.2
NOMINAL_TEMP_C = 27.0
SUPPLY_STEP_V = 0.12                      # supply term of the onset budget, towards the middle of the range


class FitError(Exception):
    pass


def interpolate(x, xs, ys):
    """Linear interpolation, held at the end values outside the table."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = 1
    while x > xs[index]:
        index += 1
    fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + fraction * (ys[index] - ys[index - 1])


def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where}: {key} is missing or not a finite number")
    return float(value)


def numbers(table, key, where, length=None):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise FitError(f"{where}: {key} is missing or not a list")
    result = [number({"value": value}, "value", f"{where}: {key}") for value in values]
    if length is not None and len(result) != length:
        raise FitError(f"{where}: {key} has {len(result)} values, not {length}")
    return result


def section(table, key, where):
    value = table.get(key)
    if not isinstance(value, dict):
        raise FitError(f"{where}: {key} is missing")
    return value


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small normal equations of the plane."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise FitError("the grid points do not span supply and temperature")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def stage_rise_s(capacitance_f, trip_v, gain, current_a, bleed_a):
    """Rise of one stage's node to the trip voltage, gain being the dynamics times the stage's mirror."""
    return capacitance_f * trip_v / (gain * (current_a - bleed_a))


class Plane:
    """q(V, T) = q0 + a (V - V_nom) + b (T - T_nom), least squares over the grid points."""

    def __init__(self, points):
        if len(points) < 3:
            raise FitError(f"{len(points)} grid points, three or more are needed")
        basis = [(1.0, vdd - NOMINAL_VDD_V, (temp - NOMINAL_TEMP_C) / 100) for vdd, temp in points]
        normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
        self.basis = basis
        self.normal = normal
        solve(normal, [0.0, 0.0, 1.0])

    def coefficients(self, values):
        vector = [sum(row[i] * value for row, value in zip(self.basis, values)) for i in range(3)]
        return solve(self.normal, vector)

    def at(self, values, vdd, temp):
        q0, a, b = self.coefficients(values)
        return q0 + a * (vdd - NOMINAL_VDD_V) + b * (temp - NOMINAL_TEMP_C) / 100


class GridPoint:
    """The block simulations at one supply and temperature of the corner's process."""

    def __init__(self, table, where):
        if not isinstance(table, dict):
            raise FitError(f"{where}: not a table")
        self.vdd_v = number(table, "vdd_v", where)
        self.temp_c = number(table, "temp_c", where)
        where = f"{where} at {self.vdd_v:g} V and {self.temp_c:g} C"
        self.bleed_a = numbers(table, "bleed_a", where, STAGES)
        self.mirror = numbers(table, "mirror", where, STAGES)
        self.trip_v = number(table, "trip_v", where)
        self.stage_capacitance_f = number(table, "stage_capacitance_f", where)
        self.clamp_a = number(table, "clamp_a", where)
        self.shape = number(table, "shape", where)
        self.offset_s = number(table, "offset_s", where)
        copy = section(table, "copy_error", where)
        self.copy_sensed_a = numbers(copy, "sensed_a", where)
        self.copy_error = numbers(copy, "error", where, len(self.copy_sensed_a))
        if any(later <= earlier for earlier, later in zip(self.copy_sensed_a, self.copy_sensed_a[1:])):
            raise FitError(f"{where}: copy_error sensed_a is not rising")
        for key in ("trip_v", "stage_capacitance_f", "clamp_a", "shape"):
            if getattr(self, key) <= 0:
                raise FitError(f"{where}: {key} must be positive")
        if min(self.bleed_a) <= 0 or min(self.mirror) <= 0:
            raise FitError(f"{where}: bleed_a and mirror must be positive")


class CornerFit:
    """The fit of one corner: block simulations over a grid of supply and temperature at the corner's
    process, and the transistor references at the corner's own supply and temperature."""

    def __init__(self, name, table):
        where = f"corner {name}"
        if not isinstance(table, dict):
            raise FitError(f"{where}: not a table")
        self.name = name
        self.vdd_v = number(table, "vdd_v", where)
        self.temp_c = number(table, "temp_c", where)

        grid = table.get("grid")
        if not isinstance(grid, list):
            raise FitError(f"{where}: grid is missing")
        self.grid = [GridPoint(point, f"{where}, grid") for point in grid]
        if any(abs(point.vdd_v - self.vdd_v) < 1e-6 and abs(point.temp_c - self.temp_c) < 1e-6
               for point in self.grid):
            raise FitError(f"{where}: a grid point sits at the corner's own supply and temperature")
        self.plane = Plane([(point.vdd_v, point.temp_c) for point in self.grid])
        self.copy_sensed_a = self.grid[0].copy_sensed_a
        if any(point.copy_sensed_a != self.copy_sensed_a for point in self.grid):
            raise FitError(f"{where}: the grid points' copy errors are taken at different currents")

        jitter = section(table, "jitter", where)
        self.jitter_copy_a = numbers(jitter, "copy_a", where)
        self.jitter_charge_c = numbers(jitter, "charge_sigma_c", where, len(self.jitter_copy_a))
        self.jitter_net_a = numbers(jitter, "net_current_a", where, len(self.jitter_copy_a))

        reference = section(table, "transistors", where)
        self.transistor_onset_a = number(reference, "onset_a", where)
        self.transistor_sensed_a = numbers(reference, "sensed_a", where)
        self.transistor_frequency_hz = numbers(reference, "frequency_hz", where, len(self.transistor_sensed_a))
        self.transistor_clamp_hz = number(reference, "clamp_hz", where)

    def value(self, key, vdd, temp, stage=None):
        values = [getattr(point, key) if stage is None else getattr(point, key)[stage] for point in self.grid]
        return self.plane.at(values, vdd, temp)


class Conditions:
    """Every parameter of the model at one supply and temperature of a corner's process."""

    def __init__(self, fit, vdd, temp):
        self.vdd_v, self.temp_c = vdd, temp
        self.bleed_a = [fit.value("bleed_a", vdd, temp, stage) for stage in range(STAGES)]
        self.mirror = [fit.value("mirror", vdd, temp, stage) for stage in range(STAGES)]
        self.trip_v = fit.value("trip_v", vdd, temp)
        self.stage_capacitance_f = fit.value("stage_capacitance_f", vdd, temp)
        self.copy_sensed_a = fit.copy_sensed_a
        self.copy_error = [fit.plane.at([point.copy_error[index] for point in fit.grid], vdd, temp)
                           for index in range(len(fit.copy_sensed_a))]
        self.clamp_a = fit.value("clamp_a", vdd, temp)
        self.shape = fit.value("shape", vdd, temp)
        self.offset_s = fit.value("offset_s", vdd, temp)
        if (min(self.bleed_a) <= 0 or min(self.mirror) <= 0 or self.trip_v <= 0 or self.stage_capacitance_f <= 0
                or self.shape <= 0 or self.clamp_a <= 0):
            raise FitError(f"the fit of {fit.name} gives no ring at {vdd:g} V and {temp:g} C")


class Model:
    def __init__(self, corners):
        if not corners:
            raise FitError("the fit holds no corner")
        self.corners = corners

    def fit(self, corner):
        if corner not in self.corners:
            raise FitError(f"no fit for corner {corner}")
        return self.corners[corner]

    def at(self, corner="tt", vdd=None, temp=None):
        fit = self.fit(corner)
        return Conditions(fit, fit.vdd_v if vdd is None else vdd, fit.temp_c if temp is None else temp)

    # copy: I_copy = I_sensed (1 + e_copy) / K
    def copy_error(self, i_sensed_a, corner="tt", vdd=None, temp=None):
        point = self.at(corner, vdd, temp)
        return interpolate(i_sensed_a, point.copy_sensed_a, point.copy_error)

    def copy_a(self, i_sensed_a, corner="tt", vdd=None, temp=None):
        return i_sensed_a * (1 + self.copy_error(i_sensed_a, corner, vdd, temp)) / K

    # onset: the stage with the largest bleeder-to-copy ratio sets I_bleed
    def onset_stage(self, corner="tt", vdd=None, temp=None):
        bleed = self.at(corner, vdd, temp).bleed_a
        return bleed.index(max(bleed)) + 1

    def bleed_a(self, corner="tt", vdd=None, temp=None):
        return max(self.at(corner, vdd, temp).bleed_a)

    # I_on = K I_bleed / (1 + e_copy(I_on)), solved by bisection since e_copy moves with
    # current: the copy of I_on is I_bleed
    def onset_a(self, corner="tt", vdd=None, temp=None):
        bleed = self.bleed_a(corner, vdd, temp)
        low, high = 0.2 * K * bleed, 5 * K * bleed
        if not self.copy_a(low, corner, vdd, temp) < bleed < self.copy_a(high, corner, vdd, temp):
            raise FitError(f"onset at {corner} lies outside {low * 1e6:.1f} to {high * 1e6:.1f} uA")
        while high - low > 1e-12 * low:
            middle = 0.5 * (low + high)
            if self.copy_a(middle, corner, vdd, temp) < bleed:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # frequency: stage k charges its node to the next stage's trip voltage on the copy's excess over its
    # bleeder, t_k = C V_trip / (s m_k (I_copy - I_bleed,k)), with m_k the stage's pull-up per unit of
    # copy, and f = 1 / (sum of t_k + t_0). V_trip follows the supply, I_bleed,k and m_k the reference
    # and the mirrors over temperature. s, the ring's dynamics, and t_0, the fast falls less the
    # shortening of the rises at high current, come from a ring staircase at each grid point.
    def rise_s(self, i_copy_a, corner="tt", vdd=None, temp=None):
        point = self.at(corner, vdd, temp)
        ring_current = min(i_copy_a, point.clamp_a)            # copy limited at the clamp
        if ring_current <= max(point.bleed_a):
            return math.inf
        return sum(stage_rise_s(point.stage_capacitance_f, point.trip_v, point.shape * mirror, ring_current, bleed)
                   for bleed, mirror in zip(point.bleed_a, point.mirror))

    def ring_frequency_hz(self, i_copy_a, corner="tt", vdd=None, temp=None):
        rise = self.rise_s(i_copy_a, corner, vdd, temp)
        if math.isinf(rise):
            return 0.0
        period = rise + self.at(corner, vdd, temp).offset_s
        if period <= 0:
            raise FitError(f"the fit at {corner} gives no period at a copy of {i_copy_a * 1e6:.2f} uA")
        return 1 / period

    def frequency_hz(self, i_sensed_a, corner="tt", vdd=None, temp=None):
        return self.ring_frequency_hz(self.copy_a(i_sensed_a, corner, vdd, temp), corner, vdd, temp)

    def clamp_frequency_hz(self, corner="tt", vdd=None, temp=None):
        return self.ring_frequency_hz(self.at(corner, vdd, temp).clamp_a, corner, vdd, temp)

    # count: N = floor(f T_count), saturating at 255. The ring counts from the second
    # edge after the gate rises to the second edge after it falls, and the count is taken
    # one reference cycle after the fall, so a ring slower than 2 / READ_DELAY_S (20 MHz)
    # loses the edges that come later: T_count = T_gate - max(0, 2 / f - READ_DELAY_S).
    def count_time_s(self, frequency_hz):
        if frequency_hz <= 0:
            return T_GATE
        return T_GATE - max(0.0, SYNCHRONIZER_EDGES / frequency_hz - READ_DELAY_S)

    def count(self, i_sensed_a, corner="tt", vdd=None, temp=None):
        frequency = self.frequency_hz(i_sensed_a, corner, vdd, temp)
        return min(COUNT_FULL, max(0, math.floor(frequency * self.count_time_s(frequency))))

    # jitter estimate: the stage noise charge over the gate moves the last edge by
    # sigma_Q / I_net, which is f sigma_Q / I_net in counts
    def jitter_sigma_lsb(self, i_sensed_a, corner="tt"):
        fit = self.fit(corner)
        copy = self.copy_a(i_sensed_a, corner)
        variance = interpolate(copy, fit.jitter_copy_a, [charge ** 2 for charge in fit.jitter_charge_c])
        net = interpolate(copy, fit.jitter_copy_a, fit.jitter_net_a)
        if net <= 0:
            return 0.0
        return self.frequency_hz(i_sensed_a, corner) * math.sqrt(variance) / net

    # count error: the window edge, plus 3 sigma of the jitter estimate
    def count_error_lsb_at(self, i_sensed_a, corner="tt"):
        if self.count(i_sensed_a, corner) >= COUNT_FULL:
            return 0.0
        return WINDOW_EDGE_LSB + JITTER_SIGMAS * self.jitter_sigma_lsb(i_sensed_a, corner)

    def count_error_lsb(self, corner="tt"):
        low, high = COUNT_RANGE_A
        points = [low + (high - low) * index / 55 for index in range(56)]
        return max(self.count_error_lsb_at(current, corner) for current in points)

    # supply: the onset at a supply stepped towards the middle of the range, less the onset at
    # the corner's own
    def supply_step_v(self, corner="tt"):
        return SUPPLY_STEP_V if self.fit(corner).vdd_v < NOMINAL_VDD_V + 1e-6 else -SUPPLY_STEP_V

    def onset_supply_shift_a(self, corner="tt"):
        fit = self.fit(corner)
        return self.onset_a(corner, fit.vdd_v + self.supply_step_v(corner)) - self.onset_a(corner)

    # agreement with the transistors at the corner's own supply and temperature
    def onset_error_pct(self, corner="tt"):
        return abs(self.onset_a(corner) / self.fit(corner).transistor_onset_a - 1) * 100

    def frequency_errors_pct(self, corner="tt"):
        """(sensed current or "clamp", model Hz, transistors Hz, error in %) at each steady reference."""
        fit = self.fit(corner)
        rows = [(sensed, self.frequency_hz(sensed, corner), measured)
                for sensed, measured in zip(fit.transistor_sensed_a, fit.transistor_frequency_hz)]
        rows.append(("clamp", self.clamp_frequency_hz(corner), fit.transistor_clamp_hz))
        result = []
        for where, model, measured in rows:
            if measured <= 0:
                error = 0.0 if model <= 0 else math.inf
            else:
                error = abs(model / measured - 1) * 100
            result.append((where, model, measured, error))
        return result

    def freq_error_pct(self, corner="tt"):
        return max(error for *_, error in self.frequency_errors_pct(corner))


def load_fit(path="model/fit.json"):
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: not readable as JSON: {error}")
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict):
        raise FitError(f"{path}: no corners table")
    return Model({name: CornerFit(name, table) for name, table in data["corners"].items()})


def corner_order(model):
    known = [corner for corner in CORNERS if corner in model.corners]
    return known + sorted(corner for corner in model.corners if corner not in CORNERS)


def onset_budget(model):
    """Rows of the onset error budget: term, where it comes from, value in uA."""
    rows = []
    split = [sigma for _, _, sigma in MISMATCH_SPLIT]
    for block, what, sigma in MISMATCH_SPLIT:
        rows.append((f"mismatch, {block} ({what})", f"1 sigma at {MISMATCH_CORNER}, make mc-split", sigma * 1e6))
    remainder = math.sqrt(max(MISMATCH_WHOLE ** 2 - sum(sigma ** 2 for sigma in split), 0))
    rows.append(("mismatch, extracted core against the schematic",
                 "1 sigma, whole less the split in root sum square", remainder * 1e6))
    rows.append(("mismatch, whole circuit", f"1 sigma at {MISMATCH_CORNER}, CI", MISMATCH_WHOLE * 1e6))

    corners = corner_order(model)
    onsets = {corner: model.onset_a(corner) for corner in corners}
    if MISMATCH_CORNER in onsets:
        onset = onsets[MISMATCH_CORNER]
        rows.append((f"onset less 3 sigma, {MISMATCH_CORNER}", "model onset, whole-circuit sigma",
                     (onset - 3 * MISMATCH_WHOLE) * 1e6))
        rows.append((f"onset plus 3 sigma, {MISMATCH_CORNER}", "model onset, whole-circuit sigma",
                     (onset + 3 * MISMATCH_WHOLE) * 1e6))
    if "tt" in onsets:
        nominal = onsets["tt"]
        spread = max(abs(onset - nominal) for onset in onsets.values())
        rows.append(("reference and copy spread over the corners",
                     "model onset, largest distance from tt", spread * 1e6))
    for corner in corners:
        rows.append((f"supply, {corner}", f"model onset shift for {model.supply_step_v(corner) * 1000:+.0f} mV",
                     model.onset_supply_shift_a(corner) * 1e6))
    return rows


def print_tables(model, currents_ua=(10, 20, 30, 45, 50, 60, 75, 100)):
    corners = corner_order(model)
    print("Onset error budget")
    print()
    print("| Term | Source | uA |")
    print("|---|---|---|")
    for term, source, value in onset_budget(model):
        print(f"| {term} | {source} | {value:.2f} |")
    print()
    print("Onset by corner (model at the corner's supply and temperature, fitted on other points of its "
          "process; transistors from the onset bench's ramp)")
    print()
    print("| Corner | I_bleed (uA) | Stage | e_copy at onset (%) | Model onset (uA) | Transistors (uA) | Error (%) |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        fit = model.fit(corner)
        onset = model.onset_a(corner)
        error = (onset / fit.transistor_onset_a - 1) * 100
        print(f"| {corner} | {model.bleed_a(corner) * 1e6:.3f} | {model.onset_stage(corner)} | "
              f"{model.copy_error(onset, corner) * 100:+.2f} | {onset * 1e6:.2f} | "
              f"{fit.transistor_onset_a * 1e6:.2f} | {error:+.1f} |")
    print()
    print("Frequency against steady whole-circuit runs (MHz, model / transistors, error in %)")
    print()
    print("| Corner | 25 uA | 50 uA | 100 uA | Clamp |")
    print("|---|---|---|---|---|")
    for corner in corners:
        cells = [f"{predicted / 1e6:.1f} / {measured / 1e6:.1f} ({error:.1f})"
                 for _, predicted, measured, error in model.frequency_errors_pct(corner)]
        print(f"| {corner} | " + " | ".join(cells) + " |")
    print()
    print("Frequency (MHz) and count against sensed current (model; jitter is an estimate from .noise)")
    print()
    print("| Corner | " + " | ".join(f"{current} uA" for current in currents_ua) +
          " | Clamp | Count error (LSB, estimate) |")
    print("|---|" + "---|" * (len(currents_ua) + 2))
    for corner in corners:
        cells = []
        for current in currents_ua:
            frequency = model.frequency_hz(current * 1e-6, corner)
            cells.append(f"{frequency / 1e6:.1f} ({model.count(current * 1e-6, corner)})")
        clamp = model.clamp_frequency_hz(corner)
        cells.append(f"{clamp / 1e6:.1f} ({min(COUNT_FULL, math.floor(clamp * T_GATE))})")
        cells.append(f"{model.count_error_lsb(corner):.2f}")
        print(f"| {corner} | " + " | ".join(cells) + " |")


def main():
    parser = argparse.ArgumentParser(description="hardfaultsense model tables")
    parser.add_argument("--fit", default="model/fit.json")
    arguments = parser.parse_args()
    try:
        model = load_fit(arguments.fit)
        print_tables(model)
    except FitError as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main()
