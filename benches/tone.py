#!/usr/bin/env python3
# Bits of the tone run and their spectrum
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import ideal  # noqa: E402
import sndr  # noqa: E402

FS = 1.024e6
BAND = 4000.0
AMPLITUDE = 0.4 * 0.70795
# a Hann window, since a 4096-point record puts the 1 kHz tone at bin 4, inside a Blackman
# window's reach of both DC and the second harmonic
WINDOW = "hann"


def figures(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(?:\w+\.)?(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    # read what the deck printed
    with open(os.path.join(folder, "run.log")) as log:
        values = figures(log.read())
    missing = [name for name in ("tdv", "rail", "cycles", "tone_hz", "period") if name not in values]
    if missing:
        print(f"error: the deck printed no {', '.join(missing)}", file=sys.stderr)
        return 1

    # sample q in the middle of each decision's cycle, the first of them the forced -1
    print("tone: reading the waveform", flush=True)
    data = np.loadtxt(os.path.join(folder, "tone.dat"))
    time, q = data[:, 0], data[:, 1]
    cycles = int(values["cycles"])
    period = values["period"]
    start = values["tdv"] + 0.5 * period + 40e-9
    instants = start + (np.arange(cycles) + 0.5) * period
    if instants[-1] > time[-1]:
        print(f"error: the run ends at {time[-1]:.4g} s, before the last bit at {instants[-1]:.4g} s",
              file=sys.stderr)
        return 1
    bits = (np.interp(instants, time, q) > values["rail"] / 2).astype(int)

    # keep the record beside the run
    record = os.path.join(folder, f"tone_{corner}.bits")
    sndr.write_bits(record, bits, FS)

    # the ideal loop on the same record, its input taken at the end of each sampling phase
    u = AMPLITUDE * np.sin(2 * np.pi * values["tone_hz"] * (instants - 0.5 * period))
    try:
        result = sndr.analyse(2.0 * bits - 1.0, FS, BAND, tone_hz=values["tone_hz"], window_name=WINDOW)
        ideal_run = sndr.analyse(2.0 * ideal.ideal_bits(u) - 1.0, FS, BAND, tone_hz=values["tone_hz"], window_name=WINDOW)
    except sndr.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"points = {result['n']}")
    print(f"signal_dbfs = {result['signal_dbfs']:.2f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    for order, level in result["harmonics_dbc"].items():
        print(f"h{order}_dbc = {level:.2f}")
    print(f"ideal_sndr_db = {ideal_run['sndr_db']:.2f}")
    for order, level in ideal_run["harmonics_dbc"].items():
        print(f"ideal_h{order}_dbc = {level:.2f}")

    # how far the ideal loop itself scatters on a record of this length
    scatter = ideal.scatter(u, FS, BAND, values["tone_hz"], WINDOW)
    print(f"ideal_sndr_low_db = {scatter[:, 0].min():.2f}")
    print(f"ideal_sndr_high_db = {scatter[:, 0].max():.2f}")
    print(f"ideal_h3_high_dbc = {scatter[:, 1].max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
