import math
import shutil
import subprocess

import numpy as np
import pytest

from lna import MeasurementError, noise_figure_db, read_wrdata, worst_noise_figure
from lna.search import source_line
from lna.units import BOLTZMANN, T0

SOURCE_NOISE = np.sqrt(4 * BOLTZMANN * 290.0 * 50.0)
ZERO_CELSIUS = 273.15
TEMPERATURES = (-40.0, 27.0, 85.0)
LOSSES_DB = (3.0, 6.0)

# A source at 317 K reads 0.198 dB high on the 3 dB pad and 0.100 dB on the 6 dB pad.
TOLERANCE_DB = 0.002

PAD_DECK = """matched {loss} dB pad behind the bench's 50 ohm source
* The pad sits at 290 K and the load is noiseless, so F equals the loss.
.options sparse
Vtone2 tone2 0 dc 0 ac 1
{source}R1 rfin mid {series:.6f} dtemp={dtemp:.4f}
R2 mid 0 {shunt:.6f} dtemp={dtemp:.4f}
R3 mid rfout {series:.6f} dtemp={dtemp:.4f}
Rload rfout 0 50 noisy=0
.control
set numdgt=10
reset
option temp={temp}
noise v(rfout) Vtone2 lin 9 2.40g 2.48g
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
"""

PORT_DECK = """matched {loss} dB pad between two 50 ohm ports
.options sparse
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
R1 rfin mid {series:.6f} dtemp={dtemp:.4f}
R2 mid 0 {shunt:.6f} dtemp={dtemp:.4f}
R3 mid rfout {series:.6f} dtemp={dtemp:.4f}
.control
set numdgt=10
reset
option temp={temp}
sp lin 9 2.40g 2.48g 1
wrdata nf.txt NF
.endc
.end
"""


def pad_values(loss_db, temp, z0=50.0):
    ratio = 10 ** (loss_db / 20)
    return {"loss": loss_db, "temp": temp, "dtemp": T0 - ZERO_CELSIUS - temp,
            "series": z0 * (ratio - 1) / (ratio + 1), "shunt": 2 * z0 * ratio / (ratio**2 - 1)}


def excess_db(loss_db, source_kelvin):
    """How far a pad's NF reads high when the source is at source_kelvin instead of 290 K."""
    return 10 * math.log10(1 + (source_kelvin - T0) / (T0 * 10 ** (loss_db / 10)))


def run_ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "pad.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    printed = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in printed.lower(), printed


def pad_noise_figure(folder, source, loss_db, temp):
    """Worst in-band NF of the pad behind the given source line, through lna.noise."""
    run_ngspice(folder, PAD_DECK.format(source=source, **pad_values(loss_db, temp)))
    frequency, (inoise,) = read_wrdata(folder / "inoise.txt", 1)
    assert len(frequency) == 9
    return worst_noise_figure(frequency, inoise)


def case_source_line(path):
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    assert len(lines) == 1, f"{path}: expected one element line"
    return lines[0] + "\n"


@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("loss_db", LOSSES_DB)
def test_pad_behind_bench_source(tmp_path, loss_db, temp):
    nf = pad_noise_figure(tmp_path, source_line(temp), loss_db, temp)
    assert nf == pytest.approx(loss_db, abs=TOLERANCE_DB)


@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("loss_db", LOSSES_DB)
def test_pad_catches_instance_temp_source(tmp_path, cases, loss_db, temp):
    # Kept as a must-fail case: the pad check has to reject this line at every temperature.
    source = case_source_line(cases / "source_instance_temp.sp")
    assert TOLERANCE_DB < excess_db(loss_db, 317.0) / 20

    miss = pad_noise_figure(tmp_path, source, loss_db, temp) - loss_db
    assert miss > TOLERANCE_DB
    assert miss == pytest.approx(excess_db(loss_db, 317.0), abs=TOLERANCE_DB)


@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("loss_db", LOSSES_DB)
def test_pad_against_ngspice_sp_noise(tmp_path, loss_db, temp):
    ours = pad_noise_figure(tmp_path / "noise", source_line(temp), loss_db, temp)

    folder = tmp_path / "sp"
    run_ngspice(folder, PORT_DECK.format(**pad_values(loss_db, temp)))
    frequency, (nf,) = read_wrdata(folder / "nf.txt", 1, complex_values=True)
    assert len(frequency) == 9
    assert np.all(nf.imag == 0)

    # ngspice refers its NF to a source at the circuit temperature, not at 290 K
    circuit_kelvin = temp + ZERO_CELSIUS
    factor = 1 + (10 ** (nf.real / 10) - 1) * circuit_kelvin / T0
    theirs = float(np.max(10 * np.log10(factor)))
    assert ours == pytest.approx(theirs, abs=1e-4)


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
