import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import freq_post
import hardshort_post
import hfs_wave
import ring_post

CASES = os.path.join(ROOT, "tests", "cases")
SUPPLY = 1.2


def clock(frequency, start, stop, step=0.1e-9, rise_fraction=0.2):
    """Trapezoid clock of `frequency` between start and stop, low elsewhere."""
    time = []
    values = []
    t = 0.0
    while t < stop + 50e-9:
        time.append(t)
        if start <= t < stop and frequency > 0:
            phase = ((t - start) * frequency) % 1.0
            edge = rise_fraction / 2
            if phase < edge:
                value = phase / edge
            elif phase < 0.5:
                value = 1.0
            elif phase < 0.5 + edge:
                value = 1.0 - (phase - 0.5) / edge
            else:
                value = 0.0
        else:
            value = 0.0
        values.append(SUPPLY * value)
        t += step
    return time, values


def pulses(highs, stop, step=0.05e-9, edge=0.5e-9, start=0.0):
    """Trapezoid pulses that pass mid-supply at each (rise, fall) pair, low elsewhere."""
    highs = sorted(highs)
    time = []
    values = []
    index = 0
    t = start
    while t < stop:
        while index < len(highs) and highs[index][1] + edge / 2 <= t:
            index += 1
        value = 0.0
        if index < len(highs):
            rise, fall = highs[index]
            if rise - edge / 2 <= t:
                value = min(1.0, (t - rise) / edge + 0.5, (fall - t) / edge + 0.5)
        time.append(t)
        values.append(SUPPLY * max(0.0, value))
        t += step
    return time, values


def write_wrdata(path, time, *columns):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {column[index]:.6e}" for column in columns) + "\n")


class EdgeTests(unittest.TestCase):
    def test_ten_megahertz_edges(self):
        time, values = clock(10e6, 0.0, 1e-6)
        edges = hfs_wave.rising_edges(time, values, 0.1 * SUPPLY, 0.9 * SUPPLY)
        self.assertEqual(len(edges), 10)
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        self.assertAlmostEqual(period, 100e-9, delta=0.5e-9)
        # the rise passes mid-supply a quarter of the edge after the cycle starts
        self.assertAlmostEqual(edges[1], 100e-9 + 5e-9, delta=0.3e-9)

    def test_falling_edges_are_not_counted(self):
        time, values = clock(10e6, 0.0, 1e-6)
        inverted = [SUPPLY - value for value in values]
        edges = hfs_wave.rising_edges(time, inverted, 0.1 * SUPPLY, 0.9 * SUPPLY)
        # the inverted clock starts high, so its first rise comes half a period late
        self.assertAlmostEqual(edges[0], 50e-9 + 5e-9, delta=0.3e-9)

    def test_partial_swing_is_not_a_cycle(self):
        time, values = clock(10e6, 0.0, 1e-6)
        small = [0.6 * value for value in values]
        self.assertEqual(hfs_wave.full_cycles(time, small, 0.12, 1.08, 0.0, 1e-6), 0)

    def test_thresholds_must_be_ordered(self):
        with self.assertRaises(hfs_wave.WaveformError):
            hfs_wave.rising_edges([0, 1], [0, 1], 0.9, 0.1)

    def test_binned_frequency_and_order(self):
        time_slow, slow = clock(10e6, 0.0, 1e-6)
        time_fast, fast = clock(20e6, 0.0, 1e-6)
        edges = hfs_wave.rising_edges(time_slow, slow, 0.12, 1.08)
        edges += [1e-6 + edge for edge in hfs_wave.rising_edges(time_fast, fast, 0.12, 1.08)]
        frequencies = hfs_wave.binned_frequency(edges, [(0, 1e-6), (1e-6, 2e-6)])
        self.assertAlmostEqual(frequencies[0], 10e6, delta=0.1e6)
        self.assertAlmostEqual(frequencies[1], 20e6, delta=0.2e6)
        self.assertTrue(hfs_wave.strictly_rising(frequencies))
        self.assertFalse(hfs_wave.strictly_rising(list(reversed(frequencies))))
        self.assertFalse(hfs_wave.strictly_rising([1.0, 3.0, 2.0]))
        self.assertFalse(hfs_wave.strictly_rising([2.0, 2.0]))


