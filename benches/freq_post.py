"""Ring frequency in 5 uA bins along the slow ramp of the freq bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hfs_wave

# the ramp of the deck: 45 uA at 4.5 us, 10 uA/us to 100 uA at 10 us
RAMP_START_S = 4.5e-6
RAMP_START_UA = 45.0
RAMP_RATE_UA_PER_S = 10e6
BIN_UA = 5.0
CLAMP_WINDOW_S = (10.45e-6, 10.75e-6)


def time_at(current_ua):
    return RAMP_START_S + (current_ua - RAMP_START_UA) / RAMP_RATE_UA_PER_S


def measure(path):
    time, clock, level = hfs_wave.read_clock(path)
    edges = hfs_wave.rising_edges(time, clock, 0.1 * level, 0.9 * level)
    lower_edges = [45.0 + BIN_UA * index for index in range(11)]
    bins = [(time_at(lower), time_at(lower + BIN_UA)) for lower in lower_edges]
    frequencies = hfs_wave.binned_frequency(edges, bins)
    centre = [(time_at(47.5), time_at(52.5))]
    high, low = hfs_wave.shortest_pulses(time, clock, 0.1 * level, 0.9 * level, *CLAMP_WINDOW_S)
    figures = {
        "f50_mhz": hfs_wave.binned_frequency(edges, centre)[0] / 1e6,
        "f100_mhz": frequencies[-1] / 1e6,
        "fclamp_mhz": hfs_wave.binned_frequency(edges, [CLAMP_WINDOW_S])[0] / 1e6,
        "high_clamp_ns": high * 1e9,
        "low_clamp_ns": low * 1e9,
        "monotonic": 1 if hfs_wave.strictly_rising(frequencies) and frequencies[0] > 0 else 0,
    }
    for lower, frequency in zip(lower_edges, frequencies):
        figures[f"f_{lower:.0f}u_mhz"] = frequency / 1e6
    return figures


def main():
    hfs_wave.run_post("freq.txt", measure, "{:.6g}")


if __name__ == "__main__":
    main()
