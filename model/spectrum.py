"""Spectrum and SNDR of the model's output"""
import math
import sys

import numpy as np

FS = 5.12e6
# 67 cycles of exactly 5 kHz: a prime cycle count, so the quantization noise has no short repetition
NREC = 68608            # 67 * 1024 samples
FBIN = 67               # 5 kHz
BAND_BIN = 268          # 20 kHz: NREC * 20e3 / FS
HALF = 3                # a tone's bins either side of its own with the periodic 4-term window
DC_BINS = 3             # bins 0..3 hold DC
VREF = 0.5              # volts differential at full scale
LEVELS = (-3, -1, 1, 3)
BH4 = (0.35875, 0.48829, 0.14128, 0.01168)


class SpectrumError(Exception):
    """The record cannot be measured: missing, short, long, garbled or out of range."""


def blackman_harris(n):
    """The 4-term Blackman-Harris window, periodic (DFT-even) form, n points."""
    t = 2 * math.pi * np.arange(n) / n
    a0, a1, a2, a3 = BH4
    return a0 - a1 * np.cos(t) + a2 * np.cos(2 * t) - a3 * np.cos(3 * t)


def parse_record(lines, length=NREC):
    """(d1, d2, D) integer arrays from the lines "d1 d2 D" of a record of `length` samples.
    Refuses a wrong count of lines, a line that is not three integers, a bit other than 0 or 1, a
    D outside {-3, -1, 1, 3}, and a D[n] (n >= 1) other than y1[n-1] + y2[n] - y2[n-1]."""
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != length:
        raise SpectrumError(f"the record holds {len(rows)} samples, {length} wanted")
    table = np.empty((length, 3), dtype=int)
    for i, row in enumerate(rows):
        try:
            if len(row) != 3:
                raise ValueError
            table[i] = [int(word) for word in row]
        except ValueError:
            raise SpectrumError(f"line {i + 1} is not three integers: {' '.join(row)!r}") from None
    d1, d2, dd = table[:, 0], table[:, 1], table[:, 2]
    for name, bits in (("d1", d1), ("d2", d2)):
        if not np.all((bits == 0) | (bits == 1)):
            bad = int(np.nonzero((bits != 0) & (bits != 1))[0][0])
            raise SpectrumError(f"line {bad + 1}: {name} = {bits[bad]}, neither 0 nor 1")
    if not np.all(np.isin(dd, LEVELS)):
        bad = int(np.nonzero(~np.isin(dd, LEVELS))[0][0])
        raise SpectrumError(f"line {bad + 1}: D = {dd[bad]}, not one of {LEVELS}")
    y1, y2 = 2 * d1 - 1, 2 * d2 - 1
    expect = y1[:-1] + y2[1:] - y2[:-1]
    if not np.array_equal(dd[1:], expect):
        bad = int(np.nonzero(dd[1:] != expect)[0][0]) + 1
        raise SpectrumError(f"line {bad + 1}: D = {dd[bad]} where y1[n-1] + y2[n] - y2[n-1] = {expect[bad - 1]}")
    return d1, d2, dd


def read_record(path, length=NREC):
    """parse_record of a file; refuses a missing file."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}") from None
    try:
        return parse_record(lines, length)
    except SpectrumError as error:
        raise SpectrumError(f"{path}: {error}") from None


def bin_powers(values):
    """P[k] for k = 0..N/2 of a record of NREC real samples."""
    v = np.asarray(values, float)
    if v.ndim != 1 or len(v) != NREC:
        raise SpectrumError(f"the record holds {v.size} samples, {NREC} wanted")
    if not np.all(np.isfinite(v)):
        raise SpectrumError("the record holds a value that is not finite")
    w = blackman_harris(NREC)
    spectrum = np.fft.rfft(v * w)
    # P[k] = 2*|X[k]|^2 / (N * sum(w^2)): a sine of amplitude A sums to A^2/2 over its bins, a white
    # noise of variance s^2 gives s^2*2/N a bin
    return 2 * np.abs(spectrum) ** 2 / (NREC * np.sum(w ** 2))


def analyse(values, fbin=FBIN):
    """{sndr_db, signal_dbfs, noise_uv, p_signal, p_noise} of a record of NREC samples (D's values
    or any real samples in full-scale units) with its tone on bin fbin."""
    if not DC_BINS + HALF < fbin <= BAND_BIN - HALF:
        raise SpectrumError(f"signal bin {fbin} too near DC or the band edge")
    p = bin_powers(values)

    # signal: the tone's bins; noise and distortion: the other in-band bins from bin 4 up
    signal = np.arange(fbin - HALF, fbin + HALF + 1)
    band = np.arange(DC_BINS + 1, BAND_BIN + 1)
    noise = np.setdiff1d(band, signal)
    p_signal, p_noise = float(p[signal].sum()), float(p[noise].sum())
    if p_noise <= 0:
        raise SpectrumError("no noise in band: SNDR is unbounded")

    # SNDR = 10*log10(P_signal / P_noise); full scale is x = +-1, a sine of power 0.5
    sndr = 10 * math.log10(p_signal / p_noise) if p_signal > 0 else -math.inf
    dbfs = 10 * math.log10(p_signal / 0.5) if p_signal > 0 else -math.inf
    return {"sndr_db": sndr, "signal_dbfs": dbfs, "noise_uv": math.sqrt(p_noise) * VREF * 1e6,
            "p_signal": p_signal, "p_noise": p_noise}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 model/spectrum.py RECORD", file=sys.stderr)
        return 2
    _, _, dd = read_record(argv[1])
    result = analyse(dd)
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.2f}")
    print(f"noise_uv = {result['noise_uv']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
