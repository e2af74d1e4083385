import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE = (5.0, 3.0)
DPI = 100


def fail(message):
    sys.exit(f"plots.py: {message}")


def one_file(root, pattern):
    found = sorted(root.glob(pattern))
    if len(found) != 1:
        fail(f"expected one {pattern} under {root}, found {len(found)}")
    return found[0]


# WAVEFORMS
# wrdata writes a time column before each vector.
def read_wave(path, vectors):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * vectors:
            fail(f"{path}:{number}: {len(fields)} columns where {2 * vectors} were expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"{path}:{number}: unreadable number")
    if len(rows) < 100:
        fail(f"{path} holds {len(rows)} points")
    time = [row[0] * 1e6 for row in rows]
    return time, [[row[2 * k + 1] for row in rows] for k in range(vectors)]


def read_table(path, columns):
    with path.open() as handle:
        table = list(csv.DictReader(handle))
    if not table or any(column not in table[0] for column in columns):
        fail(f"{path} lacks one of the columns {', '.join(columns)}")
    try:
        return [{column: float(row[column]) for column in columns} for row in table]
    except ValueError:
        fail(f"{path}: unreadable number")


def finish(figure, axes, path, title, label):
    axes.set_title(title, fontsize=9)
    figure.text(0.99, 0.01, label, fontsize=6, color="0.4", ha="right", va="bottom")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# START-UP
def startup(runs, out, label):
    time, (vout, ready) = read_wave(one_file(runs, "**/startup/tt_amp_2.4/startup_wave.txt"), 2)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, vout, linewidth=0.6, label="vout")
    axes.plot(time, ready, linewidth=0.6, label="ready")
    # The band is the settled output, the mean of 80 to 100 us as the bench reads it, within 20 mV.
    window = [(t, v) for t, v in zip(time, vout) if 80 <= t <= 100]
    if len(window) < 2:
        fail("the start-up wave does not reach 100 us")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(window, window[1:]))
    settled = area / (window[-1][0] - window[0][0])
    axes.axhspan(settled - 0.02, settled + 0.02, color="0.85", label=f"settled {settled:.4f} V within 20 mV")
    axes.axvline(40, color="0.4", linestyle="--", linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, axes, out / "startup.png", "Start-up from 0 V, 2.4 V, 1 mA, tt", label)


# LOAD STEP
def loadstep(runs, out, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for amplitude in ("2.4", "3.3"):
        time, (vout,) = read_wave(one_file(runs, f"**/loadstep/tt*amp_{amplitude}/loadstep_wave.txt"), 1)
        axes.plot(time, vout, linewidth=0.5, label=f"{amplitude} V")
    axes.set_xlabel("time (us), 0.5 to 5 mA at 25 us, back at 160 us")
    axes.set_ylabel("vout (V)")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "loadstep.png", "Load step, tt", label)


# MODEL SWEEPS
def sweeps(table, out, label):
    rows = read_table(table, ("amp_v", "load_ma", "vout_v", "pce_pct"))
    amplitudes = sorted({row["amp_v"] for row in rows})
    for column, name, axis, limits in (("vout_v", "output_load.png", "vout (V)", (1.78, 1.82)),
                                       ("pce_pct", "efficiency_load.png", "efficiency (%)", (0, 100))):
        figure, axes = plt.subplots(figsize=SIZE)
        for amplitude in amplitudes:
            points = sorted((row["load_ma"], row[column]) for row in rows if row["amp_v"] == amplitude)
            axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                      linewidth=0.8, label=f"{amplitude:g} V")
        axes.set_xlabel("load (mA)")
        axes.set_ylabel(axis)
        axes.set_ylim(*limits)
        axes.legend(fontsize=7)
        finish(figure, axes, out / name, f"{axis.split(' (')[0].capitalize()} against load, tt", label)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=pathlib.Path, required=True, help="signoff run folder")
    parser.add_argument("--runs-label", required=True, help="the run, as the plots name it")
    parser.add_argument("--sweep", type=pathlib.Path, required=True, help="model sweep CSV")
    parser.add_argument("--sweep-label", required=True)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    arguments = parser.parse_args()
    startup(arguments.runs, arguments.out, arguments.runs_label)
    loadstep(arguments.runs, arguments.out, arguments.runs_label)
    sweeps(arguments.sweep, arguments.out, arguments.sweep_label)


if __name__ == "__main__":
    main()
