#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.hfs_model import FitError, load_fit, onset_budget  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CONFIGS = ["hardfaultsense", "hfs_sense", "hfs_ring", "hfs_bias", "hfs_squarer", "hfs_ctrl"]
DRAWN = ["hfs_sense", "hfs_ring", "hfs_bias", "hfs_squarer", "hfs_ctrl"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
REFERENCE_UA = [25, 50, 100]
VIEWS = {"layout": "extracted block", "schematic": "schematic", "model": "model"}

# rows that are not transistor simulations of the whole extracted monitor
ROW_VIEWS = {
    "model_onset": "model against the extracted monitor",
    "model_freq": "model against the extracted monitor",
    "count_error": "model",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_violations": "routed counter",
    "flow_setup": "routed counter",
    "flow_hold": "routed counter",
    "gray_bus_delay": "routed counter",
    "ring_clock_fast_setup": "routed counter",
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


def bench_figure(run_dir, bench, name, log_name="run.log"):
    """One printed figure of a bench from every run folder, keyed by the folder's path; a command
    bench prints to command.log."""
    folder = Path(run_dir) / "spec" / bench
    logs = sorted(folder.glob(f"**/{log_name}"))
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
    """The netlist of a row: in the whole monitor's configuration every block is extracted,
    while a drawn block's own configuration simulates that block extracted and the rest
    from their schematics."""
    if name in ROW_VIEWS:
        return ROW_VIEWS[name]
    if config == "hardfaultsense":
        return "extracted monitor"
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


def steady_references(run_dir):
    """The model bench's steady whole-circuit frequencies, MHz, by corner and sensed current."""
    references = {}
    for current in REFERENCE_UA:
        table = by_corner(bench_figure(run_dir, "model", f"transistor_f{current}u_mhz", "command.log"))
        for corner, value in table.items():
            references.setdefault(corner, []).append((current, value))
    if not references:
        raise DatasheetError(f"{run_dir}: the model bench printed no steady references")
    return references


def plot_frequency(pyplot, run_dir, model, path, caption):
    references = steady_references(run_dir)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    currents = [value / 2 for value in range(20, 221)]
    for corner in CORNERS:
        line = axes.plot(currents, [model.frequency_hz(current * 1e-6, corner) / 1e6
                                    for current in currents], label=corner)[0]
        if corner in references:
            axes.plot(*zip(*references[corner]), "o", markersize=4, color=line.get_color())
    finish(figure, axes, path, "sensed current (uA)", "ring frequency (MHz)", caption, size=7)


def trim_onsets(run_dir):
    """Onset against trim code, by corner, from make onset-trim."""
    curves = {}
    for key, value in bench_figure(run_dir, "onset", "onset_ua").items():
        match = re.fullmatch(r"(\w+?)_code_(\d+)(?:\.0)?", key)
        if not match or match.group(1) not in CORNERS:
            raise DatasheetError(f"onset run {key}: not a corner and trim code")
        curves.setdefault(match.group(1), []).append((int(match.group(2)), value))
    return {corner: sorted(points) for corner, points in curves.items()}


def plot_curves(pyplot, curves, path, xlabel, ylabel, caption):
    """Points joined by lines, one curve a corner."""
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner in CORNERS:
        if corner in curves:
            axes.plot(*zip(*curves[corner]), "o-", markersize=3, label=corner)
    finish(figure, axes, path, xlabel, ylabel, caption, size=7)
    return curves


def plot_trim(pyplot, run_dir, path, caption):
    return plot_curves(pyplot, trim_onsets(run_dir), path, "trim code", "onset (uA sensed)", caption)


def quiet_slew(run_dir):
    """The largest slew of the supply-slew run up to which no window is flagged, mV/us, and the
    smallest that flags one, or None."""
    runs = []
    for key, value in bench_figure(run_dir, "supply_slew", "flagged_windows").items():
        match = re.fullmatch(r"(\w+?)_slew_([0-9.eE+-]+)", key)
        if not match or match.group(1) not in CORNERS:
            raise DatasheetError(f"supply-slew run {key}: not a corner and slew")
        runs.append((float(match.group(2)), value))
    runs.sort()
    quiet, flagged = None, None
    for slew, windows in runs:
        if windows > 0:
            flagged = slew
            break
        quiet = slew
    if quiet is None:
        raise DatasheetError(f"{run_dir}: every slew of the run flags a window")
    return quiet, flagged


def plot_onset(pyplot, run_dir, model, path, caption):
    samples = samples_at(bench_figure(run_dir, "onset", "onset_ua"), "ss_cold")
    if not samples:
        raise DatasheetError("no onset samples at ss_cold")
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2), dpi=110)
    axes.hist(samples, bins=12, color="0.6", edgecolor="0.2")
    axes.axvline(model.onset_a("ss_cold") * 1e6, color="C3", label="model, nominal")
    finish(figure, axes, path, "onset (uA sensed)", "samples",
           f"ss_cold, {len(samples)} mismatch samples, mean {mean:.2f} uA, sigma {sigma:.2f} uA\n{caption}",
           size=7, grid=False)
    return len(samples), mean, sigma


