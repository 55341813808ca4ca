"""Output noise contributors from ngspice's integrated noise summary (`print all` after `noise ... 1`)."""

import math
from pathlib import Path

from meas.wrdata import MeasError

PREFIX = "onoise_total_n."


def read_summary(path):
    """Every `name = value` line of a printed noise summary, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    values = {}
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, sep, text = line.rpartition(" = ")
            if not sep or not name.strip():
                raise MeasError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:60]!r}")
            try:
                value = float(text)
            except ValueError:
                raise MeasError(f"{path}:{number}: not a number: {text.strip()[:40]!r}") from None
            if not math.isfinite(value) or value < 0.0:
                raise MeasError(f"{path}:{number}: noise must be finite and not negative")
            values[name.strip()] = value
    if "onoise_total" not in values:
        raise MeasError(f"{path}: no onoise_total")
    return values


def contributors(values):
    """(device, integrated output noise in V) for every device, largest first.

    ngspice lists each device's total under its element name (`...xm1.nsg13_hv_pmos`, `...xr1a.nr1`) and its parts
    under longer names that begin with the same one (`..._flicker`, `..._body thermal noise`); the shortest name of
    each device path is its total.
    """
    totals = {}
    for name, value in values.items():
        if not name.startswith(PREFIX):
            continue
        path, _, element = name[len(PREFIX):].rpartition(".")
        if not path:
            raise MeasError(f"{name}: no device path")
        kept = totals.get(path)
        if kept is None or len(element) < len(kept[0]):
            totals[path] = (element, value)
    if not totals:
        raise MeasError("the summary holds no device contributions")
    return sorted(((path, value) for path, (_, value) in totals.items()), key=lambda item: -item[1])
