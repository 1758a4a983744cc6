"""Sweep Lg, Ls and Ld on the deck that `signoff sim ... sparam --corner tt` wrote, at code 4,
27 C and 1.2 V, and print where S21 peaks and S11 is lowest."""
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lna.kit import spiceinit  # noqa: E402
from lna.ngspice import read_wrdata  # noqa: E402
from lna.sparam import driven_port  # noqa: E402


def sweep(run_dir, work, gate_coils, source_coils, drain_coils):
    deck = (run_dir / "sparam.sp").read_text()
    circuit = deck[:deck.index(".control")]
    cases = [(gate, degeneration, drain) for gate in gate_coils for degeneration in source_coils
             for drain in drain_coils]
    control = ".control\nset numdgt=10\n"
    for index, (gate, degeneration, drain) in enumerate(cases):
        control += (f"alterparam code=4\nalterparam vsup=1.2\nalterparam acin=1\nalterparam acout=0\n"
                    f"alterparam lg_value={gate}\nalterparam ls_value={degeneration}\n"
                    f"alterparam ld_value={drain}\nreset\n"
                    f"option temp=27\nac lin 141 1.8g 3.2g\n"
                    f"wrdata case_{index}.txt v(rfin) v(rfout) v(tone1)\n")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit())
    (work / "retune.sp").write_text(circuit + control + ".endc\n.end\n")
    with open(work / "retune.log", "w") as log:
        subprocess.run(["ngspice", "-b", "retune.sp"], cwd=work, stdout=log,
                       stderr=subprocess.STDOUT, check=True)

    for index, (gate, degeneration, drain) in enumerate(cases):
        frequency, (rfin, rfout, source) = read_wrdata(work / f"case_{index}.txt", 3,
                                                       complex_values=True)
        s11, s21 = (20 * np.log10(np.abs(value)) for value in driven_port(rfin, rfout, emf=source))
        centre = np.argmin(np.abs(frequency - 2.44e9))
        print(f"Lg {gate} Ls {degeneration} Ld {drain}: S21 peaks at {frequency[np.argmax(s21)] / 1e9:.3f} GHz "
              f"({s21.max():.2f} dB), S11 lowest at {frequency[np.argmin(s11)] / 1e9:.3f} GHz "
              f"({s11.min():.1f} dB); at 2.44 GHz S21 {s21[centre]:.2f} dB, S11 {s11[centre]:.1f} dB")


if __name__ == "__main__":
    run_dir, work = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    sweep(run_dir, work, *(argument.split(",") for argument in sys.argv[3:6]))
