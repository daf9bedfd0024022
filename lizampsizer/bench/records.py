from __future__ import annotations

import math

import numpy as np


def read_wrdata(text: str, columns: tuple[str, ...], where: str, error: type[Exception]) -> np.ndarray:
    """The rows of a wrdata table with one scale and the named columns (a complex vector takes two)."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if not lines or tuple(w.lower() for w in lines[0]) != columns:
        raise error(f"{where}: header {' '.join(lines[0]) if lines else 'missing'}, want {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise error(f"{where}, line {number}: {len(words)} fields, want {len(columns)}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise error(f"{where}, line {number}: {' '.join(words)} is not a row of numbers") from None
        if not all(map(math.isfinite, row)):
            raise error(f"{where}, line {number}: {' '.join(words)} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise error(f"{where}: {len(rows)} rows, no sweep")
    return np.array(rows)


def check_log_sweep(f: np.ndarray, first: float, last: float, per_decade: int, where: str,
                    error: type[Exception]) -> None:
    count = round(per_decade * math.log10(last / first)) + 1
    if abs(math.log10(f[0] / first)) > 1e-6 or abs(math.log10(f[-1] / last)) > 1e-6 or len(f) != count:
        raise error(f"{where}: sweep from {f[0]:.4g} to {f[-1]:.4g} Hz in {len(f)} points, want {first:g} to"
                    f" {last:g} Hz in {count}")
