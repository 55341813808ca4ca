"""Figures of the filter benches from the records their decks write (wrdata files in $SIGNOFF_DIR).

python3 benches/figures.py ac|yield|drift|tran|step|startup|noise [--dir DIR]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.response import attenuation_at, dc_gain, deviation, find_zeros, passband_edge  # noqa: E402
from meas.noise import contributors, read_summary  # noqa: E402
from meas.thd import harmonics, thd_dbc  # noqa: E402
from meas.transient import largest_difference, settle_time  # noqa: E402
from meas.wrdata import MeasError, read_wrdata  # noqa: E402

# The passband row is judged from DC to 16 kHz at every corner. The same share of a corner-scaled ladder's edge
# is printed beside it and judges nothing.
PASSBAND_TOP_HZ = 16e3
NOMINAL_EDGE_HZ = 20e3
F0_HZ = 2e3


def record(path):
    """Frequency, filter and ladder responses of an ac record (wrdata of v(out) and v(lout))."""
    f, filt = read_wrdata(path, "ac", 0)
    _, ladder = read_wrdata(path, "ac", 1)
    return f, filt, ladder


def ladder_reference(f, ladder):
    """The ladder's two zeros and its passband edge."""
    zeros = find_zeros(f, ladder)
    if len(zeros) != 2:
        raise MeasError(f"the ladder shows {len(zeros)} zeros, not 2")
    return zeros, passband_edge(f, ladder, zeros[0])


def filter_edge(f, filt, ladder_zeros):
    """The filter's edge below its own lower zero, or below the ladder's where the filter shows none."""
    zeros = find_zeros(f, filt)
    return passband_edge(f, filt, zeros[0] if zeros else ladder_zeros[0])


def response(folder):
    """Filter and ladder responses with their zeros and edges."""
    f, filt, ladder = record(folder / "ac.dat")
    ladder_zeros, ladder_edge = ladder_reference(f, ladder)
    return f, filt, ladder, ladder_zeros, filter_edge(f, filt, ladder_zeros), ladder_edge


def ac(folder):
    f, filt, ladder, zeros, edge, ladder_edge = response(folder)
    worst, signed, where = deviation(f, filt, ladder, 0.0, PASSBAND_TOP_HZ)
    scaled_band = PASSBAND_TOP_HZ * ladder_edge / NOMINAL_EDGE_HZ
    scaled, _, _ = deviation(f, filt, ladder, 0.0, scaled_band)
    return [
        ("edge_khz", edge / 1e3),
        ("ladder_edge_khz", ladder_edge / 1e3),
        ("edge_err_pct", 100.0 * (edge / ladder_edge - 1.0)),
        ("pass_dev_db", worst),
        ("pass_dev_signed_db", signed),
        ("pass_dev_at_khz", where / 1e3),
        ("pass_dev_scaled_db", scaled),
        ("pass_dev_scaled_band_khz", scaled_band / 1e3),
        ("zero_low_atten_db", attenuation_at(f, filt, zeros[0])),
        ("zero_high_atten_db", attenuation_at(f, filt, zeros[1])),
        ("dc_gain_db", 20.0 * np.log10(dc_gain(f, filt))),
    ]


def drift(folder):
    """The edge against the ladder at both temperature ends, each ladder scaled at its own temperature."""
    errors = []
    for name in ("ac_cold.dat", "ac_hot.dat"):
        f, filt, ladder = record(folder / name)
        ladder_zeros, ladder_edge = ladder_reference(f, ladder)
        errors.append(100.0 * (filter_edge(f, filt, ladder_zeros) / ladder_edge - 1.0))
    cold, hot = errors
    return [("edge_err_cold_pct", cold), ("edge_err_hot_pct", hot), ("edge_drift_pct", hot - cold)]


def yield_(folder):
    """A sample whose own edge can't be found (its response never falls 1 dB before the zero) still has a deviation
    from the ladder, which is what the row judges; its edge error is then left out."""
    f, filt, ladder = record(folder / "ac.dat")
    ladder_zeros, ladder_edge = ladder_reference(f, ladder)
    worst, _, _ = deviation(f, filt, ladder, 0.0, ladder_edge)
    figures = [("dev_db", worst), ("within_1db", float(worst <= 1.0))]
    try:
        edge = filter_edge(f, filt, ladder_zeros)
    except MeasError:
        return figures + [("edge_found", 0.0)]
    return figures + [("edge_found", 1.0), ("edge_err_pct", 100.0 * (edge / ladder_edge - 1.0))]


def tran(folder):
    t, out = read_wrdata(folder / "tran.dat", "tran", 0)
    _, lad = read_wrdata(folder / "tran.dat", "tran", 1)
    _, src = read_wrdata(folder / "tran.dat", "tran", 2)
    a_out, a_lad, a_src = (harmonics(t, v, F0_HZ, periods=2)[0] for v in (out, lad, src))
    return [
        ("gain_db", 20.0 * np.log10(a_out / a_src)),
        ("ladder_gain_db", 20.0 * np.log10(a_lad / a_src)),
        ("gain_err_db", 20.0 * np.log10(a_out / a_lad)),
        ("thd_dbc", thd_dbc(harmonics(t, out, F0_HZ, periods=2))),
    ]


def step(folder):
    t, out = read_wrdata(folder / "step.dat", "tran", 0)
    _, lad = read_wrdata(folder / "step.dat", "tran", 1)
    _, src = read_wrdata(folder / "step.dat", "tran", 2)
    start = float(os.environ.get("STEP_AT", "6e-3"))
    before = t < start
    if np.count_nonzero(before) < 2:
        raise MeasError("no record before the step")
    size = src[-1] - src[before][-1]
    if abs(size) < 1e-3:
        raise MeasError("the input shows no step")
    out_change = out - out[before][-1]
    lad_change = lad - lad[before][-1]
    # The row's reference is the ladder's own output step, its final value less its initial one
    lad_step = lad_change[-1]
    if abs(lad_step) < 1e-3:
        raise MeasError("the ladder's output shows no step")
    worst, signed, when = largest_difference(t, out_change, lad_change, start, start + 2e-3)
    return [("err_pct", 100.0 * worst / abs(lad_step)), ("err_signed_pct", 100.0 * signed / abs(lad_step)),
            ("err_at_ms", (when - start) * 1e3), ("step_mv", size * 1e3), ("ladder_step_mv", lad_step * 1e3)]


def startup(folder):
    t, out = read_wrdata(folder / "startup.dat", "tran", 0)
    settled, final = settle_time(t, out, 5e-3, 1e-3)
    return [("settle_ms", settled * 1e3), ("out_final_v", final)]


def noise(folder):
    """The five largest contributors to the output noise; their device paths go to standard error."""
    ranked = contributors(read_summary(folder / "noise_summary.txt"))[:5]
    for rank, (device, value) in enumerate(ranked, start=1):
        print(f"noise contributor {rank}: {device}, {value * 1e6:.1f} uVrms", file=sys.stderr)
    return [(f"noise_top{rank}_uvrms", value * 1e6) for rank, (_, value) in enumerate(ranked, start=1)]


BENCHES = {"ac": ac, "yield": yield_, "tran": tran, "step": step, "startup": startup, "noise": noise, "drift": drift}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.dir))
    except MeasError as error:
        print(f"figures: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
