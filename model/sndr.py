# SNDR of a modulator bitstream
"""In-band SNDR and harmonics of a one-bit record, on numpy.

A record holds the decisions q (1 selects vrefp, so 1 is +FS and 0 is -FS). The spectrum is taken
over the whole record with a cosine-sum window, and the tone, DC and their main lobes are set apart
before the in-band noise and distortion are summed.
"""

import argparse
import sys

import numpy as np

HEADER = "cumbra-bits"
LINE_BITS = 64

# cosine-sum windows: coefficients and the half-width of the main lobe in bins
WINDOWS = {
    "hann": ((0.5, 0.5), 2),
    "blackman": ((0.42, 0.5, 0.08), 3),
    "blackman-harris": ((0.35875, 0.48829, 0.14128, 0.01168), 4),
}


class RecordError(ValueError):
    """A record that is missing, truncated or garbled."""


def window(name, n):
    if name not in WINDOWS:
        raise ValueError(f"unknown window {name!r}; choose one of {', '.join(WINDOWS)}")
    coefficients, _ = WINDOWS[name]
    phase = 2 * np.pi * np.arange(n) / n
    return sum((-1) ** i * c * np.cos(i * phase) for i, c in enumerate(coefficients))


def write_bits(path, bits, fs):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise RecordError("a record holds a non-empty sequence of 0 and 1")
    text = "".join("1" if b else "0" for b in bits)
    with open(path, "w") as out:
        out.write(f"{HEADER} fs={fs:g} n={bits.size}\n")
        for start in range(0, len(text), LINE_BITS):
            out.write(text[start:start + LINE_BITS] + "\n")


def read_bits(path):
    """Return (bits as +1/-1 floats, fs) from a record, or raise RecordError."""
    try:
        with open(path) as record:
            lines = record.read().split("\n")
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None

    # header
    fields = lines[0].split()
    if len(fields) != 3 or fields[0] != HEADER or not fields[1].startswith("fs=") \
            or not fields[2].startswith("n="):
        raise RecordError(f"{path}: line 1 must read '{HEADER} fs=F n=N', not {lines[0][:60]!r}")
    try:
        fs = float(fields[1][3:])
        n = int(fields[2][2:])
    except ValueError:
        raise RecordError(f"{path}: line 1 has an unreadable fs or n: {lines[0][:60]!r}") from None
    if fs <= 0 or n <= 0:
        raise RecordError(f"{path}: fs and n must be positive")

    # body
    body = []
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip()
        if line.strip("01"):
            raise RecordError(f"{path}: line {number} holds characters other than 0 and 1: {line[:60]!r}")
        body.append(line)
    text = "".join(body)
    if len(text) != n:
        raise RecordError(f"{path}: the header promises {n} bits but the record holds {len(text)}")

    bits = np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")
    return 2.0 * bits - 1.0, fs


def fold(k, n):
    """Bin k of an n-point transform, folded into 0 .. n/2 as a real signal sees it."""
    k = int(k) % n
    return n - k if k > n // 2 else k


def analyse(x, fs, band, tone_hz=None, window_name="blackman-harris", harmonics=5):
    """SNDR in 0 < f <= band, the tone found in band (or at tone_hz), and its harmonics."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if x.ndim != 1 or n < 64:
        raise RecordError(f"a record of at least 64 samples is needed, not {n}")
    if not np.isfinite(x).all():
        raise RecordError("the record holds values that are not finite")
    w = window(window_name, n)
    _, lobe = WINDOWS[window_name]

    # one-sided power per bin
    power = np.abs(np.fft.rfft(x * w)) ** 2
    band_bins = int(np.floor(band * n / fs))
    if band_bins <= 2 * lobe + 1:
        raise RecordError(f"the band holds {band_bins} bins, too few for a {window_name} window of {n} points")

    # tone bin
    if tone_hz is None:
        search = np.arange(lobe + 1, band_bins + 1)
        tone = int(search[np.argmax(power[search])])
    else:
        tone = fold(round(tone_hz * n / fs), n)
        if not lobe < tone <= band_bins:
            raise RecordError(f"the tone at bin {tone} lies outside the band or in the DC lobe")

    def lobe_power(k):
        low, high = max(k - lobe, 0), min(k + lobe, n // 2)
        return power[low:high + 1].sum()

    signal = lobe_power(tone)
    if signal <= 0:
        raise RecordError("the record holds no tone")

    # noise and distortion: in-band bins outside the DC and tone lobes, scaled to the whole band
    in_band = np.arange(1, band_bins + 1)
    counted = in_band[(in_band > lobe) & (np.abs(in_band - tone) > lobe)]
    noise = power[counted].mean() * in_band.size

    # full scale is a sine of amplitude 1
    full_scale = lobe_power_of_sine(w, lobe)
    result = {
        "n": n,
        "tone_bin": tone,
        "tone_hz": tone * fs / n,
        "signal_dbfs": 10 * np.log10(signal / full_scale),
        "sndr_db": 10 * np.log10(signal / noise),
        "harmonics_dbc": {},
    }
    for order in range(2, harmonics + 1):
        k = fold(order * tone, n)
        if abs(k - tone) > lobe and k > lobe:
            result["harmonics_dbc"][order] = 10 * np.log10(max(lobe_power(k), 1e-300) / signal)
    return result


def lobe_power_of_sine(w, lobe):
    """Power that a coherent sine of amplitude 1 puts into its main lobe."""
    spectrum = np.abs(np.fft.fft(w)) ** 2 / 4
    return spectrum[0] + 2 * spectrum[1:lobe + 1].sum()


def worst_harmonic(harmonics_dbc):
    """Order and level of the largest harmonic, or None when there is none."""
    if not harmonics_dbc:
        return None
    order = max(harmonics_dbc, key=lambda k: harmonics_dbc[k])
    return order, harmonics_dbc[order]


def peak_sndr(points):
    """Amplitude and SNDR of the best point of an amplitude sweep, given as (amplitude, sndr) pairs."""
    points = list(points)
    if not points:
        raise ValueError("an amplitude sweep of at least one point is needed")
    amplitude, best = max(points, key=lambda point: point[1])
    return amplitude, best


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a Cumbra bitstream record")
    parser.add_argument("record")
    parser.add_argument("--band", type=float, default=4000.0, help="signal band in Hz")
    parser.add_argument("--tone", type=float, default=None, help="tone frequency in Hz (default: the largest in band)")
    parser.add_argument("--window", default="blackman-harris", choices=sorted(WINDOWS))
    parser.add_argument("--skip", type=int, default=0, help="bits to drop from the start")
    arguments = parser.parse_args(argv)

    try:
        bits, fs = read_bits(arguments.record)
        result = analyse(bits[arguments.skip:], fs, arguments.band, arguments.tone, arguments.window)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"points = {result['n']}")
    print(f"tone_hz = {result['tone_hz']:.2f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.2f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    for order, level in result["harmonics_dbc"].items():
        print(f"h{order}_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
