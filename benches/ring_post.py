"""Full-swing ring cycles at the squarer output in the two windows of the ring bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hfs_wave

WINDOWS = {"cycles_8u": (3.5e-6, 5.5e-6), "cycles_45u": (6.5e-6, 8.5e-6)}


def measure(path):
    time, clock, level = hfs_wave.read_clock(path)
    return {
        name: hfs_wave.full_cycles(time, clock, 0.1 * level, 0.9 * level, start, stop)
        for name, (start, stop) in WINDOWS.items()
    }


def main():
    hfs_wave.run_post("ring.txt", measure, "{}")


if __name__ == "__main__":
    main()
