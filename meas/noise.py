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
            # The kit's compiled models list some parts twice (`_flicker` as 0, then its value); a name met
            # again adds in power, and the check against onoise_total in contributors() stands behind it
            key = name.strip()
            values[key] = math.hypot(values[key], value) if key in values else value
    if "onoise_total" not in values:
        raise MeasError(f"{path}: no onoise_total")
    return values


def contributors(values, tolerance=0.005):
    """(device, integrated output noise in V) for every device, largest first.

    ngspice lists each device under its element name (`...xm1.nsg13_hv_pmos`, `...xr1a.nr1`) and its parts under
    longer names that begin with that name and an underscore (`..._flicker`, `..._body thermal noise`). For the
    kit's compiled models (PSP, r3_cmc) the element's own line is not the sum of its parts (at ss_3v0_m40 it read
    1.38 mV on a device whose parts add to 0.15 mV), so a device is the root-sum-square of its lines less any line
    whose name heads others: its parts where it has them, its own line where it has none. The devices must add up to onoise_total within
    tolerance, or the summary is not read.
    """
    elements = {}
    for name, value in values.items():
        if not name.startswith(PREFIX):
            continue
        path, _, element = name[len(PREFIX):].rpartition(".")
        if not path:
            raise MeasError(f"{name}: no device path")
        elements.setdefault(path, {}).setdefault(element, []).append(value)
    if not elements:
        raise MeasError("the summary holds no device contributions")
    totals = {}
    for path, named in elements.items():
        # an element whose name heads others is the own line of a device with parts, and is left out
        kept = [value for element, found in named.items()
                if not any(other.startswith(element + "_") for other in named) for value in found]
        totals[path] = math.sqrt(sum(value * value for value in kept))
    summed = math.sqrt(sum(value * value for value in totals.values()))
    total = values.get("onoise_total")
    if total is None or abs(summed - total) > tolerance * total:
        raise MeasError(f"the devices add up to {summed:.6g} V against onoise_total {total}")
    return sorted(totals.items(), key=lambda item: -item[1])
