import json
import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import collect
import hfs_model
import measure
import model_bench

CASES = os.path.join(ROOT, "tests", "cases")
BLEED = [1.8e-6, 1.6e-6, 1.8e-6, 2.0e-6, 1.4e-6]


GRID = [(1.2, 27.0), (1.08, 27.0), (1.2, -40.0)]


def grid_table(vdd, temp, **changes):
    """One grid point: 40 fF stages tripping at 0.4 V, unit mirrors, flat copy error."""
    table = {
        "vdd_v": vdd,
        "temp_c": temp,
        "bleed_a": list(BLEED),
        "mirror": [1.0] * 5,
        "trip_v": 0.4,
        "stage_capacitance_f": 40e-15,
        "clamp_a": 16e-6,
        "shape": 1.0,
        "offset_s": 0.0,
        "copy_error": {"sensed_a": [15e-6, 20e-6, 50e-6, 100e-6], "error": [0.0, 0.0, 0.0, 0.0]},
    }
    table.update(changes)
    return table


def corner_table(grid=None, **changes):
    """A plausible fit of a corner at 1.08 V and -40 C from three other points of its process.

    Keyword arguments of a grid point's table apply to every grid point, top-level keys replace
    their sections.
    """
    point_keys = {"bleed_a", "mirror", "trip_v", "stage_capacitance_f", "copy_error", "clamp_a", "shape", "offset_s"}
    point_changes = {key: value for key, value in changes.items() if key in point_keys}
    table = {
        "vdd_v": 1.08,
        "temp_c": -40.0,
        "grid": grid or [grid_table(vdd, temp, **point_changes) for vdd, temp in GRID],
        "jitter": {"copy_a": [4.5e-6, 10e-6], "charge_sigma_c": [0.0, 0.0], "net_current_a": [2.5e-6, 8e-6]},
        "transistors": {"onset_a": 20e-6, "sensed_a": [25e-6, 50e-6, 100e-6],
                        "frequency_hz": [7.5e6, 37.5e6, 100e6], "clamp_hz": 175e6},
    }
    for key in ("jitter", "transistors", "vdd_v", "temp_c"):
        if key in changes:
            table[key] = changes[key]
    return table


def model_of(**changes):
    return hfs_model.Model({"tt": hfs_model.CornerFit("tt", corner_table(**changes))})


def trapezoid_clock(frequency, stop, step=0.05e-9, edge=0.5e-9, level=1.2):
    time = []
    values = []
    t = 0.0
    period = 1 / frequency
    while t < stop:
        phase = (t % period) / period * period
        if phase < edge:
            value = phase / edge
        elif phase < period / 2:
            value = 1.0
        elif phase < period / 2 + edge:
            value = 1.0 - (phase - period / 2) / edge
        else:
            value = 0.0
        time.append(t)
        values.append(level * value)
        t += step
    return time, values


