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
# onset sigma at ss_cold over 40 samples with every block's mismatch, extracted core (make mc)
MISMATCH_WHOLE = 1.55e-6
MISMATCH_CORNER = "ss_cold"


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


class CornerFit:
    """The fitted parameters of one corner, checked as they are read."""

    def __init__(self, name, table):
        where = f"corner {name}"
        if not isinstance(table, dict):
            raise FitError(f"{where}: not a table")
        self.name = name
        self.vdd_v = number(table, "vdd_v", where)
        self.temp_c = number(table, "temp_c", where)

        copy = section(table, "copy_error", where)
        self.copy_sensed_a = numbers(copy, "sensed_a", where)
        self.copy_error = numbers(copy, "error", where, len(self.copy_sensed_a))
        if any(later <= earlier for earlier, later in zip(self.copy_sensed_a, self.copy_sensed_a[1:])):
            raise FitError(f"{where}: copy_error sensed_a is not rising")

        self.bleed_a = numbers(table, "bleed_a", where, STAGES)
        self.trip_v = number(table, "trip_v", where)
        self.stage_capacitance_f = number(table, "stage_capacitance_f", where)
        self.swing_v = number(table, "swing_v", where)
        self.shape = number(table, "shape", where)
        self.offset_s = number(table, "offset_s", where)
        self.clamp_a = number(table, "clamp_a", where)

        jitter = section(table, "jitter", where)
        self.jitter_copy_a = numbers(jitter, "copy_a", where)
        self.jitter_charge_c = numbers(jitter, "charge_sigma_c", where, len(self.jitter_copy_a))
        self.jitter_net_a = numbers(jitter, "net_current_a", where, len(self.jitter_copy_a))

        budget = section(table, "supply", where)
        self.supply_step_v = number(budget, "step_v", where)
        self.supply_sensed_a = number(budget, "sensed_a", where)
        self.supply_bleed_a = number(budget, "bleed_a", where)
        self.supply_copy_error = number(budget, "copy_error", where)

        reference = section(table, "transistors", where)
        self.transistor_onset_a = number(reference, "onset_a", where)
        self.transistor_f50_hz = number(reference, "f50_hz", where)

        for key in ("stage_capacitance_f", "swing_v", "shape", "clamp_a"):
            if getattr(self, key) <= 0:
                raise FitError(f"{where}: {key} must be positive")
        if min(self.bleed_a) <= 0:
            raise FitError(f"{where}: bleed_a must be positive")


