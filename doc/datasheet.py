#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.hfs_model import FitError, load_fit, onset_budget  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CONFIGS = ["hardfaultsense", "hfs_sense", "hfs_ring"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
FREQ_BINS_UA = [45 + 5 * index for index in range(11)]
VIEWS = {"layout": "extracted core", "schematic": "schematic", "model": "model"}

# rows whose benches leave the drawn core out, or are not transistor simulations
ROW_VIEWS = {
    "bias_startup": "schematic",
    "bypass_drop": "schematic",
    "model_onset": "model against the extracted core",
    "model_freq": "model against the extracted core",
    "count_error": "model",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_violations": "routed counter",
    "flow_setup": "routed counter",
    "flow_hold": "routed counter",
    "gray_bus_delay": "routed counter",
}


class DatasheetError(Exception):
    pass


# run data

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    entries = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(row)} fields")
        try:
            value = float(row[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {row[2]!r} is not a number")
        entries.append({"row": row[0], "where": row[1], "value": value, "unit": row[3],
                        "netlist": row[4]})
    if not entries:
        raise DatasheetError(f"{path}: no figures")
    return entries


def read_specs(paths):
    specs = {}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
    return specs


def margin(value, spec):
    """Distance inside the nearest bound, negative outside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    if not distances:
        raise DatasheetError(f"row {spec['name']} has no bound")
    return min(distances)


def worst(entries, spec):
    if not entries:
        raise DatasheetError(f"row {spec['name']} has no figure")
    return min(entries, key=lambda entry: margin(entry["value"], spec))


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def printed_figures(run_log):
    figures = {}
    for line in Path(run_log).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def bench_figure(run_dir, bench, name):
    """One printed figure of a bench from every run folder, keyed by the folder's path."""
    folder = Path(run_dir) / "spec" / bench
    logs = sorted(folder.glob("**/run.log"))
    if not logs:
        raise DatasheetError(f"{folder}: no run folders")
    figures = {}
    for log in logs:
        printed = printed_figures(log)
        extra = log.parent / "post.log"
        if extra.is_file():
            printed.update(printed_figures(extra))
        if name not in printed:
            raise DatasheetError(f"{log}: no figure {name}")
        figures[str(log.parent.relative_to(folder))] = printed[name]
    return figures


def by_corner(figures):
    """Figures of the nominal runs, keyed by corner."""
    return {key: value for key, value in figures.items() if key in CORNERS}


def samples_at(figures, corner):
    """Figures of the mismatch samples of one corner."""
    pattern = re.compile(re.escape(corner) + r"_sample_\d+")
    return [value for key, value in figures.items() if pattern.fullmatch(key)]


# results table

def view(config, name, netlist):
    """The netlist of a row: in the whole monitor's configuration the drawn core is
    always extracted, while signoff names a run with any schematic block schematic."""
    if name in ROW_VIEWS:
        return ROW_VIEWS[name]
    if config == "hardfaultsense":
        return "extracted core"
    return VIEWS.get(netlist, netlist)


def results(run_dirs, specs):
    lines = []
    for config, run_dir in run_dirs.items():
        values = read_values(Path(run_dir) / "spec" / "values.csv")
        for name in dict.fromkeys(entry["row"] for entry in values):
            spec = specs.get(name)
            if spec is None:
                raise DatasheetError(f"{config}: row {name} has no limit")
            entries = [entry for entry in values if entry["row"] == name]
            entry = worst(entries, spec)
            where = entry["where"]
            if len(entries) > 1 and len({item["value"] for item in entries}) == 1:
                where = "every corner"
            status = "met" if margin(entry["value"], spec) >= 0 else "unmet"
            if spec.get("stretch"):
                status += ", stretch"
            lines.append((spec.get("about", name), limit_text(spec), f"{entry['value']:.4g}",
                          entry["unit"], where, view(config, name, entry["netlist"]), status))
    return lines


# plots

def finish(figure, axes, path, xlabel, ylabel, title, size=8, grid=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=size)
    axes.legend(fontsize=7)
    if grid:
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_frequency(pyplot, run_dir, model, path):
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    currents = [value / 2 for value in range(20, 221)]
    for corner in CORNERS:
        points = []
        for lower in FREQ_BINS_UA[:-1]:
            table = by_corner(bench_figure(run_dir, "freq", f"f_{lower}u_mhz"))
            if corner in table:
                points.append((lower + 2.5, table[corner]))
        line = axes.plot(currents, [model.frequency_hz(current * 1e-6, corner) / 1e6
                                    for current in currents], label=corner)[0]
        if points:
            axes.plot(*zip(*points), "o", markersize=3, color=line.get_color())
    finish(figure, axes, path, "sensed current (uA)", "ring frequency (MHz)",
           "lines: model, points: transistors (freq bench)")


def plot_onset(pyplot, run_dir, model, path):
    samples = samples_at(bench_figure(run_dir, "onset", "onset_ua"), "ss_cold")
    if not samples:
        raise DatasheetError("no onset samples at ss_cold")
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2), dpi=110)
    axes.hist(samples, bins=12, color="0.6", edgecolor="0.2")
    axes.axvline(model.onset_a("ss_cold") * 1e6, color="C3", label="model, nominal")
    finish(figure, axes, path, "onset (uA sensed)", "samples",
           f"ss_cold, {len(samples)} mismatch samples, mean {mean:.2f} uA, sigma {sigma:.2f} uA",
           grid=False)
    return len(samples), mean, sigma