class LineFitTests(unittest.TestCase):
    def test_frequency_current_line(self):
        # 12 MHz per uA above 1.9 uA
        currents = [4.5e-6, 5.5e-6, 7.5e-6, 10e-6]
        frequencies = [12e12 * (current - 1.9e-6) for current in currents]
        slope, intercept = measure.line_fit(currents, frequencies)
        self.assertAlmostEqual(slope / 12e12, 1.0, places=9)
        self.assertAlmostEqual(intercept / -22.8e6, 1.0, places=9)
        slope, intercept = measure.line_fit(currents[::-1], frequencies[::-1])
        self.assertAlmostEqual(slope / 12e12, 1.0, places=9)

    def test_line_fit_needs_two_distinct_points(self):
        with self.assertRaises(measure.MeasureError):
            measure.line_fit([1.0], [2.0])
        with self.assertRaises(measure.MeasureError):
            measure.line_fit([1.0, 1.0], [2.0, 3.0])

    def staircase(self, **changes):
        model = model_of(**changes)
        copies = [4.5e-6, 5.5e-6, 7.5e-6, 10e-6]
        return [(copy, model.ring_frequency_hz(copy, "tt", 1.2, 27.0)) for copy in copies]

    def test_shape_and_period_offset_return(self):
        for offset in (1e-9, -1e-9):
            shape, fitted = model_bench.fit_shape(self.staircase(shape=2.5, offset_s=offset), grid_table(1.2, 27.0))
            self.assertAlmostEqual(shape, 2.5, places=9)
            self.assertAlmostEqual(fitted * 1e9, offset * 1e9, places=6)

    def test_mirror_and_trip_enter_the_shape(self):
        # stages pulling up on twice the copy, and a trip twice as high, cancel
        points = self.staircase(shape=2.5)
        shape, _ = model_bench.fit_shape(points, grid_table(1.2, 27.0, mirror=[2.0] * 5, trip_v=0.8))
        self.assertAlmostEqual(shape, 2.5, places=9)
        shape, _ = model_bench.fit_shape(points, grid_table(1.2, 27.0, mirror=[2.0] * 5))
        self.assertAlmostEqual(shape, 1.25, places=9)

    def test_stage_rise_known_answer(self):
        # 40 fF to 0.4 V on twice the 1 uA excess
        self.assertAlmostEqual(hfs_model.stage_rise_s(40e-15, 0.4, 2.0, 3e-6, 2e-6) / 8e-9, 1.0, places=12)

    def test_shape_rejects_a_copy_under_the_bleeder(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_shape([(1.5e-6, 1e6), (5e-6, 3e7)], grid_table(1.2, 27.0))


class GridTests(unittest.TestCase):
    def linear_grid(self, trip, bleed):
        return [grid_table(vdd, temp, trip_v=trip(vdd, temp), bleed_a=[bleed(vdd, temp)] * 5) for vdd, temp in GRID]

    def test_plane_predicts_off_the_grid(self):
        # trip follows the supply, the bleeders the temperature; a swap of the axes would miss both
        model = hfs_model.Model({"ss": hfs_model.CornerFit("ss", corner_table(grid=self.linear_grid(
            lambda vdd, temp: 0.1 + 0.25 * vdd, lambda vdd, temp: 2e-6 * (1 + 0.002 * (temp - 27)))))})
        point = model.at("ss")
        self.assertAlmostEqual(point.trip_v, 0.1 + 0.25 * 1.08, places=12)
        self.assertAlmostEqual(point.bleed_a[0] / (2e-6 * (1 - 0.002 * 67)), 1.0, places=12)
        point = model.at("ss", vdd=1.32, temp=85.0)
        self.assertAlmostEqual(point.trip_v, 0.1 + 0.25 * 1.32, places=12)
        self.assertAlmostEqual(point.bleed_a[0] / (2e-6 * (1 + 0.002 * 58)), 1.0, places=12)

    def test_onset_follows_the_bleeders_over_temperature(self):
        model = hfs_model.Model({"ss": hfs_model.CornerFit("ss", corner_table(grid=self.linear_grid(
            lambda vdd, temp: 0.4, lambda vdd, temp: 2e-6 * (1 + 0.002 * (temp - 27)))))})
        self.assertAlmostEqual(model.onset_a("ss") / (10 * 2e-6 * (1 - 0.002 * 67)), 1.0, places=9)
        self.assertAlmostEqual(model.onset_a("ss", temp=85.0) / (10 * 2e-6 * (1 + 0.002 * 58)), 1.0, places=9)

    def test_supply_shift_from_the_supply_slope(self):
        # the bleeders rise 1 uA per volt, so 120 mV up moves the onset by 1.2 uA
        model = hfs_model.Model({"ss": hfs_model.CornerFit("ss", corner_table(grid=self.linear_grid(
            lambda vdd, temp: 0.4, lambda vdd, temp: 2e-6 + 1e-6 * (vdd - 1.08))))})
        self.assertEqual(model.supply_step_v("ss"), 0.12)
        self.assertAlmostEqual(model.onset_supply_shift_a("ss") / 1.2e-6, 1.0, places=6)

    def test_dynamics_follow_temperature(self):
        # the period offset falls 1 ns per 100 C; at 85 C it is 0.58 ns under its 27 C value
        grid = [grid_table(vdd, temp, bleed_a=[2e-6] * 5, offset_s=1e-9 - 1e-11 * (temp - 27)) for vdd, temp in GRID]
        model = hfs_model.Model({"ss": hfs_model.CornerFit("ss", corner_table(grid=grid))})
        expected = 1 / (1 / 37.5e6 + 1e-9 - 0.58e-9)
        self.assertAlmostEqual(model.frequency_hz(50e-6, "ss", vdd=1.2, temp=85.0) / expected, 1.0, places=9)

    def test_grid_point_at_the_corner_fails(self):
        grid = [grid_table(vdd, temp) for vdd, temp in [(1.2, 27.0), (1.08, 27.0), (1.08, -40.0)]]
        with self.assertRaises(hfs_model.FitError):
            hfs_model.CornerFit("ss", corner_table(grid=grid))

    def test_grid_on_one_line_fails(self):
        grid = [grid_table(vdd, temp) for vdd, temp in [(1.2, 27.0), (1.08, 27.0), (1.32, 27.0)]]
        with self.assertRaises(hfs_model.FitError):
            hfs_model.CornerFit("ss", corner_table(grid=grid))

    def test_grid_points_of_the_bench(self):
        self.assertEqual(model_bench.grid_points(1.08, -40.0), [(1.2, 27.0), (1.08, 27.0), (1.2, -40.0)])
        self.assertEqual(model_bench.grid_points(1.32, 85.0), [(1.2, 27.0), (1.32, 27.0), (1.2, 85.0)])
        self.assertEqual(model_bench.grid_points(1.2, 27.0), list(model_bench.NOMINAL_GRID))
        with self.assertRaises(model_bench.BenchError):
            model_bench.grid_points(1.2, -40.0)

    def test_grid_header_moves_supply_and_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* ss\n.lib models.lib mos_ss\n.temp -40\n.param vdd=1.08\n")
            path = model_bench.grid_header(folder, header, 1.2, 27.0, "grid0")
            with open(path) as handle:
                lines = handle.read().splitlines()
            self.assertEqual(lines, ["* ss", ".lib models.lib mos_ss", ".temp 27", ".param vdd=1.2"])
            with open(header, "w") as handle:
                handle.write("* ss\n.temp -40\n")
            with self.assertRaises(model_bench.BenchError):
                model_bench.grid_header(folder, header, 1.2, 27.0, "grid0")


class ReferenceTests(unittest.TestCase):
    def test_worst_frequency_error_in_either_order(self):
        for measured in ([6.25e6 / 1.2, 37.5e6, 100e6 / 1.05], [6.25e6 / 1.05, 37.5e6, 100e6 / 1.2]):
            reference = {"onset_a": 20e-6, "sensed_a": [25e-6, 50e-6, 100e-6], "frequency_hz": measured,
                         "clamp_hz": 175e6}
            model = model_of(bleed_a=[2e-6] * 5, transistors=reference)
            errors = model.frequency_errors_pct("tt")
            self.assertEqual([where for where, *_ in errors], [25e-6, 50e-6, 100e-6, "clamp"])
            self.assertAlmostEqual(model.freq_error_pct("tt"), 20.0, places=6)

    def test_static_transistors_against_a_running_model(self):
        reference = {"onset_a": 20e-6, "sensed_a": [25e-6], "frequency_hz": [0.0], "clamp_hz": 175e6}
        model = model_of(bleed_a=[2e-6] * 5, transistors=reference)
        self.assertEqual(model.freq_error_pct("tt"), math.inf)


class CrossingTests(unittest.TestCase):
    def test_zero_crossing_either_order(self):
        self.assertAlmostEqual(measure.zero_crossing(1.6e-6, -0.4e-6, 2.4e-6, 0.4e-6), 2.0e-6, places=15)
        self.assertAlmostEqual(measure.zero_crossing(2.4e-6, 0.4e-6, 1.6e-6, -0.4e-6), 2.0e-6, places=15)
        self.assertAlmostEqual(measure.zero_crossing(1.6e-6, -0.1e-6, 2.4e-6, 0.7e-6), 1.7e-6, places=15)

    def test_flat_line_has_no_crossing(self):
        with self.assertRaises(measure.MeasureError):
            measure.zero_crossing(1.0, 0.5, 2.0, 0.5)

    def test_first_crossing_falling_and_rising(self):
        voltages = [0.1 + 0.01 * index for index in range(61)]
        falling = [0.4 - voltage for voltage in voltages]
        self.assertAlmostEqual(measure.first_crossing(voltages, falling), 0.4, places=9)
        rising = [voltage - 0.25 for voltage in voltages]
        self.assertAlmostEqual(measure.first_crossing(voltages, rising), 0.25, places=9)
        with self.assertRaises(measure.MeasureError):
            measure.first_crossing(voltages, [1.0] * len(voltages))

    def test_interpolate_and_extrapolate(self):
        self.assertAlmostEqual(measure.interpolate(0.3, [0.24, 0.54], [1.9, 2.06]), 1.932, places=9)
        self.assertAlmostEqual(measure.interpolate(0.6, [0.24, 0.54], [1.9, 2.06]), 2.092, places=9)
        with self.assertRaises(measure.MeasureError):
            measure.interpolate(0.3, [0.54, 0.24], [2.06, 1.9])


class PlateauTests(unittest.TestCase):
    def test_settled_plateau(self):
        time = [index * 1e-9 for index in range(1001)]
        values = [2e-6 * (1 - math.exp(-t / 50e-9)) for t in time]
        self.assertAlmostEqual(measure.settled_mean(time, values, 1e-6, 0.1e-6, 0.01) / 2e-6, 1.0, places=6)

    def test_drifting_plateau_fails(self):
        time = [index * 1e-9 for index in range(1001)]
        values = [2e-6 * (1 + t / 1e-6) for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.settled_mean(time, values, 1e-6, 0.1e-6, 0.01)

    def test_value_at_a_time(self):
        time = [0.0, 1e-9, 1e-9, 3e-9]
        values = [0.0, 1.0, 2.0, 4.0]
        self.assertAlmostEqual(measure.value_at(time, values, 0.5e-9), 0.5, places=12)
        self.assertAlmostEqual(measure.value_at(time, values, 2e-9), 3.0, places=12)
        with self.assertRaises(measure.MeasureError):
            measure.value_at(time, values, 4e-9)

    def test_window_outside_the_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.window_mean([0.0, 1e-6], [0.0, 1.0], 0.5e-6, 2e-6)

    def test_ramp_capacitance(self):
        slew = 0.3 / 0.1e-6
        capacitance = measure.ramp_capacitance(1e-6 - 40e-15 * slew, 1e-6 + 40e-15 * slew, slew)
        self.assertAlmostEqual(capacitance * 1e15, 40.0, places=9)

    def test_swapped_ramps_fail(self):
        slew = 0.3 / 0.1e-6
        with self.assertRaises(measure.MeasureError):
            measure.ramp_capacitance(1e-6 + 40e-15 * slew, 1e-6 - 40e-15 * slew, slew)


class FrequencyTests(unittest.TestCase):
    def test_window_frequency_of_a_known_clock(self):
        time, values = trapezoid_clock(25e6, 1e-6)
        edges = measure.hfs_wave.rising_edges(time, values, 0.12, 1.08)
        self.assertAlmostEqual(measure.window_frequency(edges, 0.2e-6, 0.6e-6) / 25e6, 1.0, places=4)

    def test_too_few_edges_fail(self):
        time, values = trapezoid_clock(5e6, 1e-6)
        edges = measure.hfs_wave.rising_edges(time, values, 0.12, 1.08)
        with self.assertRaises(measure.MeasureError):
            measure.window_frequency(edges, 0.2e-6, 0.5e-6)


class NoiseTests(unittest.TestCase):
    FREQUENCIES = [1e3 * 10 ** (index / 10) for index in range(71)]

    def test_white_noise_charge_over_the_gate(self):
        density = 2e-12
        variance = measure.gated_charge_variance(self.FREQUENCIES, [density] * 71, 1.6e-6)
        self.assertAlmostEqual(variance / (density ** 2 * 1.6e-6 / 2), 1.0, places=2)

    def test_charge_scales_with_power_and_gate(self):
        base = measure.gated_charge_variance(self.FREQUENCIES, [1e-12] * 71, 1.6e-6)
        double = measure.gated_charge_variance(self.FREQUENCIES, [2e-12] * 71, 1.6e-6)
        longer = measure.gated_charge_variance(self.FREQUENCIES, [1e-12] * 71, 3.2e-6)
        self.assertAlmostEqual(double / base, 4.0, places=6)
        self.assertAlmostEqual(longer / base, 2.0, places=2)

    def test_bad_spectra_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.gated_charge_variance([1e3, 1e3], [1e-12, 1e-12], 1.6e-6)
        with self.assertRaises(measure.MeasureError):
            measure.gated_charge_variance([1e3, 1e4], [1e-12, -1e-12], 1.6e-6)


class WorstTests(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst([1.0, -3.0]), -3.0)
        self.assertEqual(measure.worst([-3.0, 1.0]), -3.0)
        self.assertEqual(measure.worst([2.0, 5.0]), 5.0)
        self.assertEqual(measure.worst([5.0, 2.0]), 5.0)

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst([])


class ModelTests(unittest.TestCase):
    def test_onset_with_a_flat_copy_error(self):
        error = {"sensed_a": [15e-6, 100e-6], "error": [0.05, 0.05]}
        model = model_of(copy_error=error)
        self.assertAlmostEqual(model.onset_a() / (10 * 2.0e-6 / 1.05), 1.0, places=9)
        self.assertEqual(model.onset_stage(), 4)

    def test_onset_is_a_fixed_point_of_a_sloped_copy_error(self):
        error = {"sensed_a": [15e-6, 30e-6], "error": [0.06, -0.03]}
        model = model_of(copy_error=error)
        onset = model.onset_a()
        self.assertAlmostEqual(onset * (1 + model.copy_error(onset)) / hfs_model.K / 2.0e-6, 1.0, places=8)
        self.assertGreater(onset, 15e-6)
        self.assertLess(onset, 30e-6)

    def test_equal_bleeders_give_the_charge_law(self):
        model = model_of(bleed_a=[2e-6] * 5)
        # f = s m (I_copy - I_bleed) / (N C V_trip) = 3 uA / (5 x 40 fF x 0.4 V)
        self.assertAlmostEqual(model.frequency_hz(50e-6) / 37.5e6, 1.0, places=9)
        self.assertEqual(model.count(50e-6), 60)

    def test_static_below_the_onset_and_clamped_above(self):
        model = model_of()
        self.assertEqual(model.frequency_hz(19e-6), 0.0)
        self.assertEqual(model.count(19e-6), 0)
        self.assertEqual(model.frequency_hz(500e-6), model.clamp_frequency_hz())
        self.assertGreater(model.frequency_hz(150e-6), model.frequency_hz(100e-6))

    def test_count_saturates(self):
        model = model_of(clamp_a=1e-3)
        self.assertEqual(model.count(900e-6), 255)

    def test_count_error_is_quantization_without_jitter(self):
        self.assertAlmostEqual(model_of().count_error_lsb(), 1.0, places=12)

    def test_slow_ring_loses_the_synchronizer_edges_after_the_read(self):
        model = model_of()
        # 3.76 MHz: 2 / f = 532 ns, 432 ns after the read, so 1.168 us of 1.6 us count
        self.assertAlmostEqual(model.count_time_s(3.76e6), 1.6e-6 - 432e-9, delta=1e-9)
        # 25 MHz: the two edges come 80 ns after the fall, before the read
        self.assertEqual(model.count_time_s(25e6), 1.6e-6)
        self.assertEqual(model.count_time_s(0.0), 1.6e-6)

    def test_count_error_adds_three_sigma_of_jitter(self):
        jitter = {"copy_a": [4.5e-6, 10e-6], "charge_sigma_c": [1e-15, 1e-15], "net_current_a": [3e-6, 3e-6]}
        model = model_of(jitter=jitter)
        expected = 1 + 3 * model.frequency_hz(100e-6) * 1e-15 / 3e-6
        self.assertAlmostEqual(model.count_error_lsb(), expected, places=9)

    def test_fit_with_no_period_fails(self):
        with self.assertRaises(hfs_model.FitError):
            model_of(offset_s=-1e-6).frequency_hz(50e-6)

    def test_unknown_corner_fails(self):
        with self.assertRaises(hfs_model.FitError):
            model_of().onset_a("nokit_corner")


class FileTests(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_read_figures(self):
        figures = measure.read_figures(os.path.join(CASES, "model_command.log"), ["onset_error_pct", "count_error_lsb"])
        self.assertEqual(figures, {"onset_error_pct": 1.64988, "count_error_lsb": 2.16919})

    def test_garbled_missing_and_failed_logs(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_figures(os.path.join(CASES, "model_command_garbled.log"), ["freq_error_pct"])
        with self.assertRaises(measure.MeasureError):
            measure.read_figures(os.path.join(CASES, "model_command.log"), ["no_such_figure"])
        with self.assertRaises(measure.MeasureError):
            measure.read_figures(os.path.join(self.folder, "run.log"), ["onset_error_pct"])
        path = os.path.join(self.folder, "failed.log")
        with open(path, "w") as handle:
            handle.write("onset_ua = 19.9\nerror: no full ring cycle up to 48 uA\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_figures(path, ["onset_ua"])

    def test_load_fit(self):
        path = os.path.join(self.folder, "fit.json")
        with open(path, "w") as handle:
            json.dump({"generator": "test", "corners": {"tt": corner_table()}}, handle)
        model = hfs_model.load_fit(path)
        self.assertAlmostEqual(model.onset_a("tt") / 20e-6, 1.0, places=9)

    def test_missing_or_garbled_fit_fails(self):
        with self.assertRaises(hfs_model.FitError):
            hfs_model.load_fit(os.path.join(self.folder, "fit.json"))
        with self.assertRaises(hfs_model.FitError):
            hfs_model.load_fit(os.path.join(CASES, "model_fit_garbled.json"))
        with self.assertRaises(hfs_model.FitError):
            hfs_model.load_fit(os.path.join(CASES, "model_fit_no_shape.json"))

    def write_runs(self, corners):
        for corner in corners:
            folder = os.path.join(self.folder, "spec", "model", corner)
            os.makedirs(folder)
            shutil.copy(os.path.join(CASES, "model_command.log"), os.path.join(folder, "command.log"))
            with open(os.path.join(folder, "corner_fit.json"), "w") as handle:
                json.dump({"corner": corner, "fit": corner_table()}, handle)

    def test_collect_every_corner(self):
        self.write_runs(hfs_model.CORNERS)
        fit = collect.collect(self.folder)
        self.assertIn("generated by model/collect.py", fit["generator"])
        self.assertEqual(sorted(fit["corners"]), sorted(hfs_model.CORNERS))
        self.assertEqual(fit["checks"]["ss_cold"]["freq_error_pct"], 0.846378)

    def test_collect_fails_on_a_missing_or_garbled_corner(self):
        self.write_runs(hfs_model.CORNERS)
        os.remove(os.path.join(self.folder, "spec", "model", "ff_hot", "corner_fit.json"))
        with self.assertRaises(hfs_model.FitError):
            collect.collect(self.folder)
        shutil.copy(os.path.join(CASES, "model_command_garbled.log"),
                    os.path.join(self.folder, "spec", "model", "tt", "command.log"))
        with self.assertRaises(measure.MeasureError):
            collect.collect(self.folder, ["tt"])

    def test_collect_fails_on_another_corners_fit(self):
        self.write_runs(["tt"])
        with open(os.path.join(self.folder, "spec", "model", "tt", "corner_fit.json"), "w") as handle:
            json.dump({"corner": "ss_cold", "fit": corner_table()}, handle)
        with self.assertRaises(hfs_model.FitError):
            collect.collect(self.folder, ["tt"])


class ScheduleTests(unittest.TestCase):
    def test_phases_join_by_short_ramps(self):
        schedule = model_bench.Schedule(edge=10e-9)
        schedule.phase("start", 1e-6, copy=0.0)
        schedule.phase("plateau", 0.5e-6, copy=2e-6)
        expected = [(0.0, 0.0), (1e-6, 0.0), (1.01e-6, 2e-6)]
        self.assertEqual(len(schedule.points["copy"]), len(expected))
        for (time, value), (expected_time, expected_value) in zip(schedule.points["copy"], expected):
            self.assertAlmostEqual(time, expected_time, places=15)
            self.assertEqual(value, expected_value)
        self.assertAlmostEqual(schedule.end("plateau"), 1.5e-6, places=15)
        with self.assertRaises(model_bench.BenchError):
            schedule.end("no_such_phase")

    def test_backward_pwl_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.pwl([(1e-6, 0.0), (0.5e-6, 1.0)])

    def test_reference_deck_gets_the_corners_cells(self):
        top = {"header": "/run/header.spice", "netlist": "/run/cells.spice", "top": "/project/analog/hfs_analog.spice"}
        text = "title\n.include analog/hfs_analog.spice\n.include benches/step_limit.inc\npre_osdi $ROOT/build/osdi/x.osdi\n"
        lines = model_bench.reference_deck(text, top, "/project").splitlines()
        self.assertEqual(lines, ["title", ".include /run/header.spice", ".include /run/cells.spice",
                                 ".include /project/analog/hfs_analog.spice", ".include /project/benches/step_limit.inc",
                                 "pre_osdi /project/build/osdi/x.osdi"])
        with self.assertRaises(model_bench.BenchError):
            model_bench.reference_deck("title\n.include other.spice\n", top, "/project")

    def test_header_without_kit_libraries_fails(self):
        folder = tempfile.mkdtemp()
        try:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* nokit\n.temp 27\n")
            with self.assertRaises(model_bench.BenchError):
                model_bench.kit_osdi(header)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
