"""Phase error at each reference edge from a loop run's series file (time_ns phase_ps)."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_series(path):
    with open(path) as lines:
        header = lines.readline().split()
        if header != ["time_ns", "phase_ps"]:
            raise SystemExit(f"{path}: header is not 'time_ns phase_ps'")
        rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def main(series, picture, title):
    time, phase = read_series(series)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time, phase, marker=".", markersize=3, linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("output phase error (ps)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 benches/loop_plot.py SERIES PICTURE TITLE")
    main(*sys.argv[1:4])