class PulseTests(unittest.TestCase):
    def test_uneven_duty(self):
        # 30% duty at 10 MHz: 30 ns high, 70 ns low
        highs = [(100e-9 * k + 10e-9, 100e-9 * k + 40e-9) for k in range(10)]
        time, values = pulses(highs, 1e-6)
        high, low = hfs_wave.shortest_pulses(time, values, 0.12, 1.08, 0.0, 1e-6)
        self.assertAlmostEqual(high, 30e-9, delta=0.2e-9)
        self.assertAlmostEqual(low, 70e-9, delta=0.2e-9)

    def test_inverted_swaps_high_and_low(self):
        highs = [(100e-9 * k + 10e-9, 100e-9 * k + 40e-9) for k in range(10)]
        time, values = pulses(highs, 1e-6)
        inverted = [SUPPLY - value for value in values]
        high, low = hfs_wave.shortest_pulses(time, inverted, 0.12, 1.08, 0.0, 1e-6)
        self.assertAlmostEqual(high, 70e-9, delta=0.2e-9)
        self.assertAlmostEqual(low, 30e-9, delta=0.2e-9)

    def test_shortest_pulse_wins_wherever_it_lies(self):
        wide = [(100e-9 * k + 10e-9, 100e-9 * k + 60e-9) for k in range(10)]
        for narrow_index in (1, 8):
            highs = list(wide)
            rise, _ = highs[narrow_index]
            highs[narrow_index] = (rise, rise + 5e-9)
            time, values = pulses(highs, 1e-6)
            high, low = hfs_wave.shortest_pulses(time, values, 0.12, 1.08, 0.0, 1e-6)
            self.assertAlmostEqual(high, 5e-9, delta=0.2e-9)
            self.assertAlmostEqual(low, 50e-9, delta=0.2e-9)

    def test_window_limits_the_pulses(self):
        highs = [(100e-9 * k + 10e-9, 100e-9 * k + 60e-9) for k in range(10)]
        highs[2] = (210e-9, 212e-9)
        time, values = pulses(highs, 1e-6)
        high, _ = hfs_wave.shortest_pulses(time, values, 0.12, 1.08, 300e-9, 1e-6)
        self.assertAlmostEqual(high, 50e-9, delta=0.2e-9)

    def test_static_clock_fails(self):
        time = [0.0, 1e-6]
        with self.assertRaises(hfs_wave.WaveformError):
            hfs_wave.shortest_pulses(time, [0.0, 0.0], 0.12, 1.08, 0.0, 1e-6)


class FileTests(unittest.TestCase):
    def test_garbled_number_fails(self):
        with self.assertRaises(hfs_wave.WaveformError):
            hfs_wave.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), 2)

    def test_short_row_fails(self):
        with self.assertRaises(hfs_wave.WaveformError):
            hfs_wave.read_wrdata(os.path.join(CASES, "short_row_wrdata.txt"), 2)

    def test_missing_file_fails(self):
        with self.assertRaises(hfs_wave.WaveformError):
            hfs_wave.read_wrdata(os.path.join(CASES, "no_such_file.txt"), 2)

    def test_post_scripts_exit_nonzero_on_garbled_input(self):
        for script, name in (("ring_post.py", "ring.txt"), ("freq_post.py", "freq.txt"),
                             ("hardshort_post.py", "hardshort.txt")):
            with tempfile.TemporaryDirectory() as folder:
                with open(os.path.join(CASES, "garbled_wrdata.txt")) as source:
                    text = source.read()
                with open(os.path.join(folder, name), "w") as target:
                    target.write(text)
                result = run_post(script, folder)
                self.assertNotEqual(result.returncode, 0, script)
                self.assertNotIn(" = ", result.stdout)

    def test_post_scripts_exit_nonzero_on_missing_input(self):
        for script in ("ring_post.py", "freq_post.py", "hardshort_post.py"):
            with tempfile.TemporaryDirectory() as folder:
                result = run_post(script, folder)
                self.assertNotEqual(result.returncode, 0, script)


def run_post(script, folder):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", script)],
        env=dict(os.environ, SIGNOFF_DIR=folder),
        capture_output=True,
        text=True,
    )


