#!/usr/bin/env python3
"""Datasheet plot of the RF wake-up: the gain of a 2.44 GHz tone through two en toggles at tt."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rfbench import tone_emf  # noqa: E402
from lna import wakeup  # noqa: E402
from lna.ngspice import read_wrdata  # noqa: E402

POWER_DBM = -30.0


def main(run_dir, path, caption):
    time, (output,) = read_wrdata(run_dir / "rf_wakeup.txt", 1)
    ends, gain = wakeup.gain_envelope_db(time, output, 2.44e9, tone_emf(POWER_DBM))
    schedule = wakeup.RF
    final = float(np.mean(gain[ends > schedule.stop - wakeup.SETTLED_WINDOW]))

    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(ends * 1e6, gain, color="C0", label="gain of the 2.44 GHz tone")
    axes.axhspan(final - wakeup.GAIN_ERROR_DB, final + wakeup.GAIN_ERROR_DB, color="0.85",
                 zorder=0, label="within 0.5 dB of the final gain")
    for start, stop in ((schedule.first_rise, schedule.fall), (schedule.second_rise, schedule.stop)):
        axes.axvspan(start * 1e6, stop * 1e6, ymax=0.04, color="C2", alpha=0.6)
    axes.set_xlabel("time (us); green bar: en high")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(max(float(np.min(gain)), final - 40), final + 5)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3])
