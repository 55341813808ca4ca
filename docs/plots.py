import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from figures import ladder_reference, record  # noqa: E402
from meas.response import db  # noqa: E402
from meas.thd import harmonics, thd_dbc  # noqa: E402
from meas.wrdata import MeasError, read_wrdata  # noqa: E402
from records import RecordError, yield_deviations  # noqa: E402

COLOURS = {"tt_3v3_27": "tab:blue", "ss_3v0_m40": "tab:green", "ff_3v6_85": "tab:red"}
DPI = 80
F0_HZ = 2e3
STEP_AT = 6e-3
LIMIT_DB = 1.0


def colour(corner):
    return COLOURS.get(corner, "tab:gray")


def save(figure, picture):
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)


def response(records, picture, source):
    """Gain of the filter and of its corner-scaled ladder at each corner, and their difference up to the edge."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True, height_ratios=[3, 1.3])
    for corner, path in records.items():
        f, filt, ladder = record(path)
        _, edge = ladder_reference(f, ladder)
        top.semilogx(f, db(filt), color=colour(corner), lw=1.2, label=corner)
        top.semilogx(f, db(ladder), "--", color=colour(corner), lw=0.8)
        band = f <= 1.2 * edge
        bottom.semilogx(f[band], db(filt[band]) - db(ladder[band]), color=colour(corner), lw=1.0)
    top.plot([], [], "--", color="black", lw=0.8, label="corner-scaled ladder")
    top.set_ylim(-100, 5)
    top.set_ylabel("gain (dB)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(loc="lower left", fontsize=8)
    top.set_title(f"Response against the ladder: {source}", fontsize=9)
    bottom.set_ylabel("filter - ladder (dB)")
    bottom.set_xlabel("frequency (Hz), difference up to 1.2 x the ladder's edge")
    bottom.grid(True, which="both", alpha=0.3)
    save(figure, picture)


def passband(records, picture, source):
    """Gain below the edge, each corner on its own ladder's edge, both relative to the ladder's DC gain."""
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, path in records.items():
        f, filt, ladder = record(path)
        _, edge = ladder_reference(f, ladder)
        band = f <= 1.15 * edge
        reference = db(ladder[0])
        axes.plot(f[band] / edge, db(filt[band]) - reference, color=colour(corner), lw=1.2, label=corner)
        axes.plot(f[band] / edge, db(ladder[band]) - reference, "--", color=colour(corner), lw=0.8)
    axes.plot([], [], "--", color="black", lw=0.8, label="corner-scaled ladder")
    axes.axhline(-LIMIT_DB, color="black", lw=0.6, ls=":")
    axes.set_xlim(0, 1.15)
    axes.set_ylim(-2.0, 1.0)
    axes.set_xlabel("frequency / ladder's passband edge")
    axes.set_ylabel("gain re ladder's DC gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(f"Passband detail: {source}", fontsize=9)
    save(figure, picture)


def step(records, picture, source):
    """Output and ladder change after the 100 mV input step."""
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, path in records.items():
        t, out = read_wrdata(path, "tran", 0)
        _, ladder = read_wrdata(path, "tran", 1)
        before = t < STEP_AT
        if np.count_nonzero(before) < 2:
            raise MeasError(f"{path}: no record before the step")
        after = t >= STEP_AT
        time = (t[after] - STEP_AT) * 1e3
        axes.plot(time, (out[after] - out[before][-1]) * 1e3, color=colour(corner), lw=1.2, label=corner)
        axes.plot(time, (ladder[after] - ladder[before][-1]) * 1e3, "--", color=colour(corner), lw=0.8)
    axes.plot([], [], "--", color="black", lw=0.8, label="corner-scaled ladder")
    axes.set_xlim(0, 1.0)
    axes.set_xlabel("time after the step (ms)")
    axes.set_ylabel("change of out (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"100 mV input step: {source}", fontsize=9)
    save(figure, picture)


def thd_spectrum(records, picture, source):
    """Harmonics 1 to 10 of out in dBc, last two periods of the 2 kHz transient."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    width = 0.8 / max(len(records), 1)
    for index, (corner, path) in enumerate(records.items()):
        t, out = read_wrdata(path, "tran", 0)
        levels = harmonics(t, out, F0_HZ, periods=2)
        dbc = 20.0 * np.log10(np.maximum(levels / levels[0], 1e-12))
        order = np.arange(1, levels.size + 1) + (index - (len(records) - 1) / 2) * width
        axes.bar(order, dbc + 160, width, bottom=-160, color=colour(corner),
                 label=f"{corner}: THD {thd_dbc(levels):.1f} dBc")
    axes.set_xticks(range(1, 11))
    axes.set_xlabel("harmonic of 2 kHz")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-160, 5)
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"Spectrum of out, 200 mVpp at 2 kHz: {source}", fontsize=9)
    save(figure, picture)


def histogram(deviations, picture, source):
    """Each sample's largest deviation from the corner-scaled ladder, one histogram a temperature."""
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    largest = max(deviation for samples in deviations.values() for deviation, _ in samples)
    bins = np.arange(0.0, max(largest, LIMIT_DB) + 0.1, 0.1)
    for temp, samples in sorted(deviations.items()):
        within = sum(inside for _, inside in samples)
        axes.hist([deviation for deviation, _ in samples], bins=bins, alpha=0.55,
                  color="tab:blue" if temp < 0 else "tab:red",
                  label=f"{temp:g} C: {within} of {len(samples)} within {LIMIT_DB:g} dB")
    axes.axvline(LIMIT_DB, color="black", lw=1.0, ls="--", label=f"limit {LIMIT_DB:g} dB")
    axes.set_xlabel("largest deviation from the corner-scaled ladder, DC to its edge (dB)")
    axes.set_ylabel("samples")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(f"Mismatch: {source}", fontsize=9)
    save(figure, picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the mismatch histogram from a yield run.")
    parser.add_argument("yield_dir", help="the yield bench's run folders, as BUILD/spec/yield")
    parser.add_argument("picture")
    parser.add_argument("--samples", type=int, default=100, help="samples expected at each temperature")
    parser.add_argument("--source", required=True, help="the run, for the title")
    args = parser.parse_args(argv)
    try:
        deviations = yield_deviations(args.yield_dir, args.samples)
        histogram(deviations, args.picture, args.source)
    except (RecordError, MeasError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    for temp, samples in sorted(deviations.items()):
        within = sum(inside for _, inside in samples)
        print(f"mc: {temp:g} C, {within} of {len(samples)} samples within {LIMIT_DB:g} dB (yield bench's within_1db)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
