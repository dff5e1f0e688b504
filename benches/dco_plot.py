import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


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
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 benches/dco_plot.py TABLE PNG TITLE")
    curves = read_table(sys.argv[1])

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for fine in sorted(curves):
        points = sorted(curves[fine])
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=f"fine {fine}")
    axes.axhspan(560, 720, color="0.9", label="output range 560 to 720 MHz")
    axes.set_xlabel("band (coarse code)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(sys.argv[3])
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
