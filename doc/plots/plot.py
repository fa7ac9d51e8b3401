import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import ac  # noqa: E402
from measure.records import MeasureError, parse_number  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
CODES = range(16)
SAMPLES = 30
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


# run folders

def split_run(name):
    # corner names hold underscores, so the longest known corner is matched first
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner:
            return corner, None, None
        if name.startswith(corner + "_"):
            rest = name[len(corner) + 1:]
            parameter, mark, value = rest.partition("_")
            if not mark or not value:
                raise PlotError(f"run folder {name}: cannot read '{rest}' as NAME_VALUE")
            return corner, parameter, value
    raise PlotError(f"run folder {name}: no known corner")


def runs(root, bench):
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no runs of {bench}")
    found = {}
    for path in sorted(folder.iterdir()):
        if path.is_dir():
            corner, parameter, value = split_run(path.name)
            found[(corner, parameter, value)] = path
    if not found:
        raise PlotError(f"{folder}: no runs of {bench}")
    return found


def number(text, where):
    try:
        return parse_number(text, where)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def figure(folder, name):
    found = None
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.exists():
            continue
        for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) != name:
                continue
            value = number(match.group(2), f"{path}: line {index}")
            if found is not None and found != value:
                raise PlotError(f"{folder}: {name} given twice, as {found:g} and {value:g}")
            found = value
    if found is None:
        raise PlotError(f"{folder}: no figure {name}")
    return found


def post_figures(folders, name):
    """a post figure of each sample, leaving out the samples whose post gave none"""
    values, missing = [], []
    for folder in folders:
        try:
            values.append(figure(folder, name))
        except PlotError as error:
            if not str(error).endswith(f"no figure {name}"):
                raise
            missing.append(Path(folder).name)
    if not values:
        raise PlotError(f"no sample gives {name}")
    return values, missing


def swept(found, corner, parameter):
    points = {}
    for (run_corner, run_parameter, value), folder in found.items():
        if run_corner == corner and run_parameter == parameter:
            points[number(value.rstrip("u"), folder) * (1e-6 if value.endswith("u") else 1.0)] = folder
    return dict(sorted(points.items()))


def samples(found, corner, count):
    chosen = {}
    for (run_corner, parameter, value), folder in found.items():
        if run_corner == corner and parameter == "sample":
            chosen[int(number(value, folder))] = folder
    if sorted(chosen) != list(range(1, count + 1)):
        raise PlotError(f"{corner}: expected samples 1 to {count}, found {len(chosen)}")
    return [chosen[index] for index in sorted(chosen)]


# figures from records

def response(path):
    try:
        _, log_f, values = ac.response(str(path))
    except MeasureError as error:
        raise PlotError(str(error)) from None
    return 10.0**log_f, 20.0 * np.log10(np.abs(values)), ac.unwrapped_phase(values)


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise PlotError("a spread needs at least two values")
    return {
        "min": float(values.min()),
        "max": float(values.max()),
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
    }


def drift(fo_by_temperature, reference=27.0):
    if reference not in fo_by_temperature:
        raise PlotError(f"no f_o at the reference {reference:g} C")
    fo_ref = fo_by_temperature[reference]
    deviation = {t: 100.0 * (fo / fo_ref - 1.0) for t, fo in fo_by_temperature.items()}
    worst = max(sorted(deviation), key=lambda t: abs(deviation[t]))
    return deviation, worst


