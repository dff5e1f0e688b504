"""Phase noise at tt by source, an estimate from the loop model, with the model's closed-loop transfer."""
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["frequency_hz", "ring", "tdc", "fine", "sum", "model", "transfer_db"]


def read_noise(params):
    text = subprocess.run(["build/bin/obeclk_model", "noise", "--params", params], check=True, capture_output=True,
                          text=True).stdout
    lines = text.splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise SystemExit(f"obeclk_model noise: expected the columns {' '.join(COLUMNS)}")
    table = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise SystemExit(f"obeclk_model noise, line {number}: expected {len(COLUMNS)} fields")
        for name, field in zip(COLUMNS, fields):
            table[name].append(float(field))
    if len(table["frequency_hz"]) < 10:
        raise SystemExit("obeclk_model noise: fewer than ten frequencies")
    return table


def main(params="tests/cases/model_nominal.params", picture="build/plots/phase_noise_tt.png"):
    table = read_noise(params)
    frequency = table["frequency_hz"]

    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=100)
    axes.semilogx(frequency, table["ring"], label="ring, through 1 - H")
    axes.semilogx(frequency, table["tdc"], label="TDC quantisation, through H")
    axes.semilogx(frequency, table["fine"], label="fine-step quantisation, through 1 - H")
    axes.semilogx(frequency, table["sum"], color="black", linewidth=1.2, label="sum of the sources")
    axes.semilogx(frequency, table["model"], linestyle="none", marker=".", markersize=3, color="grey",
                  label="time-domain model")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")

    transfer = axes.twinx()
    transfer.semilogx(frequency, table["transfer_db"], color="tab:purple", linestyle="--", linewidth=0.8)
    transfer.set_ylabel("closed-loop transfer |H| (dB)", color="tab:purple")

    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Phase noise at 625 MHz by source, an estimate from the loop model\n({params})", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(picture), exist_ok=True)
    figure.savefig(picture)


if __name__ == "__main__":
    main(*sys.argv[1:3])
