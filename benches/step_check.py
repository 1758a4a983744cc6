"""Rerun the two-tone deck that `signoff sim ... twotone` wrote at 2 ps and compare its IIP3
and gain with the bench's own figures at the bench's step."""
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lna.errors import MeasurementError  # noqa: E402
from lna.kit import spiceinit  # noqa: E402
from lna.ngspice import read_wrdata  # noqa: E402
from lna.twotone import two_tone_iip3  # noqa: E402

TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)
SETTLE, RECORD = 20e-9, 100e-9


def result(path, power):
    time_points, (output,) = read_wrdata(path, 1)
    return two_tone_iip3(time_points, output, 2.43e9, 2.45e9, power, load=50.0,
                         settle=SETTLE, record=RECORD)


def compare(run_dir, work, power=-30.0):
    deck = (run_dir / "twotone.sp").read_text()
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise MeasurementError(f"{run_dir}: expected one tran line, found {len(found)}")
    step, stop, _ = found[0]
    fine = TRAN.sub(f"tran 2p {stop} 0 2p", deck).replace("wrdata tran.txt", "wrdata tran_2p.txt")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit())
    (work / "twotone_2p.sp").write_text(fine)
    start = time.monotonic()
    with open(work / "twotone_2p.log", "w") as log:
        subprocess.run(["ngspice", "-b", "twotone_2p.sp"], cwd=work, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    seconds = time.monotonic() - start
    bench, reference = result(run_dir / "tran.txt", power), result(work / "tran_2p.txt", power)
    print(f"{run_dir.name}: step {step}, IIP3 {bench.iip3_dbm:.4f} dBm, gain {bench.gain_db:.4f} dB; "
          f"2 ps, IIP3 {reference.iip3_dbm:.4f} dBm, gain {reference.gain_db:.4f} dB "
          f"({seconds:.0f} s); difference {bench.iip3_dbm - reference.iip3_dbm:+.4f} dB in IIP3, "
          f"{bench.gain_db - reference.gain_db:+.4f} dB in gain")


if __name__ == "__main__":
    work = pathlib.Path(sys.argv[1])
    for run in sys.argv[2:]:
        compare(pathlib.Path(run), work / pathlib.Path(run).name)