class RingPostTests(unittest.TestCase):
    def test_static_then_running(self):
        # static through the 8 uA window, 10 MHz through the 45 uA window
        start = ring_post.WINDOWS["cycles_8u"][1] + 0.5e-6
        stop = ring_post.WINDOWS["cycles_45u"][1] + 0.5e-6
        time, values = clock(10e6, start, stop, step=0.5e-9)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ring.txt")
            write_wrdata(path, time, values, [SUPPLY] * len(time))
            figures = ring_post.measure(path)
        self.assertEqual(figures["cycles_8u"], 0)
        self.assertEqual(figures["cycles_45u"], 20)

    def test_dead_supply_fails(self):
        time, values = clock(10e6, 6e-6, 9e-6, step=1e-9)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ring.txt")
            write_wrdata(path, time, values, [0.0] * len(time))
            with self.assertRaises(hfs_wave.WaveformError):
                ring_post.measure(path)


class HardshortPostTests(unittest.TestCase):
    def test_pulses_in_both_windows(self):
        # 20 MHz at 40% duty before the short, 100 MHz at 30% duty under it
        start, stop = hardshort_post.WINDOWS["reference"]
        highs = [(start + 50e-9 * k + 5e-9, start + 50e-9 * k + 25e-9) for k in range(int((stop - start) / 50e-9))]
        start, stop = hardshort_post.WINDOWS["short"]
        highs += [(start + 10e-9 * k + 2e-9, start + 10e-9 * k + 5e-9) for k in range(int((stop - start) / 10e-9))]
        time, values = pulses(highs, stop + 0.1e-6, step=0.1e-9, edge=0.4e-9, start=4.9e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "hardshort.txt")
            write_wrdata(path, time, values, [SUPPLY] * len(time))
            figures = hardshort_post.measure(path)
        self.assertAlmostEqual(figures["high_short_ns"], 3.0, delta=0.2)
        self.assertAlmostEqual(figures["low_short_ns"], 7.0, delta=0.2)
        self.assertAlmostEqual(figures["high_reference_ns"], 20.0, delta=0.2)
        self.assertAlmostEqual(figures["low_reference_ns"], 30.0, delta=0.2)


class FreqPostTests(unittest.TestCase):
    def chirp(self, frequency_of_current, step=0.25e-9, duty=0.5):
        """Clock whose frequency follows the ramp of the freq deck."""
        time = []
        values = []
        phase = 0.0
        t = 0.0
        while t < freq_post.CLAMP_WINDOW_S[1]:
            if t < freq_post.RAMP_START_S:
                frequency = 0.0
            elif t < freq_post.time_at(100.0):
                current = freq_post.RAMP_START_UA + (t - freq_post.RAMP_START_S) * freq_post.RAMP_RATE_UA_PER_S
                frequency = frequency_of_current(current)
            else:
                frequency = frequency_of_current(100.0)
            phase = (phase + frequency * step) % 1.0
            value = 1.0 if (frequency > 0 and phase < duty) else 0.0
            time.append(t)
            values.append(SUPPLY * value)
            t += step
        return time, values

    def measure(self, frequency_of_current, duty=0.5):
        time, values = self.chirp(frequency_of_current, duty=duty)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "freq.txt")
            write_wrdata(path, time, values, [SUPPLY] * len(time))
            return freq_post.measure(path)

    def test_linear_rise(self):
        figures = self.measure(lambda current: 0.5e6 * current)
        self.assertAlmostEqual(figures["f50_mhz"], 25.0, delta=0.5)
        self.assertAlmostEqual(figures["f100_mhz"], 48.75, delta=1.0)
        self.assertEqual(figures["monotonic"], 1)

    def test_clamp_pulse_widths(self):
        # 50 MHz held past 100 uA, high for 30% of the period
        figures = self.measure(lambda current: 0.5e6 * current, duty=0.3)
        self.assertAlmostEqual(figures["fclamp_mhz"], 50.0, delta=1.0)
        self.assertAlmostEqual(figures["high_clamp_ns"], 6.0, delta=0.3)
        self.assertAlmostEqual(figures["low_clamp_ns"], 14.0, delta=0.3)

    def test_dip_is_not_monotonic(self):
        figures = self.measure(lambda current: 0.5e6 * (current - 10.0 if 70 <= current < 75 else current))
        self.assertEqual(figures["monotonic"], 0)

    def test_falling_is_not_monotonic(self):
        figures = self.measure(lambda current: 0.5e6 * (150.0 - current))
        self.assertEqual(figures["monotonic"], 0)


if __name__ == "__main__":
    unittest.main()
