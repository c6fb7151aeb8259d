"""Shortest high and low time of ring_clk under the hard short of the hardshort bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hfs_wave

# the gate of the window under the short, and of the window at 100 uA before it
WINDOWS = {"short": (6.95e-6, 8.55e-6), "reference": (5.05e-6, 6.65e-6)}


def measure(path):
    time, clock, level = hfs_wave.read_clock(path)
    figures = {}
    for name, (start, stop) in WINDOWS.items():
        high, low = hfs_wave.shortest_pulses(time, clock, 0.1 * level, 0.9 * level, start, stop)
        figures[f"high_{name}_ns"] = high * 1e9
        figures[f"low_{name}_ns"] = low * 1e9
    return figures


def main():
    hfs_wave.run_post("hardshort.txt", measure, "{:.4g}")


if __name__ == "__main__":
    main()