def read_model_thd(path):
    # the markdown table that make model-thd writes, other lines are prose
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    lines = [line for line in lines if not re.fullmatch(r"\|[\s|:-]*", line)]
    if not lines:
        raise PlotError(f"{path}: empty")

    def cells(line):
        return [cell.strip() for cell in line.strip("|").split("|")]

    names = cells(lines[0])
    for needed in ("amplitude (uA peak)", "THD (%)"):
        if needed not in names:
            raise PlotError(f"{path}: no column {needed}")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = cells(line)
        if len(fields) != len(names):
            raise PlotError(f"{path}: table row {index} has {len(fields)} fields, header has {len(names)}")
        rows.append([number(field, f"{path}: table row {index}") for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    table = np.array(rows)
    return table[:, names.index("amplitude (uA peak)")], table[:, names.index("THD (%)")]


# plots

def figure_axes(plt, rows=1, columns=1, size=(6.0, 3.4)):
    fig, axes = plt.subplots(rows, columns, figsize=size, dpi=100)
    return fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Description": "generated by make plots with doc/plots/plot.py"})
    plt.close(fig)
    print(f"wrote {path}")


def plot_response(plt, root, out):
    found = runs(root, "ac")
    for corner in CORNERS:
        if (corner, None, None) not in found:
            raise PlotError(f"{root}: no ac run at {corner}")

    fig, (gain_axis, phase_axis) = figure_axes(plt, 2, 1, (6.0, 4.6))
    for corner in CORNERS:
        folder = found[(corner, None, None)]
        frequency, gain_db, phase = response(folder / "ac.txt")
        fo = figure(folder, "fo_mhz")
        label = f"{corner} (f_o {fo:.3f} MHz)"
        gain_axis.semilogx(frequency, gain_db, color=COLORS[corner], label=label)
        phase_axis.semilogx(frequency, phase, color=COLORS[corner], label=label)
        print(f"response {corner}: fo_mhz = {fo:.4f}, gain_error_db = {figure(folder, 'gain_error_db'):.3f}, "
              f"phase_2fo_deg = {figure(folder, 'phase_2fo_deg'):.2f}")
    for level in (-0.8, 0.8):
        gain_axis.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    gain_axis.set_ylim(-2.0, 1.0)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.legend(fontsize=7, loc="lower left")
    phase_axis.set_ylim(0.0, 180.0)
    phase_axis.set_yticks([0, 45, 90, 135, 180])
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.set_xlim(1e4, 1e8)
        axis.grid(True, which="both", linewidth=0.3)
    save(plt, fig, out)


RANGES = (("low", "fo_low_code{}_mhz", ":"), ("nominal", "fo_code{}_mhz", "-"), ("high", "fo_high_code{}_mhz", "--"))


def tuning_curves(root):
    found = runs(root, "tuning")
    curves = {}
    for corner in CORNERS:
        if (corner, None, None) not in found:
            raise PlotError(f"{root}: no tuning run at {corner}")
        folder = found[(corner, None, None)]
        for name, pattern, _ in RANGES:
            curves[(corner, name)] = [figure(folder, pattern.format(code)) for code in CODES]
    return curves


def plot_tuning(plt, root, out):
    curves = tuning_curves(root)
    fig, axis = figure_axes(plt, size=(6.0, 4.0))
    axis.axhspan(1.0, 4.0, color="tab:green", alpha=0.12, label="1 to 4 MHz")
    for corner in CORNERS:
        for name, _, style in RANGES:
            fo = curves[(corner, name)]
            label = f"{corner}, {name}"
            axis.plot(list(CODES), fo, marker="o", markersize=2, linestyle=style, color=COLORS[corner], label=label)
            print(f"tuning {corner} {name}: code 0 {fo[0]:.3f} MHz, code 5 {fo[5]:.3f} MHz, code 15 {fo[15]:.3f} MHz")
    axis.set_xticks(list(CODES))
    axis.set_xlabel("code")
    axis.set_ylabel("f_o (MHz)")
    axis.set_yscale("log")
    axis.set_yticks([0.5, 1, 2, 4, 8])
    axis.set_yticklabels(["0.5", "1", "2", "4", "8"])
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="upper left", ncol=3)
    save(plt, fig, out)


def plot_drift(plt, compensated_root, fixed_root, out):
    fig, axis = figure_axes(plt)
    curves = (
        (compensated_root, "ac", "compensated, whole circuit", "black"),
        (fixed_root, "fixed_bias", "fixed 1.43 uA bias, core alone", "tab:orange"),
    )
    reference = None
    for root, bench, label, color in curves:
        points = swept(runs(root, bench), "tt", "temp")
        if len(points) < 3 or min(points) > 0.0 or max(points) < 85.0:
            raise PlotError(f"{root}: temperatures {list(points)} do not span 0 to 85 C")
        fo = {temperature: figure(folder, "fo_mhz") for temperature, folder in points.items()}
        deviation, worst = drift(fo)
        reference = fo[27.0] if reference is None else reference
        axis.plot(list(fo), list(fo.values()), marker="o", markersize=3, color=color,
                  label=f"{label}, {deviation[worst]:+.1f} % at {worst:g} C")
        print(f"drift {bench}: " + ", ".join(f"{t:g} C {f:.4f} MHz" for t, f in fo.items())
              + f", worst {deviation[worst]:+.2f} % at {worst:g} C")
    axis.axhspan(0.96 * reference, 1.04 * reference, color="grey", alpha=0.15, label="4 % of 27 C value")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f_o at code 5 (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    save(plt, fig, out)


def plot_thd(plt, thd_root, sweep_root, model_path, out):
    fig, axis = figure_axes(plt)
    points = swept(runs(sweep_root, "thd_amplitude"), "tt", "amplitude")
    if len(points) < 3:
        raise PlotError(f"{sweep_root}: fewer than three amplitudes")
    amplitude = [1e6 * value for value in points]
    thd = [figure(folder, "thd_pct") for folder in points.values()]
    axis.loglog(amplitude, thd, marker="o", markersize=3, color="black", label="amplitude sweep, tt")
    print("thd sweep tt: " + ", ".join(f"{a:g} uA {t:.3g} %" for a, t in zip(amplitude, thd)))

    found = runs(thd_root, "thd")
    for corner in CORNERS:
        folder = found.get((corner, None, None))
        if folder is None:
            raise PlotError(f"{thd_root}: no thd run at {corner}")
        value = figure(folder, "thd_pct")
        axis.plot([0.1], [value], marker="s", linestyle="none", color=COLORS[corner], label=f"0.1 uA, {corner}")
        print(f"thd {corner}: thd_pct = {value:.3f}")

    if Path(model_path).exists():
        model_amplitude, model_thd = read_model_thd(model_path)
        axis.loglog(model_amplitude, model_thd, linestyle="--", color="tab:purple", label="model")
        print(f"model thd: {len(model_amplitude)} points from {model_path}")
    else:
        print(f"model thd: {model_path} is not there, the model curve is left out")

    axis.axhline(3.0, color="grey", linestyle=":", linewidth=0.8)
    axis.axhline(2.0, color="grey", linestyle="--", linewidth=0.6)
    axis.set_xlabel("input amplitude (uA peak)")
    axis.set_ylabel("THD at f_o (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(plt, fig, out)


def plot_mismatch(plt, root, out):
    ac_runs = samples(runs(root, "ac"), "tt", SAMPLES)
    tran_runs = samples(runs(root, "tran"), "tt", SAMPLES)
    # a sample whose response never crosses 90 deg has no f_o, gain error or phase at 2 f_o
    fo, missing = post_figures(ac_runs, "fo_mhz")
    if missing:
        print(f"mismatch: no 90 deg crossing in {', '.join(missing)}, left out of the f_o figures")
    panels = (
        (fo, f"f_o at code 5 (MHz), {len(fo)} samples", "fo_mhz"),
        ([figure(folder, "phase_deg") for folder in tran_runs], "phase at 2.0 MHz (deg)", "phase_deg"),
        ([figure(folder, "iout_dc_na") for folder in ac_runs], "DC output current (nA)", "iout_dc_na"),
    )
    fig, axes = figure_axes(plt, 1, 3, (7.5, 2.8))
    for axis, (values, label, name) in zip(axes, panels):
        axis.hist(values, bins=10, color="grey", edgecolor="black", linewidth=0.5)
        axis.set_xlabel(label)
        stats = spread(values)
        print(f"mismatch {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in stats.items()))
    axes[0].set_ylabel(f"samples of {SAMPLES}")
    others = (
        (post_figures(ac_runs, "gain_error_db")[0], "gain_error_db"),
        (post_figures(ac_runs, "phase_2fo_deg")[0], "phase_2fo_deg"),
        (post_figures(ac_runs, "io_ua")[0], "io_ua"),
    )
    for values, name in others:
        stats = spread(values)
        print(f"mismatch {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in stats.items()))
    for limit in (65.0, 115.0):
        axes[1].axvline(limit, color="tab:red", linestyle=":", linewidth=0.8)
    save(plt, fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/plots", help="folder of the signoff sim runs")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--model-thd", default="doc/records/model_thd.md")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs_root, out = Path(args.runs), Path(args.out)
    try:
        plot_response(plt, runs_root / "corners", out / "response.png")
        plot_tuning(plt, runs_root / "ranges", out / "tuning.png")
        plot_drift(plt, runs_root / "temperature", runs_root / "fixed_bias", out / "drift.png")
        plot_thd(plt, runs_root / "corners", runs_root / "thd_amplitude", args.model_thd, out / "thd.png")
        plot_mismatch(plt, runs_root / "mismatch", out / "mismatch.png")
    except (PlotError, MeasureError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