class Model:
    def __init__(self, corners):
        if not corners:
            raise FitError("the fit holds no corner")
        self.corners = corners

    def fit(self, corner):
        if corner not in self.corners:
            raise FitError(f"no fit for corner {corner}")
        return self.corners[corner]

    # copy: I_copy = I_sensed (1 + e_copy) / K
    def copy_error(self, i_sensed_a, corner="tt"):
        fit = self.fit(corner)
        return interpolate(i_sensed_a, fit.copy_sensed_a, fit.copy_error)

    def copy_a(self, i_sensed_a, corner="tt"):
        return i_sensed_a * (1 + self.copy_error(i_sensed_a, corner)) / K

    # onset: the stage with the largest bleeder-to-copy ratio sets I_bleed
    def onset_stage(self, corner="tt"):
        bleed = self.fit(corner).bleed_a
        return bleed.index(max(bleed)) + 1

    def bleed_a(self, corner="tt"):
        return max(self.fit(corner).bleed_a)

    # I_on = K I_bleed / (1 + e_copy(I_on)), solved by bisection since e_copy moves with
    # current: the copy of I_on is I_bleed
    def onset_a(self, corner="tt"):
        bleed = self.bleed_a(corner)
        low, high = 0.2 * K * bleed, 5 * K * bleed
        if not self.copy_a(low, corner) < bleed < self.copy_a(high, corner):
            raise FitError(f"onset at {corner} lies outside {low * 1e6:.1f} to {high * 1e6:.1f} uA")
        while high - low > 1e-12 * low:
            middle = 0.5 * (low + high)
            if self.copy_a(middle, corner) < bleed:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # frequency: stage k charges its node on the copy's excess over its own bleeder, in
    # t_k = C_stage V_swing / (s (I_copy - I_bleed,k)), with s the fitted shape, so
    # f = 1 / (sum of t_k + t_offset). With five equal bleeders and no offset this is
    # f = s (I_copy - I_bleed) / (N C_stage V_swing). The fitted offset is the fast falls less
    # the shortening of the rises at high current, and it is negative at the fast corners.
    def rise_s(self, i_copy_a, corner="tt"):
        fit = self.fit(corner)
        ring_current = min(i_copy_a, fit.clamp_a)             # copy limited at the clamp
        if ring_current <= self.bleed_a(corner):
            return math.inf
        return sum(fit.stage_capacitance_f * fit.swing_v / (fit.shape * (ring_current - bleed))
                   for bleed in fit.bleed_a)

    def ring_frequency_hz(self, i_copy_a, corner="tt"):
        rise = self.rise_s(i_copy_a, corner)
        if math.isinf(rise):
            return 0.0
        period = rise + self.fit(corner).offset_s
        if period <= 0:
            raise FitError(f"the fit at {corner} gives no period at a copy of {i_copy_a * 1e6:.2f} uA")
        return 1 / period

    def frequency_hz(self, i_sensed_a, corner="tt"):
        return self.ring_frequency_hz(self.copy_a(i_sensed_a, corner), corner)

    def clamp_frequency_hz(self, corner="tt"):
        return self.ring_frequency_hz(self.fit(corner).clamp_a, corner)

    # count: N = floor(f T_count), saturating at 255. The ring counts from the second
    # edge after the gate rises to the second edge after it falls, and the count is taken
    # one reference cycle after the fall, so a ring slower than 2 / READ_DELAY_S (20 MHz)
    # loses the edges that come later: T_count = T_gate - max(0, 2 / f - READ_DELAY_S).
    def count_time_s(self, frequency_hz):
        if frequency_hz <= 0:
            return T_GATE
        return T_GATE - max(0.0, SYNCHRONIZER_EDGES / frequency_hz - READ_DELAY_S)

    def count(self, i_sensed_a, corner="tt"):
        frequency = self.frequency_hz(i_sensed_a, corner)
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

    # supply: K I_bleed / (1 + e_copy) with the bleeder and copy error of a stepped supply,
    # less the same at the corner's own, both with e_copy taken at one sensed current
    def onset_supply_shift_a(self, corner="tt"):
        fit = self.fit(corner)
        stepped = K * fit.supply_bleed_a / (1 + fit.supply_copy_error)
        nominal = K * self.bleed_a(corner) / (1 + self.copy_error(fit.supply_sensed_a, corner))
        return stepped - nominal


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
        fit = model.fit(corner)
        rows.append((f"supply, {corner}", f"model onset shift for {fit.supply_step_v * 1000:+.0f} mV",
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
    print("Onset by corner (model from block simulations, transistors from the onset bench's ramp)")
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
    print("Frequency (MHz) and count against sensed current (model; jitter is an estimate from .noise)")
    print()
    print("| Corner | " + " | ".join(f"{current} uA" for current in currents_ua) +
          " | Clamp | f50, transistors | Count error (LSB, estimate) |")
    print("|---|" + "---|" * (len(currents_ua) + 3))
    for corner in corners:
        fit = model.fit(corner)
        cells = []
        for current in currents_ua:
            frequency = model.frequency_hz(current * 1e-6, corner)
            cells.append(f"{frequency / 1e6:.1f} ({model.count(current * 1e-6, corner)})")
        clamp = model.clamp_frequency_hz(corner)
        cells.append(f"{clamp / 1e6:.1f} ({min(COUNT_FULL, math.floor(clamp * T_GATE))})")
        cells.append(f"{fit.transistor_f50_hz / 1e6:.1f}")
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