def plot_count(pyplot, run_dir, model, path):
    references = by_corner(bench_figure(run_dir, "hardshort", "count_reference"))
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    currents = [value / 2 for value in range(0, 221)]
    for corner in CORNERS:
        counts = [model.count(current * 1e-6, corner) for current in currents]
        band = model.count_error_lsb(corner)
        line = axes.plot(currents, counts, label=corner)[0]
        axes.fill_between(currents, [count - band for count in counts],
                          [count + band for count in counts], color=line.get_color(), alpha=0.15)
        if corner in references:
            axes.plot([100], [references[corner]], "o", markersize=4, color=line.get_color())
    axes.axhline(4, color="0.4", linestyle=":", label="threshold 4")
    finish(figure, axes, path, "sensed current (uA)", "count in a 1.6 us gate",
           "lines: model with quantization and jitter estimate, points: transistors "
           "(hardshort bench)", size=7)


def latency_by_phase(run_dir, window_start_s=8.85e-6, window_s=1.9e-6):
    curves = {}
    for key, value in bench_figure(run_dir, "monitor", "flag_latency_us").items():
        match = re.fullmatch(r"(\w+?)_step_time_([0-9.eE+-]+)(u?)", key)
        if not match or match.group(1) not in CORNERS:
            raise DatasheetError(f"monitor run {key}: not a corner and step time")
        step = float(match.group(2)) * (1e-6 if match.group(3) else 1)
        phase = (step - window_start_s) / window_s
        curves.setdefault(match.group(1), []).append((phase, value))
    return {corner: sorted(points) for corner, points in curves.items()}


def plot_latency(pyplot, run_dir, path):
    curves = latency_by_phase(run_dir)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner in CORNERS:
        if corner in curves:
            axes.plot(*zip(*curves[corner]), "o-", markersize=3, label=corner)
    finish(figure, axes, path, "step time after the gate opens (windows of 1.9 us)",
           "flag latency (us)", "4 to 50 uA step, transistors (make latency-phase)")
    return curves


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def write(arguments):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    run_dirs = {config: Path(arguments.runs) / config for config in CONFIGS}
    specs = read_specs(sorted(ROOT.glob("signoff/*.toml")))
    model = load_fit(arguments.fit)
    main_run = run_dirs["hardfaultsense"]
    out = Path(arguments.out)

    plot_frequency(pyplot, main_run, model, out / "datasheet_frequency.png")
    count, mean, sigma = plot_onset(pyplot, main_run, model, out / "datasheet_onset.png")
    plot_count(pyplot, main_run, model, out / "datasheet_count.png")
    curves = plot_latency(pyplot, Path(arguments.latency), out / "datasheet_latency.png")
    worst_latency = max((value, corner) for corner, points in curves.items() for _, value in points)

    rows = results(run_dirs, specs)
    budget = [(term, source, f"{value:.2f}") for term, source, value in onset_budget(model)]
    text = TEMPLATE.format(
        run=arguments.run_name,
        results=table(["Row", "Limit", "Worst", "Unit", "Where", "View", "Status"], rows),
        budget=table(["Term", "Source", "uA"], budget),
        samples=count, mean=mean, sigma=sigma,
        latency=worst_latency[0], latency_corner=worst_latency[1],
        latency_run=arguments.latency_name, model_run=arguments.model_name,
    )
    (out / "datasheet.md").write_text(text)


