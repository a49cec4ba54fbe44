#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trend_plot.py    plots of the gap and current ratio tables
# ----------------------------------------------------------------------

import math
import os
import sys

GAP_HEADER = "cell,corner,temp_c,vdd,vth,vtl,gap_mv,gap_pct,switches"
RATIO_HEADER = ("device,corner,temp_c,vdd,w_small_um,w_large_um,"
                "id_small_ua,id_large_ua,ratio")
SWITCH_VALUES = ("yes", "no", "flipped")
GAP_COLUMNS = ("vth", "vtl", "gap_mv", "gap_pct")
NAME_COLUMNS = ("cell", "device", "corner", "switches")

# the bar of the vt_order rows of the specification, % of VDD
GAP_BAR_PCT = 5.0


class TableError(Exception):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{name} '{text}' is not a number")
    if not math.isfinite(value):
        raise TableError(f"{name} '{text}' is not a number")
    return value


def read_table(path, header):
    if not os.path.isfile(path):
        raise TableError(f"no {path}; run make trend first")
    with open(path) as handle:
        lines = handle.read().rstrip("\n").split("\n")
    if lines[0] != header:
        raise TableError(f"{path} has the header '{lines[0]}', expected '{header}'")
    names = header.split(",")
    rows = []
    for number_of_line, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        where = f"{path}, line {number_of_line}"
        if len(fields) != len(names):
            raise TableError(f"{where}: {len(fields)} fields, expected {len(names)}")
        row = dict(zip(names, fields))
        try:
            switched = row.get("switches", "yes")
            if switched not in SWITCH_VALUES:
                raise TableError(f"switches '{switched}' is not one of {', '.join(SWITCH_VALUES)}")
            for name in names:
                if name in NAME_COLUMNS:
                    if not row[name]:
                        raise TableError(f"{name} is empty")
                elif name in GAP_COLUMNS and switched != "yes":
                    if row[name]:
                        raise TableError(f"{name} '{row[name]}' is given where the cell did not switch")
                    row[name] = None
                else:
                    row[name] = number(row[name], name)
        except TableError as error:
            raise TableError(f"{where}: {error}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path} holds no row")
    return rows


def read_record(path):
    """The record of the run that wrote the tables: one key and its value a line."""
    if not os.path.isfile(path):
        raise TableError(f"no {path}; run make trend first")
    record = {}
    with open(path) as handle:
        for number_of_line, line in enumerate(handle.read().rstrip("\n").split("\n"), start=1):
            key, _, value = line.partition(" ")
            if not key.isidentifier() or not value.strip():
                raise TableError(f"{path}, line {number_of_line}: '{line}' is not a key and a value")
            record[key] = value.strip()
    for key in ("date", "command", "commit"):
        if key not in record:
            raise TableError(f"{path} has no {key}")
    return record


def series(rows, key_names, value_name):
    """Rows grouped by the key columns, each a sorted list of (vdd, value)."""
    groups = {}
    for row in rows:
        key = tuple(row[name] for name in key_names)
        groups.setdefault(key, []).append((row["vdd"], row[value_name]))
    return {key: sorted(points) for key, points in groups.items()}


STYLES = {"tt": "-", "ss": "--"}
MARKERS = ["o", "s", "^", "D"]
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple"]


def plot_gap(rows, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.3), dpi=80)
    cells = sorted({row["cell"] for row in rows})
    for value_name, axis, label in (("gap_pct", axes[0], "least gap (% of VDD)"),
                                    ("gap_mv", axes[1], "least gap (mV)")):
        for (cell, corner), points in sorted(series(rows, ("cell", "corner"), value_name).items()):
            index = cells.index(cell)
            marker = MARKERS[index % len(MARKERS)]
            switched = [(vdd, value) for vdd, value in points if value is not None]
            stopped = [vdd for vdd, value in points if value is None]
            line, = axis.plot([vdd for vdd, _ in switched], [value for _, value in switched],
                              STYLES.get(corner, ":"), marker=marker, markersize=4,
                              color=COLOURS[index % len(COLOURS)], label=f"{cell} {corner}")
            if stopped:
                axis.plot(stopped, [0.0] * len(stopped), "x", color=line.get_color(),
                          markersize=7, label=f"{cell} {corner}, no switch")
        axis.set_xlabel("VDD (V)")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.4)
    axes[0].set_ylim(bottom=0.0)
    axes[0].axhline(GAP_BAR_PCT, color="grey", linewidth=0.8, linestyle=":")
    axes[0].legend(fontsize=7)
    figure.text(0.01, 0.01, note, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Software": "scripts/trend_plot.py",
                                   "Description": "generated by scripts/trend_plot.py from gap_vs_vdd.csv"})
    plt.close(figure)


def plot_ratio(rows, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 3.3), dpi=80)
    devices = sorted({row["device"] for row in rows})
    widths = sorted({(row["w_small_um"], row["w_large_um"]) for row in rows})
    for (device, corner), points in sorted(series(rows, ("device", "corner"), "ratio").items()):
        index = devices.index(device)
        axis.plot([vdd for vdd, _ in points], [value for _, value in points],
                  STYLES.get(corner, ":"), marker=MARKERS[index % len(MARKERS)], markersize=4,
                  color=COLOURS[index % len(COLOURS)], label=f"{device} {corner}")
    for small, large in widths:
        axis.axhline(small / large, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("Id(W) / Id(3 W) at Vgs = Vds = VDD")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7)
    figure.text(0.01, 0.01, note, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Software": "scripts/trend_plot.py",
                                   "Description": "generated by scripts/trend_plot.py from current_ratio.csv"})
    plt.close(figure)


def main(arguments):
    if len(arguments) != 1:
        raise TableError("usage: trend_plot.py STUDY_FOLDER")
    folder = arguments[0]
    record = read_record(os.path.join(folder, "trend_run.txt"))
    note = (f"scripts/trend_plot.py, trend study of {record['date']} "
            f"({record['command']}, commit {record['commit']})")
    gap_rows = read_table(os.path.join(folder, "gap_vs_vdd.csv"), GAP_HEADER)
    ratio_rows = read_table(os.path.join(folder, "current_ratio.csv"), RATIO_HEADER)
    plot_gap(gap_rows, os.path.join(folder, "study_gap.png"), note)
    plot_ratio(ratio_rows, os.path.join(folder, "study_ratio.png"), note)
    print(f"trend_plot: wrote study_gap.png and study_ratio.png in {folder}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"trend_plot: {error}", file=sys.stderr)
        sys.exit(1)
