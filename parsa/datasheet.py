"""Readers for the datasheet's plots: the waves bench's table and the model's curves."""
import json
import math

import numpy as np

CURVE_KEYS = ("codes", "dnl_lsb", "inl_lsb", "draw", "spectrum_bins", "spectrum_dbfs", "sndr_db", "corner")


class DataError(ValueError):
    pass


def read_waves(path, columns):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    with open(path) as table:
        header = table.readline().split()
        rows = [line.split() for line in table if line.strip()]

    missing = [name for name in columns if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")

    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise DataError(f"{path}: unreadable row ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(header):
        raise DataError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path}: a value is not finite")

    time = values[:, header.index("time")] if "time" in header else None
    if time is not None and np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not rise")
    return {name: values[:, header.index(name)] for name in columns}


def first_rise(time, signal, threshold, after=None):
    """Time at which signal first rises through threshold, after the given time, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise DataError("time and signal must be equal vectors of two or more points")

    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    starts = time[:-1] >= after if after is not None else np.ones(time.size - 1, dtype=bool)
    edges = np.flatnonzero(below & above & starts)
    if edges.size == 0:
        raise DataError(f"no rising edge through {threshold}")

    i = edges[0]
    fraction = (threshold - signal[i]) / (signal[i + 1] - signal[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def first_fall(time, signal, threshold, after=None):
    """Time at which signal first falls through threshold."""
    return first_rise(time, -np.asarray(signal, dtype=float), -threshold, after)


def _numbers(curves, key, path, undefined=()):
    """A list of finite numbers, with null allowed only at the indices in undefined (read as nan)."""
    values = curves[key]
    if not isinstance(values, list) or not values:
        raise DataError(f"{path}: {key} is not a list of numbers")
    numbers = []
    for index, value in enumerate(values):
        if value is None and index in undefined:
            numbers.append(math.nan)
        elif isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
            numbers.append(float(value))
        else:
            raise DataError(f"{path}: {key}[{index}] is not a finite number")
    return np.array(numbers)


def read_curves(path):
    """The model bench's curves.json, checked for the keys and lengths the plots need."""
    try:
        with open(path) as source:
            curves = json.load(source)
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error})") from None
    if not isinstance(curves, dict):
        raise DataError(f"{path}: not a JSON object")
    missing = [key for key in CURVE_KEYS if key not in curves]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")

    codes = _numbers(curves, "codes", path)
    if list(codes) != list(range(256)):
        raise DataError(f"{path}: codes must run from 0 to 255")
    # the end codes have no width, and code 0 no lower transition
    dnl = _numbers(curves, "dnl_lsb", path, undefined=(0, 255))
    inl = _numbers(curves, "inl_lsb", path, undefined=(0,))
    if dnl.size != codes.size or inl.size != codes.size:
        raise DataError(f"{path}: dnl_lsb and inl_lsb must hold one value a code")

    bins = _numbers(curves, "spectrum_bins", path)
    dbfs = _numbers(curves, "spectrum_dbfs", path)
    if bins.size != dbfs.size:
        raise DataError(f"{path}: spectrum_bins and spectrum_dbfs differ in length")

    sndr = curves["sndr_db"]
    if not isinstance(sndr, (int, float)) or isinstance(sndr, bool) or not math.isfinite(sndr):
        raise DataError(f"{path}: sndr_db is not a number")
    for key in ("draw", "corner"):
        if not isinstance(curves[key], str) or not curves[key]:
            raise DataError(f"{path}: {key} is not a name")

    return {"codes": codes, "dnl_lsb": dnl, "inl_lsb": inl, "draw": curves["draw"],
            "spectrum_bins": bins, "spectrum_dbfs": dbfs, "sndr_db": float(sndr), "corner": curves["corner"]}
