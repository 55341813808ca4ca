"""Draws docs/response_tt.png from the ac record of `make sim` (tt_3v3_27, schematic with fdnr4 extracted).

python3 docs/plot_response.py build/sim/tt_3v3_27/spec/ac/tt_3v3_27/ac.dat docs/response_tt.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.response import db  # noqa: E402
from meas.wrdata import read_wrdata  # noqa: E402


def simulated_code(record):
    """The trim code of the run that wrote the record, from the 'code = N' line of the run.log beside it."""
    for line in (Path(record).parent / "run.log").read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[:2] == ["code", "="]:
            return int(float(fields[2]))
    raise SystemExit(f"no 'code = N' line in the run.log beside {record}")


def main(record, picture):
    f, filt = read_wrdata(record, "ac", 0)
    _, ladder = read_wrdata(record, "ac", 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, height_ratios=[3, 1.4])
    top.semilogx(f, db(filt), label="venladder, transistors (schematic, fdnr4 extracted)")
    top.semilogx(f, db(ladder), "--", label="reference ladder")
    top.set_ylim(-100, 5)
    top.set_ylabel("gain (dB)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(loc="lower left")
    top.set_title(f"tt_3v3_27, code {simulated_code(record)}: make sim")
    band = f <= 25e3
    bottom.semilogx(f[band], db(filt[band]) - db(ladder[band]))
    bottom.set_ylabel("difference (dB)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    bottom.set_xlim(f[0], f[-1])
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
