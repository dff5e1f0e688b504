import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

usage = "usage: python3 benches/dco_plot.py PNG TITLE CORNER=TABLE [CORNER=TABLE ...]"


def read_table(path):
    with open(path) as table:
        header = table.readline().split()
        if header != ["band", "fine", "freq_mhz"]:
            raise SystemExit(f"{path}: expected the columns band fine freq_mhz, found {' '.join(header)}")
        curves = {}
        for number, line in enumerate(table, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise SystemExit(f"{path}:{number}: expected three fields")
            band, fine, frequency = int(fields[0]), int(fields[1]), float(fields[2])
            curves.setdefault(fine, []).append((band, frequency))
    if not curves:
        raise SystemExit(f"{path}: no rows")
    return curves


def main():
    if len(sys.argv) < 4 or any("=" not in argument for argument in sys.argv[3:]):
        raise SystemExit(usage)
    tables = [argument.split("=", 1) for argument in sys.argv[3:]]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.axhspan(560, 720, color="0.9", label="output range 560 to 720 MHz")
    styles = ["-", "--", ":", "-."]
    for (corner, path), colour in zip(tables, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        curves = read_table(path)
        for fine, style in zip(sorted(curves), styles):
            points = sorted(curves[fine])
            axes.plot([p[0] for p in points], [p[1] for p in points], style, color=colour, linewidth=1,
                      label=f"{corner}, fine {fine}")
    axes.set_xlabel("band (coarse code)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(sys.argv[2])
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(sys.argv[1])


if __name__ == "__main__":
    main()
