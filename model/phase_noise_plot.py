# ------------------------------------------------------------------------------
# phase_noise_plot.py    generator of doc/plots/phase_noise.png
# ------------------------------------------------------------------------------

import argparse
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

from model import noise

LABELS = (("ring", "ring devices"),
          ("chain", "regulator chain"),
          ("dither", "sigma-delta dither"),
          ("quantisation", "TDC quantisation"))


def draw(spectra_path, image_path):
    """Phase noise at 800 MHz by source, from a budget run's spectra file."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    title, columns = noise.read_spectra(spectra_path)
    freq = columns["frequency"]
    scale = (2 * math.pi * noise.F_OUT) ** 2 / 2

    def level(density):
        return 10 * np.log10(np.maximum(density, 1e-40) * scale)

    figure, axis = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    for name, label in LABELS:
        axis.semilogx(freq, level(columns[name]), linewidth=1.6, label=label)
    total = sum(columns[name] for name, _ in LABELS)
    axis.semilogx(freq, level(total), "k--", linewidth=1.0, label="total in lock")
    axis.semilogx(freq, level(columns["free_ring"] + columns["free_chain"]), "k:",
                  linewidth=1.0, label="ring and chain, free-running")
    axis.set_xlim(noise.BAND[0], noise.BAND[1])
    axis.set_ylim(-160, -40)
    axis.set_xlabel("offset from 800 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("\n".join(textwrap.wrap(title, 90)), fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(image_path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the phase noise plot from a budget run")
    parser.add_argument("spectra", type=Path, help="spectra.txt written by the noise budget")
    parser.add_argument("image", type=Path, help="PNG to write")
    args = parser.parse_args(argv)
    draw(args.spectra, args.image)
    print("wrote %s" % args.image)


if __name__ == "__main__":
    try:
        main()
    except noise.NoiseError as error:
        print("plot failed: %s" % error, file=sys.stderr)
        sys.exit(1)
