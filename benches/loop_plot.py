"""Lock transient of a closed-loop run: output phase against FCW times the reference phase."""
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(waves, picture, title):
    text = subprocess.run(["build/bin/obeclk_measure", "phase", waves, "--ref", "v(ref_pad)", "--out", "v(clk0)",
                           "--vdd", "1.8", "--fcw", "6.25"], check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in text.splitlines()[1:]]
    time = [float(row[0]) for row in rows]
    phase = [float(row[1]) for row in rows]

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
    main(*sys.argv[1:4])
