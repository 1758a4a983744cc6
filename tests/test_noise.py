import shutil
import subprocess

import numpy as np
import pytest

from lna import MeasurementError, noise_figure_db, read_wrdata, worst_noise_figure
from lna.units import BOLTZMANN

SOURCE_NOISE = np.sqrt(4 * BOLTZMANN * 290.0 * 50.0)

PAD_DECK = """matched {loss} dB pad, noise figure equal to its loss
* Every part sits at 290 K and the load is noiseless, so F = L.
.options temp=16.85 sparse
Vs src 0 dc 0 ac 1
Rs src in 50
R1 in mid {series:.6f}
R2 mid 0 {shunt:.6f}
R3 mid out {series:.6f}
Rl out 0 50 noisy=0
.control
noise v(out) Vs lin 9 2.40G 2.48G
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
"""


def pad_deck(loss_db, z0=50.0):
    ratio = 10 ** (loss_db / 20)
    series = z0 * (ratio - 1) / (ratio + 1)
    shunt = 2 * z0 * ratio / (ratio**2 - 1)
    return PAD_DECK.format(loss=loss_db, series=series, shunt=shunt)


def run_ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "pad.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("loss_db", [6.0, 3.0])
def test_attenuator_noise_figure(tmp_path, loss_db):
    run_ngspice(tmp_path, pad_deck(loss_db))
    frequency, (inoise,) = read_wrdata(tmp_path / "inoise.txt", 1)
    assert len(frequency) == 9
    assert worst_noise_figure(frequency, inoise) == pytest.approx(loss_db, abs=0.1)


def test_source_alone_is_zero_db():
    assert noise_figure_db(SOURCE_NOISE) == pytest.approx(0.0, abs=1e-9)
    assert noise_figure_db(np.sqrt(2) * SOURCE_NOISE) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(2 * SOURCE_NOISE) == pytest.approx(6.0206, abs=1e-4)


def test_worst_in_band():
    frequency = np.linspace(2.0e9, 3.0e9, 101)
    rising = SOURCE_NOISE * (1 + (frequency - 2.0e9) / 1e9)
    falling = rising[::-1]

    # the in-band maximum sits at the band edge nearest the larger noise
    assert worst_noise_figure(frequency, rising) == pytest.approx(20 * np.log10(1.48), abs=1e-9)
    assert worst_noise_figure(frequency, falling) == pytest.approx(20 * np.log10(1.60), abs=1e-9)


def test_bad_noise_data_fail():
    frequency = np.linspace(2.0e9, 2.45e9, 46)
    with pytest.raises(MeasurementError):
        worst_noise_figure(frequency, np.full(46, SOURCE_NOISE))
    with pytest.raises(MeasurementError):
        noise_figure_db([SOURCE_NOISE, np.nan])
    with pytest.raises(MeasurementError):
        noise_figure_db([SOURCE_NOISE, 0.0])
