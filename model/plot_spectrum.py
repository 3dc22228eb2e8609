#!/usr/bin/env python3
"""Spectrum of the model's rebuilt feedback in the model bench's SNDR run.

usage: model/plot_spectrum.py RUN_FOLDER OUTPUT_PNG

RUN_FOLDER is a model bench run folder, which holds command.log (the parameters) and model_sndr.txt
(the events of the 500 kHz, -1 dBFS run).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.signal import windows  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import events  # noqa: E402
import model_bench  # noqa: E402
import sndr  # noqa: E402

STEP_NS = 0.5


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        parameters = model_bench.read_parameters((folder / "command.log").read_text())
        times, signs = sndr.read_events(folder / "model_sndr.txt")
        start = model_bench.SNDR_SETTLE_NS
        stop = start + model_bench.SNDR_SPAN_NS
        rebuilt = sndr.rebuild(times, signs, parameters["S_UP"], parameters["S_DOWN"], start, stop, STEP_NS)
    except (OSError, events.MeasureError, sndr.MeasureError) as error:
        print(f"plot_spectrum.py: {error}", file=sys.stderr)
        return 1

    # POWER SPECTRUM
    window = windows.blackmanharris(len(rebuilt), sym=False)
    spectrum = np.abs(np.fft.rfft(window * (rebuilt - np.mean(rebuilt)))) ** 2
    spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
    frequency = np.fft.rfftfreq(len(rebuilt), STEP_NS * 1e-9) / 1e6

    figure, axes = plt.subplots(figsize=(8, 3.5))
    shown = frequency <= 10
    axes.plot(frequency[shown], spectrum_db[shown], linewidth=0.6)
    for edge in sndr.BAND_HZ:
        axes.axvline(edge / 1e6, color="gray", linestyle="--", linewidth=0.6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("rebuilt feedback (dB)")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