TEMPLATE = """<!-- generated by doc/datasheet.py (make datasheet) from the signoff run {run} and model/fit.json; do not edit -->
# hardfaultsense

hardfaultsense is an on-die quiescent-current monitor for one gated power domain of a microcontroller on IHP SG13G2. During test a triode PMOS header supplies the domain, and a matched sense PMOS copies one tenth of its current into a current-starved, split-load ring oscillator of five stages. Bleeders in the stages absorb a trimmed reference current, so the ring stays static below an onset of about 20 uA and runs at a frequency that rises with the current above it. A window counter counts ring cycles over 16 cycles of the 10 MHz reference clock and raises the fault flag when the count reaches its threshold.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | domain supply, sources of the header, the sense PMOS and the bypass |
| vdda | supply | the monitor's own analog supply, at the level of vdd |
| vss | ground | |
| vdd_dom | output | supply of the gated domain |
| en | input | 1 selects test, 0 powers the monitor down and turns the bypass on |
| trim[3:0] | input | onset trim, binary, code 8 is the untrimmed onset, 1/27 of it a step |
| clk_ref | input | 10 MHz reference clock |
| rst_n | input | asynchronous reset of the counter, active low |
| threshold[7:0] | input | count at and above which flag is raised |
| count[7:0] | output | ring cycles in the last complete window, saturating at 255 |
| flag | output | count >= threshold in the last complete window |
| valid | output | a complete window has ended since the hold-off |

## Conditions of use

| Item | Value |
|---|---|
| supply (vdd, vdda) | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| vdd_dom capacitance | 1 nF at most |
| domain current through the bypass, en low | 2 mA at most |
| domain current in test | up to 100 uA measured, a hard short is flagged |
| threshold | 4 |
| hold-off after rst_n or en rises | 32 reference cycles |
| window | 16 cycles gated, 3 cycles gap, 1.9 us |

## Results

Every figure below comes from the signoff run {run}, at these five corners.

| Corner | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typ |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot | ff | 1.32 V | 85 C | bcs |

The view says which netlist made it: the extracted core (hfs_sense and hfs_ring from the capacitance-only extraction of their layout, the other blocks from their schematics), the schematic of a bench without the core, the model, the RTL or the routed counter. The onset rows take 40 mismatch samples at each corner. Rows marked unmet stand on the project's pending list.

{results}

## Onset budget

The model takes its parameters from block simulations at each corner ({model_run}). The mismatch terms are the onset sigma at ss_cold over 40 samples with mismatch on one block alone (make mc-split) and on the whole circuit (the signoff run). At ss_cold the run gave {samples} samples with a mean of {mean:.2f} uA and a sigma of {sigma:.2f} uA.

{budget}

![onset at ss_cold](datasheet_onset.png)

## Frequency and count

The lines are the model ({model_run}), fitted from the ring alone at each corner, and the points the whole circuit's freq bench in 5 uA bins of the signoff run. The freq bench reads its bins along a ramp of 10 uA/us, which the sense loop lags, so its points sit a few uA to the right of a steady reading; the model is judged against a steady run at 50 uA, within the model_freq figure above. The count is the model's floor of frequency times the counting time, which is the 1.6 us gate for a ring above 20 MHz and shorter below it, since the gate reaches the ring through a two-flop synchronizer and the count is taken one reference cycle after the gate falls. Its band is the model's count error, one count of quantization and a jitter estimate from per-stage .noise. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the jitter is an estimate. The points at 100 uA are the hard-short bench's count in the window before the short.

![frequency against sensed current](datasheet_frequency.png)

![count against sensed current](datasheet_count.png)

## Flag latency

A step from 4 to 50 uA at eight phases of the window ({latency_run}, extracted core). The worst latency, {latency:.2f} us at {latency_corner}, comes with a step just before a gate closes, where the partial window ends short of the threshold. The monitor bench of the signoff run steps at that phase.

![flag latency against step phase](datasheet_latency.png)

## Layout

hfs_sense (65.7 um by 95.4 um) and hfs_ring (79.8 um by 74.7 um), drawn by layout/hfs_sense.py and layout/hfs_ring.py.

![hfs_sense](hfs_sense.png)

![hfs_ring](hfs_ring.png)
"""


def main():
    parser = argparse.ArgumentParser(description="hardfaultsense datasheet")
    parser.add_argument("--runs", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--latency", default="build/latency_phase", help="make latency-phase run")
    parser.add_argument("--fit", default="model/fit.json")
    parser.add_argument("--run-name", required=True, help="name of the run, for the text")
    parser.add_argument("--latency-name", required=True, help="name of the latency run, for the text")
    parser.add_argument("--model-name", required=True, help="name of the model run, for the text")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    try:
        write(arguments)
    except (DatasheetError, FitError, OSError, KeyError) as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main()
