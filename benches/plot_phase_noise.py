# Generates doc/phase_noise.png, the output phase noise by source, from the noise bench's phase_noise.json.
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LABELS = {
    "ring": "ring devices",
    "ring_control": "ring control path",
    "pump": "narrow pump",
    "filter": "R1",
    "delay": "ref_delay",
}


def main():
    parser = argparse.ArgumentParser(description="Plot the noise bench's phase noise by source.")
    parser.add_argument("spectra", nargs="?", default=str(ROOT / "build" / "runs" / "tt" / "noise" / "phase_noise.json"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    args = parser.parse_args()
    data = json.loads(Path(args.spectra).read_text())
    frequency = data["frequency_hz"]
    jitter = data["jitter_ps"]

    figure, axes = plt.subplots(figsize=(8, 5))
    axes.semilogx(frequency, data["free_ring_dbc"], color="0.6", linestyle="--", label="ring, loop open")
    for name, values in data["sources_dbc"].items():
        axes.semilogx(frequency, values, label=f"{LABELS.get(name, name)}, {jitter[f'jitter_{name}_ps']:.2f} ps")
    axes.semilogx(frequency, data["total_dbc"], color="black", linewidth=2,
                  label=f"total, {jitter['jitter_rms_ps']:.2f} ps rms")
    axes.axvspan(frequency[0], 1e4, color="0.92")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-160, -60)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Faiplace in lock at {data['f_out_hz'] / 1e9:.2f} GHz, {data['corner']} "
                   f"(estimate; jitter integrated from 10 kHz)")
    axes.grid(True, which="both", color="0.85")
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
