"""Figures of the filter benches from the records their decks write (wrdata files in $SIGNOFF_DIR).

python3 benches/figures.py ac|yield|drift|tran|step|startup|thd|noise [--dir DIR]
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

# The passband row reaches 16 kHz, 0.8 of the nominal edge; on a corner-scaled ladder the same share of its edge.
BAND_SHARE = 0.8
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
    scale = ladder_edge / NOMINAL_EDGE_HZ
    band = BAND_SHARE * NOMINAL_EDGE_HZ * scale
    worst, signed, where = deviation(f, filt, ladder, 0.0, band)
    literal, _, _ = deviation(f, filt, ladder, 0.0, BAND_SHARE * NOMINAL_EDGE_HZ)
    return [
        ("edge_khz", edge / 1e3),
        ("ladder_edge_khz", ladder_edge / 1e3),
        ("edge_err_pct", 100.0 * (edge / ladder_edge - 1.0)),
        ("pass_dev_db", worst),
        ("pass_dev_signed_db", signed),
        ("pass_dev_at_khz", where / 1e3),
        ("pass_dev_band_khz", band / 1e3),
        ("pass_dev_16k_db", literal),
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


def thd(folder):
    t, out = read_wrdata(folder / "tran.dat", "tran", 0)
    _, src = read_wrdata(folder / "tran.dat", "tran", 1)
    levels = harmonics(t, out, F0_HZ, periods=2)
    return [("thd_dbc", thd_dbc(levels)), ("out_mvpp", 2e3 * levels[0]),
            ("in_mvpp", 2e3 * harmonics(t, src, F0_HZ, periods=2)[0])]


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
    worst, signed, when = largest_difference(t, out_change, lad_change, start, start + 2e-3)
    return [("err_pct", 100.0 * worst / abs(size)), ("err_signed_pct", 100.0 * signed / abs(size)),
            ("err_at_ms", (when - start) * 1e3), ("step_mv", size * 1e3)]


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


BENCHES = {"ac": ac, "yield": yield_, "tran": tran, "thd": thd, "step": step, "startup": startup, "noise": noise, "drift": drift}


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
