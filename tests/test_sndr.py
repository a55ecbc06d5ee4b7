# SNDR measurement tests
import importlib.util
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import sndr  # noqa: E402

# the sndr bench, for its reading of the noise deck
_spec = importlib.util.spec_from_file_location("sndr_bench", os.path.join(HERE, "..", "benches", "sndr.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

FS = 1.024e6
BAND = 4000.0
N = 65536
TONE_BIN = 64


def sine(amplitude, k, n=N):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n)


def dithered_bits(amplitude, seed, n=N):
    """+-1 bits whose mean is exactly the sine, so the residual is white with power 1 - A^2/2."""
    rng = np.random.default_rng(seed)
    return np.sign(sine(amplitude, TONE_BIN, n) + rng.uniform(-1, 1, n))


class KnownAnswer(unittest.TestCase):

    def test_two_tones(self):
        # a second in-band tone 74 dB down stands for the noise; the in-band count scales it by 256/243
        x = sine(0.5, TONE_BIN) + sine(1e-4, 201)
        result = sndr.analyse(x, FS, BAND)
        expected = 20 * np.log10(0.5 / 1e-4) - 10 * np.log10(256 / 243)
        self.assertEqual(result["tone_bin"], TONE_BIN)
        self.assertAlmostEqual(result["tone_hz"], 1000.0, places=6)
        self.assertAlmostEqual(result["sndr_db"], expected, delta=0.01)
        self.assertAlmostEqual(result["signal_dbfs"], -6.02, delta=0.01)

    def test_dithered_bitstream(self):
        # in-band noise power is (1 - A^2/2)/128 for one-bit samples, full band (1 - A^2/2)
        amplitude = 0.5
        bits = dithered_bits(amplitude, seed=1)
        signal = amplitude ** 2 / 2
        in_band = sndr.analyse(bits, FS, BAND)["sndr_db"]
        full_band = sndr.analyse(bits, FS, FS / 2)["sndr_db"]
        self.assertAlmostEqual(in_band, 10 * np.log10(signal / ((1 - signal) / 128)), delta=1.0)
        self.assertAlmostEqual(full_band, 10 * np.log10(signal / (1 - signal)), delta=0.15)

    def test_reversed_bin(self):
        # a real tone at bin N - k is the tone at bin k
        forward = sndr.analyse(sine(0.5, TONE_BIN) + sine(1e-4, 201), FS, BAND)
        reversed_ = sndr.analyse(sine(0.5, N - TONE_BIN) + sine(1e-4, 201), FS, BAND)
        self.assertEqual(reversed_["tone_bin"], TONE_BIN)
        self.assertAlmostEqual(reversed_["sndr_db"], forward["sndr_db"], delta=1e-6)
        named = sndr.analyse(sine(0.5, TONE_BIN), FS, BAND, tone_hz=(N - TONE_BIN) * FS / N)
        self.assertEqual(named["tone_bin"], TONE_BIN)

    def test_harmonics_and_worst(self):
        # second harmonic 70 dB down, third 60 dB down, then the other way round
        base = sine(0.5, TONE_BIN)
        first = sndr.analyse(base + sine(0.5 * 10 ** (-70 / 20), 2 * TONE_BIN)
                             + sine(0.5 * 10 ** (-60 / 20), 3 * TONE_BIN), FS, BAND)
        second = sndr.analyse(base + sine(0.5 * 10 ** (-60 / 20), 2 * TONE_BIN)
                              + sine(0.5 * 10 ** (-70 / 20), 3 * TONE_BIN), FS, BAND)
        self.assertAlmostEqual(first["harmonics_dbc"][2], -70, delta=0.01)
        self.assertAlmostEqual(first["harmonics_dbc"][3], -60, delta=0.01)
        self.assertEqual(sndr.worst_harmonic(first["harmonics_dbc"])[0], 3)
        self.assertEqual(sndr.worst_harmonic(second["harmonics_dbc"])[0], 2)
        self.assertEqual(sndr.worst_harmonic({2: -70.0, 3: -60.0}), (3, -60.0))
        self.assertEqual(sndr.worst_harmonic({2: -60.0, 3: -70.0}), (2, -60.0))

    def test_peak_of_sweep(self):
        # the best point wins whichever side of it the sweep starts
        rising = [(-40.0, 42.1), (-6.0, 78.4), (-3.0, 79.6), (-1.0, 70.2)]
        self.assertEqual(sndr.peak_sndr(rising), (-3.0, 79.6))
        self.assertEqual(sndr.peak_sndr(reversed(rising)), (-3.0, 79.6))
        self.assertEqual(sndr.peak_sndr([(-6.0, 80.5), (-3.0, 79.5)]), (-6.0, 80.5))
        self.assertEqual(sndr.peak_sndr([(-3.0, 79.5), (-6.0, 80.5)]), (-6.0, 80.5))

    def test_sign_of_bits(self):
        # 1 is +FS: a record of ones, then zeros, then ones
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bits.txt")
            sndr.write_bits(path, [1, 1, 0, 0, 1], FS)
            bits, fs = sndr.read_bits(path)
        self.assertEqual(list(bits), [1.0, 1.0, -1.0, -1.0, 1.0])
        self.assertEqual(fs, FS)

    def test_round_trip(self):
        bits = (dithered_bits(0.7, seed=3, n=8192) > 0).astype(int)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bits.txt")
            sndr.write_bits(path, bits, FS)
            read, _ = sndr.read_bits(path)
        self.assertTrue(np.array_equal(read, 2.0 * bits - 1.0))


class BadInput(unittest.TestCase):

    def case(self, name):
        return os.path.join(HERE, "cases", name)

    def test_missing(self):
        with self.assertRaisesRegex(sndr.RecordError, "cannot read"):
            sndr.read_bits(self.case("no_such_record.txt"))

    def test_truncated(self):
        with self.assertRaisesRegex(sndr.RecordError, "promises 128 bits but the record holds 100"):
            sndr.read_bits(self.case("bits_truncated.txt"))

    def test_garbled(self):
        with self.assertRaisesRegex(sndr.RecordError, "line 2 holds characters other than 0 and 1"):
            sndr.read_bits(self.case("bits_garbled.txt"))

    def test_header(self):
        with self.assertRaisesRegex(sndr.RecordError, "line 1 must read"):
            sndr.read_bits(self.case("bits_header.txt"))

    def test_too_short_for_the_band(self):
        bits, fs = sndr.read_bits(self.case("bits_short.txt"))
        with self.assertRaises(sndr.RecordError):
            sndr.analyse(bits, fs, BAND)

    def test_not_finite(self):
        x = sine(0.5, TONE_BIN)
        x[100] = np.nan
        with self.assertRaisesRegex(sndr.RecordError, "not finite"):
            sndr.analyse(x, FS, BAND)

    def test_empty_sweep(self):
        with self.assertRaisesRegex(ValueError, "at least one point"):
            sndr.peak_sndr([])

    def test_command_fails(self):
        self.assertEqual(sndr.main([self.case("bits_garbled.txt")]), 2)
        self.assertEqual(sndr.main([self.case("bits_truncated.txt")]), 2)


class NoiseListing(unittest.TestCase):

    def listing(self, name):
        with open(os.path.join(HERE, "cases", name)) as log:
            return log.read()

    def test_parts(self):
        # output parts: the MOSFET's flicker 3 uV and thermal 4 uV, the resistor's thermal 12 uV
        band = bench.noise_listing(self.listing("noise_listing.txt"), "band")
        self.assertEqual((band["low"], band["high"]), (20.0, 4000.0))
        self.assertAlmostEqual(band["flicker"] * 1e12, 9.0, places=6)
        self.assertAlmostEqual(band["thermal"] * 1e12, 160.0, places=6)
        self.assertAlmostEqual(band["gain"], 2.0, places=9)
        self.assertEqual(len(band["devices"]), 2)

    def test_chopped_estimate(self):
        # thermal sqrt(160)/2, flicker 2 uV near f_s/2 over 3980 of 4000 Hz halved, 100 uV x 0.8 / sqrt(128)
        thermal, flicker, sampled, total = bench.chopped_noise(self.listing("noise_listing.txt"), 0.8, 100.0,
                                                               {"xm1"})
        self.assertAlmostEqual(thermal, 6.32456, places=4)
        self.assertAlmostEqual(flicker, 0.99750, places=4)
        self.assertAlmostEqual(sampled, 7.07107, places=4)
        self.assertAlmostEqual(total, 9.53913, places=4)

    def test_unchopped_flicker_stays_in_band(self):
        # the same MOSFET outside the chopper keeps its 3 uV of output flicker in band, halved
        thermal, flicker, sampled, total = bench.chopped_noise(self.listing("noise_listing.txt"), 0.8, 100.0,
                                                               set())
        self.assertAlmostEqual(flicker, 1.5, places=6)
        self.assertAlmostEqual(total, 9.60469, places=4)

    def test_chopped_devices(self):
        self.assertEqual(bench.chopped_devices(os.path.join(HERE, "cases", "opamp_netlist.spice")),
                         {"xm1", "xm2", "xmla", "xmlb"})
        self.assertEqual(bench.chopped_devices(os.path.join(HERE, "cases", "opamp_netlist_extracted.spice")),
                         {"x4", "x6", "x9", "x11"})

    def test_chopped_devices_missing(self):
        with self.assertRaisesRegex(bench.BenchError, "at least four"):
            bench.chopped_devices(os.path.join(HERE, "cases", "bits_header.txt"))
        with self.assertRaises(OSError):
            bench.chopped_devices(os.path.join(HERE, "cases", "no_such_netlist.spice"))

    def test_garbled(self):
        with self.assertRaisesRegex(bench.BenchError, "cannot read"):
            bench.noise_listing(self.listing("noise_listing_garbled.txt"), "band")

    def test_parts_that_do_not_add_up(self):
        with self.assertRaisesRegex(bench.BenchError, "do not add up"):
            bench.noise_listing(self.listing("noise_listing_parts.txt"), "band")

    def test_unended(self):
        with self.assertRaisesRegex(bench.BenchError, "has no end"):
            bench.noise_listing(self.listing("noise_listing_unended.txt"), "chop")

    def test_missing(self):
        with self.assertRaisesRegex(bench.BenchError, "0 listings 'band'"):
            bench.noise_listing("ib1_ua = 1.0\n", "band")


if __name__ == "__main__":
    unittest.main(verbosity=2)