def plot_count(pyplot, run_dir, model, path, caption):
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
    finish(figure, axes, path, "sensed current (uA)", "count in a 1.6 us gate", caption, size=7)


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


def plot_latency(pyplot, run_dir, path, caption):
    return plot_curves(pyplot, latency_by_phase(run_dir), path, "step time after the gate opens (windows of 1.9 us)",
                       "flag latency (us)", caption)


def block_areas(run_dirs):
    """Area (um2) and extracted wiring capacitance (fF) of each drawn block, from its sign-off report."""
    areas = {}
    for cell in DRAWN:
        report = Path(run_dirs[cell]) / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{report}: no such file")
        try:
            figures = json.loads(report.read_text()).get("figures", {})
        except ValueError as error:
            raise DatasheetError(f"{report}: not readable as JSON: {error}")
        try:
            areas[cell] = (float(figures[f"{cell}.area_um2"]), float(figures[f"{cell}.wiring_fF"]))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{report}: no area_um2 and wiring_fF of {cell}")
    return areas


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

    run, model_run = arguments.run_name, arguments.model_name
    plot_frequency(pyplot, main_run, model, out / "datasheet_frequency.png",
                   f"lines: model ({model_run})\npoints: transistors, steady runs of the model bench\n"
                   f"(signoff run {run}, extracted monitor)")
    count, mean, sigma = plot_onset(pyplot, main_run, model, out / "datasheet_onset.png",
                                    f"bars: transistors (signoff run {run}, extracted monitor), line: model")
    plot_count(pyplot, main_run, model, out / "datasheet_count.png",
               f"lines: model with quantization and jitter estimate\n({model_run})\n"
               f"points: transistors, hardshort bench at 100 uA (signoff run {run}, extracted monitor)")
    latencies = by_corner(bench_figure(main_run, "monitor", "flag_latency_us"))
    worst_monitor = max((value, corner) for corner, value in latencies.items())
    if arguments.latency:
        curves = plot_latency(pyplot, Path(arguments.latency), out / "datasheet_latency.png",
                              f"4 to 50 uA step, transistors ({arguments.latency_name}, extracted monitor)")
        worst_latency = max((value, corner) for corner, points in curves.items() for _, value in points)
        latency_text = LATENCY_RUN.format(latency_run=arguments.latency_name, latency=worst_latency[0],
                                          latency_corner=worst_latency[1])
    else:
        latency_text = LATENCY_KEPT.format(latency_run=arguments.latency_name)
    trims = plot_trim(pyplot, Path(arguments.trim), out / "datasheet_trim.png",
                      f"transistors, nominal ({arguments.trim_name}, extracted monitor)")
    _, flagged = quiet_slew(Path(arguments.slew))
    areas = table(["Block", "Area (um2)", "Extracted wiring (fF)"],
                  [(cell, f"{area:.0f}", f"{wiring:.0f}") for cell, (area, wiring) in block_areas(run_dirs).items()])

    rows = results(run_dirs, specs)
    budget = [(term, source, f"{value:.2f}") for term, source, value in onset_budget(model)]
    steps = [(corner, f"{points[0][1]:.2f}", f"{points[-1][1]:.2f}",
              f"{(points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0]):.3f}")
             for corner, points in sorted(trims.items(), key=lambda item: CORNERS.index(item[0]))]
    frequencies = [(corner, *(f"{predicted / 1e6:.1f} / {measured / 1e6:.1f}"
                              for _, predicted, measured, _ in model.frequency_errors_pct(corner)))
                   for corner in CORNERS if corner in model.corners]
    text = TEMPLATE.format(
        run=run,
        results=table(["Row", "Limit", "Worst", "Unit", "Where", "View", "Status"], rows),
        budget=table(["Term", "Source", "uA"], budget),
        samples=count, mean=mean, sigma=sigma,
        latency_text=latency_text, monitor_latency=worst_monitor[0], monitor_corner=worst_monitor[1],
        model_run=model_run,
        trim_run=arguments.trim_name, trim=table(["Corner", "Onset at code 0 (uA)", "Onset at code 15 (uA)",
                                                  "Mean step (uA a code)"], steps),
        frequencies=table(["Corner", "25 uA (MHz)", "50 uA (MHz)", "100 uA (MHz)", "Clamp (MHz)"], frequencies),
        slew_flagged="no slew of the run" if flagged is None else f"{flagged:g} mV/us",
        slew_run=arguments.slew_name, areas=areas,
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
| supply slew during a measurement | at most 10 mV/us with 1 nF on vdd_dom; a 50 mV rise at 20 mV/us can flag a window, depending on the window's phase ({slew_run}, ss_hot, extracted monitor, at one phase of the window: {slew_flagged} flagged a quiet window) |
| en at power-up | en rises once vdd and vdd_dom have settled |
| temperature | -40 to 85 C |
| vdd_dom capacitance | 1 nF at most |
| domain current through the bypass, en low | 2 mA at most |
| domain current in test | up to 100 uA measured, a hard short is flagged |
| threshold | 4 |
| hold-off after rst_n or en rises | 32 reference cycles |
| window | 16 cycles gated, 3 cycles gap, 1.9 us |

A rising supply charges the domain's decoupling through the header, and the monitor reads that charging current as domain current. The slew limit keeps it, 10 uA from 1 nF at 10 mV/us, under the onset's margin over the 4 uA of a quiet domain. For the same reason en rises only once vdd and vdd_dom have settled: with en high while the supply ramps, the domain's decoupling charges through the header and the first windows can be flagged on a quiet domain.

## Results

Every figure below comes from the signoff run {run}, at these five corners.

| Corner | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typ |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot | ff | 1.32 V | 85 C | bcs |

The view says which netlist made it. The extracted monitor is all five analog blocks from the capacitance-only extraction of their layouts, with the wire loads between blocks estimated, since no top level is drawn yet. An extracted block is that block alone from its extraction, with the blocks around it from their schematics. The model, the RTL and the routed counter are named as such. The onset rows take 40 mismatch samples at each corner. Rows marked unmet stand on the project's pending list.

{results}

## Onset and trim

The model takes its parameters from block simulations at each corner ({model_run}). The mismatch terms are the onset sigma at ss_cold over 40 samples with mismatch on one block alone (make mc-split) and on the whole circuit (the signoff run). At ss_cold the run gave {samples} samples with a mean of {mean:.2f} uA and a sigma of {sigma:.2f} uA.

{budget}

![onset at ss_cold](datasheet_onset.png)

The onset rises with the trim code ({trim_run}, nominal runs, extracted monitor).

{trim}

![onset against trim code](datasheet_trim.png)

## Frequency and count

The lines are the model ({model_run}) at each corner's own supply and temperature, which it is not fitted on. The points are the transistors in steady runs of the whole circuit at 25, 50 and 100 uA sensed, which the model bench makes at each corner of the signoff run. The table gives the model and the transistors at those currents and at the clamp, with 300 uA sensed. The clamp column is read 0.9 to 1.2 us after the step to 300 uA, before the clamp loop has settled at the slow corners.

{frequencies}

The count is the model's floor of frequency times the counting time, which is the 1.6 us gate for a ring above 20 MHz and shorter below it, since the gate reaches the ring through a two-flop synchronizer and the count is taken one reference cycle after the gate falls. Its band is the model's count error, one count of quantization and a jitter estimate from per-stage .noise. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the jitter is an estimate. The points at 100 uA are the hard-short bench's count in the window before the short.

![frequency against sensed current](datasheet_frequency.png)

![count against sensed current](datasheet_count.png)

## Flag latency

{latency_text} The monitor bench of the signoff run steps at the worst phase and reads at most {monitor_latency:.2f} us, at {monitor_corner}.

![flag latency against step phase](datasheet_latency.png)

## Layout

Each block is drawn by its own script in layout/, and the sign-off run reports its area and its extracted wiring capacitance.

{areas}

![hfs_sense](hfs_sense.png)

![hfs_ring](hfs_ring.png)

![hfs_bias](hfs_bias.png)

![hfs_squarer](hfs_squarer.png)

![hfs_ctrl](hfs_ctrl.png)
"""


LATENCY_RUN = ("A step from 4 to 50 uA at eight phases of the window ({latency_run}, extracted monitor). The worst "
               "latency, {latency:.2f} us at {latency_corner}, comes with a step just before a gate closes, where "
               "the partial window ends short of the threshold.")
LATENCY_KEPT = ("The plot is a step from 4 to 50 uA at eight phases of the window from {latency_run}, which was not "
                "run again on the extracted monitor. The worst latency comes with a step just before a gate closes, "
                "where the partial window ends short of the threshold.")


def main():
    parser = argparse.ArgumentParser(description="hardfaultsense datasheet")
    parser.add_argument("--runs", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--latency", help="make latency-phase run; without it the latency plot is kept")
    parser.add_argument("--fit", default="model/fit.json")
    parser.add_argument("--run-name", required=True, help="name of the run, for the text")
    parser.add_argument("--latency-name", required=True, help="name of the latency run, for the text")
    parser.add_argument("--model-name", required=True, help="name of the model run, for the text")
    parser.add_argument("--trim", default="build/onset_trim", help="make onset-trim run")
    parser.add_argument("--trim-name", required=True, help="name of the onset-trim run, for the text")
    parser.add_argument("--slew", default="build/supply_slew", help="make supply-slew run")
    parser.add_argument("--slew-name", required=True, help="name of the supply-slew run, for the text")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    try:
        write(arguments)
    except (DatasheetError, FitError, OSError, KeyError) as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main()
