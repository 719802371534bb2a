import contextlib
import io
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import filter_model
import model
from filter_model import MeasurementError
from test_trim import CASES, STAND_IN_BANK, figures, stand_in_environ
FREQUENCY = numpy.geomspace(100, 100e3, 61)

CONVEYOR = {
    "x_gain": 0.9946, "x_pole": 19.5e3, "x_resistance": 32e3, "x_zero": 430.0, "x_impedance_pole": 26e3,
    "z_gain": 0.998, "z_zero": 170e3, "x_capacitance": 1.2e-12, "x_conductance": 2.9e-9,
    "z_resistance": 350e6, "z_capacitance": 22e-15, "y_capacitance": 300e-15,
    "y_well_current": 1.4e-14, "x_well_current": 3.9e-14, "well_slope": 0.051,
    "z_current": -1e-13, "x_offset": 0.0016,
}
LARGE_SIGNAL = {
    "y_rest": 0.25, "x_square": -0.09, "x_cube": -0.21, "y_capacitance_slope": -2.6e-13,
    "class_a_current": 3.5e-8, "x_gain_slope": 1e6,
}
Z_LARGE_SIGNAL = {
    "x_capacitance_slope": -5e-13, "x_conductance_slope": -0.04,
    "z_headroom_current": 9e-7, "z_headroom_slope": 0.017, "xd_headroom_current": 8e-7, "xd_headroom_slope": 0.018,
}
REPLICA = {
    "vbp_rest": 0.254, "replica_gain": -0.216, "replica_pole": 10.4e3, "replica_feedthrough": 0.145,
    "replica_conductance": 141e-9, "x_pole_vbp_slope": -37.0, "x_zero_vbp_slope": -25.5,
    "x_impedance_pole_vbp_slope": -34.7, "x_pole_y_slope": -0.72,
}
BUFFER_RESONANCE = {"x_resonance": 36e3, "x_resonance_vbp_slope": -11.0, "x_resonance_y_slope": 0.3}
SUPPLY = 0.5
Y_REST = 0.29


def well(saturation, slope, voltage):
    return saturation * numpy.exp((SUPPLY - voltage) / slope)


def synthetic(p, load_f=0.0, filter_cell=True):
    """Runs of a conveyor that obeys the model's equations, as the characterisation would read them."""
    f = FREQUENCY
    s = 2j * math.pi * f
    slope = p["well_slope"]
    x_rest = p["x_gain"] * Y_REST + p["x_offset"]
    x_rest += p["x_resistance"] * well(p["x_well_current"], slope, x_rest)
    well_conductance = well(p["x_well_current"], slope, x_rest) / slope
    gain = p["x_gain"] / (1 + 1j * f / p["x_pole"] - (f / p.get("x_resonance", math.inf)) ** 2)
    impedance = p["x_resistance"] * (1 + 1j * f / p["x_zero"]) / (1 + 1j * f / p["x_impedance_pole"])
    y_admittance = s * p["y_capacitance"] + well(p["y_well_current"], slope, Y_REST) / slope

    # Y driven, X open
    x_from_y = gain / (1 + well_conductance * impedance)
    z_from_y = (p["z_gain"] * (1 + 1j * f / p["z_zero"]) * (-well_conductance * x_from_y)
                - (p["x_conductance"] + s * p["x_capacitance"]) * x_from_y)

    # unit current into X
    x_from_x = impedance / (1 + well_conductance * impedance)
    z_from_x = (p["z_gain"] * (1 + 1j * f / p["z_zero"]) * (1 - well_conductance * x_from_x)
                - (p["x_conductance"] + s * p["x_capacitance"]) * x_from_x)
    z_admittance = 1 / p["z_resistance"] + s * p["z_capacitance"]

    z_rest = p["z_current"] + p["z_gain"] * well(p["x_well_current"], slope, x_rest)
    sweep = Y_REST + numpy.arange(-3, 4) * 0.025
    wells = (sweep, well(p["y_well_current"], slope, sweep), well(p["x_well_current"], slope, sweep))
    if not filter_cell:
        x_from_y = x_from_y / (1 + s * load_f * impedance)
        x_from_x = impedance / (1 + s * load_f * impedance)
        return ([SUPPLY, Y_REST, x_rest], wells, (f, [x_from_y, -y_admittance]), (f, [x_from_x]), None)
    return ([SUPPLY, Y_REST, x_rest, -z_rest], wells, (f, [x_from_y, -z_from_y, -y_admittance]),
            (f, [x_from_x, -z_from_x]), (f, [-z_admittance]))


def fitted(p, **options):
    rest, wells, ac_y, ac_x, ac_z = synthetic(p, **options)
    load_f = options.get("load_f", 0.0)
    return filter_model.fit_conveyor("ccii" if ac_z else "ccii_buffer", rest, wells, ac_y, ac_x, ac_z, load_f)


class WellFit(unittest.TestCase):
    forward = numpy.linspace(0.13, 0.28, 7)

    def test_known_current(self):
        saturation, slope = filter_model.fit_well(self.forward, 2e-15 * numpy.exp(self.forward / 0.05) - 3e-14)
        self.assertAlmostEqual(saturation / 2e-15, 1.0, delta=0.02)
        self.assertAlmostEqual(slope / 0.05, 1.0, delta=0.01)

    def test_twice_the_current(self):
        saturation, slope = filter_model.fit_well(self.forward, 4e-15 * numpy.exp(self.forward / 0.05))
        self.assertAlmostEqual(saturation / 4e-15, 1.0, delta=0.02)

    def test_current_falling_with_forward_bias_fails(self):
        with self.assertRaises(MeasurementError):
            filter_model.fit_well(self.forward, 2e-15 * numpy.exp(-self.forward / 0.05))

    def test_two_points_fail(self):
        with self.assertRaises(MeasurementError):
            filter_model.fit_well(self.forward[:2], [1e-12, 2e-12])

    def test_garbled_current_fails(self):
        current = 2e-15 * numpy.exp(self.forward / 0.05)
        current[3] = numpy.nan
        with self.assertRaises(MeasurementError):
            filter_model.fit_well(self.forward, current)


class LargeSignalFits(unittest.TestCase):
    offset = numpy.linspace(-0.1, 0.1, 41)
    below_supply = 0.29 - 0.5 + offset

    def test_cubic(self):
        square, cube = filter_model.fit_cubic(self.offset, 0.01 + 0.98 * self.offset - 0.09 * self.offset ** 2
                                              - 0.21 * self.offset ** 3)
        self.assertAlmostEqual(square, -0.09, delta=1e-6)
        self.assertAlmostEqual(cube, -0.21, delta=1e-6)

    def test_cubic_doubled_and_inverted(self):
        square, cube = filter_model.fit_cubic(self.offset, 0.18 * self.offset ** 2 + 0.42 * self.offset ** 3)
        self.assertAlmostEqual(square, 0.18, delta=1e-6)
        self.assertAlmostEqual(cube, 0.42, delta=1e-6)

    def test_cubic_garbled(self):
        with self.assertRaises(MeasurementError):
            filter_model.fit_cubic(self.offset[:5], self.offset[:5])
        with self.assertRaises(MeasurementError):
            filter_model.fit_cubic(self.offset, numpy.where(self.offset > 0, numpy.nan, self.offset))

    def headroom(self, saturation, slope):
        return 2e-11 + 2.9e-9 * self.below_supply + saturation * numpy.exp(self.below_supply / slope)

    def test_headroom(self):
        saturation, slope = filter_model.fit_headroom(self.below_supply, self.headroom(8.8e-8, 0.0177))
        self.assertAlmostEqual(saturation / 8.8e-8, 1.0, delta=0.03)
        self.assertAlmostEqual(slope / 0.0177, 1.0, delta=0.01)

    def test_headroom_doubled(self):
        saturation, slope = filter_model.fit_headroom(self.below_supply, self.headroom(17.6e-8, 0.0177))
        self.assertAlmostEqual(saturation / 17.6e-8, 1.0, delta=0.03)

    def test_headroom_falling_fails(self):
        with self.assertRaises(MeasurementError):
            filter_model.fit_headroom(self.below_supply, -self.headroom(8.8e-8, 0.0177))

    def test_headroom_too_short(self):
        with self.assertRaises(MeasurementError):
            filter_model.fit_headroom(self.below_supply[:4], self.headroom(8.8e-8, 0.0177)[:4])

    def test_capacitance_slope(self):
        self.assertAlmostEqual(filter_model.capacitance_slope(1.28e-12, 1.23e-12, 0.05), -0.5e-12, delta=1e-18)
        self.assertAlmostEqual(filter_model.capacitance_slope(1.23e-12, 1.28e-12, 0.05), 0.5e-12, delta=1e-18)
        with self.assertRaises(MeasurementError):
            filter_model.capacitance_slope(1.23e-12, 1.28e-12, 0.0)


class ClassAFits(unittest.TestCase):
    frequency = numpy.geomspace(100, 100e3, 61)
    pushed = 4e-9

    def impedance(self, current, load_f=0.0, class_a=35e-9):
        """X impedance R (1 + jf/z)/(1 + jf/p) of the class-A stage, scaled by 1/(1 - i/Ic), with a load across it."""
        f = self.frequency
        bare = 32e3 * (1 + 1j * f / 430) / (1 + 1j * f / 26e3) / (1 - current / class_a)
        return (f, [1 / (1 / bare + 2j * math.pi * f * load_f)])

    def test_current(self):
        runs = [self.impedance(-self.pushed), self.impedance(self.pushed)]
        self.assertAlmostEqual(filter_model.class_a_current(runs, self.pushed) / 35e-9, 1.0, delta=1e-6)

    def test_half_the_current(self):
        runs = [self.impedance(-self.pushed, class_a=17.5e-9), self.impedance(self.pushed, class_a=17.5e-9)]
        self.assertAlmostEqual(filter_model.class_a_current(runs, self.pushed) / 17.5e-9, 1.0, delta=1e-6)

    def test_current_with_load(self):
        runs = [self.impedance(-self.pushed, 2e-12), self.impedance(self.pushed, 2e-12)]
        self.assertAlmostEqual(filter_model.class_a_current(runs, self.pushed, 2e-12) / 35e-9, 1.0, delta=1e-6)

    def test_runs_swapped_fail(self):
        runs = [self.impedance(self.pushed), self.impedance(-self.pushed)]
        with self.assertRaises(MeasurementError):
            filter_model.class_a_current(runs, self.pushed)

    def test_slopes(self):
        f = self.frequency
        low = (f, [numpy.full(len(f), 0.964 + 0j), numpy.full(len(f), 3.40e-9 * 0.964 + 0j), numpy.zeros(len(f))])
        high = (f, [numpy.full(len(f), 0.972 + 0j), numpy.full(len(f), 3.02e-9 * 0.972 + 0j), numpy.zeros(len(f))])
        gain, conductance = filter_model.class_a_slopes([low, high], self.pushed, True)
        self.assertAlmostEqual(gain, 1e6, delta=1)
        self.assertAlmostEqual(conductance, -0.0475, delta=1e-6)
        gain, conductance = filter_model.class_a_slopes([high, low], self.pushed, True)
        self.assertAlmostEqual(gain, -1e6, delta=1)
        self.assertAlmostEqual(conductance, 0.0475, delta=1e-6)

    def test_missing_runs_fail(self):
        runs = [self.impedance(-self.pushed), self.impedance(self.pushed)]
        transfer = (numpy.linspace(0.19, 0.39, 41), numpy.linspace(0.19, 0.39, 41))
        params = dict(CONVEYOR, z_rest=0.29, x_rest=0.29)
        for x_pushed in (None, runs[:1]):
            with self.subTest(x_pushed=x_pushed), self.assertRaises(MeasurementError):
                filter_model.fit_large_signal(params, 0.5, transfer, None, runs, x_pushed, runs)


class ResponseFits(unittest.TestCase):
    frequency = numpy.geomspace(1e3, 1e4, 21)

    def test_pole(self):
        ratio = 1 / (1 + 1j * self.frequency / 20e3)
        self.assertAlmostEqual(filter_model.fit_pole(self.frequency, ratio) / 20e3, 1.0, delta=0.001)

    def test_lower_pole(self):
        ratio = 1 / (1 + 1j * self.frequency / 10e3)
        self.assertAlmostEqual(filter_model.fit_pole(self.frequency, ratio) / 10e3, 1.0, delta=0.001)

    def test_lead_is_no_pole(self):
        with self.assertRaises(MeasurementError):
            filter_model.fit_pole(self.frequency, 1 + 1j * self.frequency / 20e3)

    def test_second_order(self):
        # real poles at 19 and 70 kHz
        ratio = 1 / ((1 + 1j * self.frequency / 19e3) * (1 + 1j * self.frequency / 70e3))
        pole, resonance = filter_model.fit_second_order(self.frequency, ratio)
        self.assertAlmostEqual(pole / (1 / (1 / 19e3 + 1 / 70e3)), 1.0, delta=0.001)
        self.assertAlmostEqual(resonance / math.sqrt(19e3 * 70e3), 1.0, delta=0.001)

    def test_second_order_with_peaking(self):
        s = 1j * self.frequency / 18e3
        pole, resonance = filter_model.fit_second_order(self.frequency, 1 / (1 + s / 0.6 + s ** 2))
        self.assertAlmostEqual(pole / (0.6 * 18e3), 1.0, delta=0.001)
        self.assertAlmostEqual(resonance / 18e3, 1.0, delta=0.001)

    def test_lead_is_no_second_order(self):
        s = 1j * self.frequency / 20e3
        with self.assertRaises(MeasurementError):
            filter_model.fit_second_order(self.frequency, 1 / (1 + s - 2 * s ** 2))
        with self.assertRaises(MeasurementError):
            filter_model.fit_second_order(self.frequency, 1 + s)

    def test_second_order_garbled(self):
        ratio = 1 / (1 + 1j * self.frequency / 19e3)
        ratio[4] = numpy.nan
        with self.assertRaises(MeasurementError):
            filter_model.fit_second_order(self.frequency, ratio)
        with self.assertRaises(MeasurementError):
            filter_model.fit_second_order(self.frequency[:2], ratio[:2])

    def test_zero_and_pole(self):
        ratio = (1 + 1j * self.frequency / 430) / (1 + 1j * self.frequency / 26e3)
        zero, pole = filter_model.fit_zero_pole(self.frequency, ratio)
        self.assertAlmostEqual(zero / 430, 1.0, delta=0.001)
        self.assertAlmostEqual(pole / 26e3, 1.0, delta=0.001)

    def test_falling_impedance_fails(self):
        ratio = (1 + 1j * self.frequency / 26e3) / (1 + 1j * self.frequency / 430)
        with self.assertRaises(MeasurementError):
            filter_model.fit_zero_pole(self.frequency, ratio)

    def test_zero(self):
        self.assertAlmostEqual(filter_model.fit_zero(self.frequency, 1 + 1j * self.frequency / 170e3) / 170e3,
                               1.0, delta=0.001)

    def test_lag_is_no_zero(self):
        with self.assertRaises(MeasurementError):
            filter_model.fit_zero(self.frequency, 1 - 1j * self.frequency / 170e3)

    def test_capacitance_and_sign(self):
        admittance = 2j * math.pi * self.frequency * 300e-15
        self.assertAlmostEqual(filter_model.fit_capacitance(self.frequency, admittance) / 300e-15, 1.0, delta=1e-6)
        self.assertLess(filter_model.fit_capacitance(self.frequency, -admittance), 0)


class ConveyorFit(unittest.TestCase):
    def check(self, values, expected, names, tolerance=0.02):
        for name in names:
            with self.subTest(name=name):
                self.assertAlmostEqual(values[name] / expected[name], 1.0, delta=tolerance)

    def test_filter_conveyor(self):
        values = fitted(CONVEYOR)
        self.check(values, CONVEYOR, CONVEYOR)

    def test_doubled_values(self):
        doubled = dict(CONVEYOR, x_resistance=64e3, x_capacitance=2.4e-12, z_resistance=700e6,
                       y_capacitance=600e-15, x_pole=39e3)
        values = fitted(doubled)
        self.check(values, doubled, ["x_resistance", "x_capacitance", "z_resistance", "y_capacitance", "x_pole"])

    def test_negative_x_conductance(self):
        changed = dict(CONVEYOR, x_conductance=-2.9e-9)
        self.check(fitted(changed), changed, ["x_conductance"])

    def test_buffer_with_its_load(self):
        values = fitted(CONVEYOR, load_f=2e-12, filter_cell=False)
        self.check(values, CONVEYOR, ["x_gain", "x_pole", "x_resistance", "x_zero", "x_impedance_pole",
                                      "y_capacitance", "x_offset"])
        self.assertEqual(values["z_gain"], 0.0)

    def test_buffer_resonance(self):
        buffer = dict(CONVEYOR, x_resonance=36e3)
        values = fitted(buffer, load_f=2e-12, filter_cell=False)
        self.check(values, buffer, ["x_pole", "x_resonance"], 0.005)

    def test_load_left_on_moves_the_pole(self):
        buffer = dict(CONVEYOR, x_resonance=36e3)
        rest, wells, ac_y, ac_x, _ = synthetic(buffer, load_f=2e-12, filter_cell=False)
        values = filter_model.fit_conveyor("ccii_buffer", rest, wells, ac_y, ac_x, None, 0.0)
        self.assertGreater(abs(values["x_resonance"] / buffer["x_resonance"] - 1), 0.1)

    def test_inverted_z_fails(self):
        with self.assertRaises(MeasurementError):
            fitted(dict(CONVEYOR, z_gain=-0.998))

    def test_inverted_follower_fails(self):
        with self.assertRaises(MeasurementError):
            fitted(dict(CONVEYOR, x_gain=-0.9946))


class ReplicaFits(unittest.TestCase):
    frequency = numpy.geomspace(100, 100e3, 61)

    def response(self, gain, pole, feedthrough):
        s = 1j * self.frequency / pole
        return (gain + feedthrough * s) / (1 + s)

    def test_replica(self):
        gain, pole, feedthrough = filter_model.fit_replica(self.frequency, self.response(-0.216, 10.4e3, 0.145))
        self.assertAlmostEqual(gain, -0.216, delta=1e-6)
        self.assertAlmostEqual(pole / 10.4e3, 1.0, delta=1e-4)
        self.assertAlmostEqual(feedthrough, 0.145, delta=1e-5)

    def test_replica_inverted_and_slower(self):
        gain, pole, feedthrough = filter_model.fit_replica(self.frequency, self.response(0.432, 5.2e3, -0.29))
        self.assertAlmostEqual(gain, 0.432, delta=1e-6)
        self.assertAlmostEqual(pole / 5.2e3, 1.0, delta=1e-4)
        self.assertAlmostEqual(feedthrough, -0.29, delta=1e-5)

    def test_lead_is_no_replica(self):
        s = 1j * self.frequency / 10.4e3
        with self.assertRaises(MeasurementError):
            filter_model.fit_replica(self.frequency, -0.216 * (1 + s))

    def test_replica_garbled(self):
        response = self.response(-0.216, 10.4e3, 0.145)
        response[10] = numpy.nan
        with self.assertRaises(MeasurementError):
            filter_model.fit_replica(self.frequency, response)
        with self.assertRaises(MeasurementError):
            filter_model.fit_replica(self.frequency[:3], response[:3])

    def test_conductance(self):
        self.assertAlmostEqual(filter_model.fit_replica_conductance(0.2474, 0.2616, 1e-9) / 140.8e-9, 1.0,
                               delta=1e-3)
        self.assertAlmostEqual(filter_model.fit_replica_conductance(0.2474, 0.2616, 2e-9) / 281.7e-9, 1.0,
                               delta=1e-3)

    def test_conductance_swapped_or_still_fails(self):
        for low, high in ((0.2616, 0.2474), (0.254, 0.2545)):
            with self.subTest(low=low, high=high), self.assertRaises(MeasurementError):
                filter_model.fit_replica_conductance(low, high, 1e-9)


class PairFits(unittest.TestCase):
    frequency = numpy.geomspace(100, 100e3, 61)

    def runs(self, scale, load_f=0.0, second_order=False):
        """Responses to Y and to a current into X of a follower whose frequencies are scaled as given."""
        f = self.frequency
        s = 2j * math.pi * f
        resonance = 36e3 * scale.get("x_resonance", 1.0) if second_order else math.inf
        gain = 0.99 / (1 + 1j * f / (15e3 * scale["x_pole"]) - (f / resonance) ** 2)
        impedance = 45e3 * (1 + 1j * f / (600 * scale["x_zero"])) / (1 + 1j * f / (20e3 * scale["x_impedance_pole"]))
        return (f, [gain / (1 + s * load_f * impedance)]), (f, [impedance / (1 + s * load_f * impedance)])

    def moved(self, slopes, vbp=(-0.007, 0.008), **options):
        names = ("x_pole", "x_resonance", "x_zero", "x_impedance_pole")
        y_runs, x_runs = zip(*(self.runs({name: math.exp(slopes.get(name, 0.0) * v) for name in names}, **options)
                               for v in vbp))
        return list(y_runs), list(x_runs)

    def test_filter_conveyor(self):
        slopes = {"x_pole": -25.0, "x_zero": -27.7, "x_impedance_pole": -35.1}
        y_runs, x_runs = self.moved(slopes)
        values = filter_model.fit_pair_slopes("ccii", (-0.007, 0.008), y_runs, x_runs, 0.0, False)
        self.assertEqual(set(values), {"x_pole_vbp_slope", "x_zero_vbp_slope", "x_impedance_pole_vbp_slope"})
        for name, slope in slopes.items():
            self.assertAlmostEqual(values[f"{name}_vbp_slope"] / slope, 1.0, delta=0.01)

    def test_buffer_with_its_load(self):
        slopes = {"x_pole": -26.0, "x_resonance": -11.0, "x_zero": -51.0, "x_impedance_pole": -34.7}
        y_runs, x_runs = self.moved(slopes, load_f=2e-12, second_order=True)
        values = filter_model.fit_pair_slopes("ccii_buffer", (-0.007, 0.008), y_runs, x_runs, 2e-12, True)
        for name, slope in slopes.items():
            self.assertAlmostEqual(values[f"{name}_vbp_slope"] / slope, 1.0, delta=0.01)

    def test_runs_swapped_fail(self):
        y_runs, x_runs = self.moved({"x_pole": -25.0, "x_zero": -27.7, "x_impedance_pole": -35.1})
        with self.assertRaises(MeasurementError):
            filter_model.fit_pair_slopes("ccii", (-0.007, 0.008), y_runs[::-1], x_runs[::-1], 0.0, False)
        with self.assertRaises(MeasurementError):
            filter_model.fit_pair_slopes("ccii", (0.008, -0.007), y_runs, x_runs, 0.0, False)

    def test_missing_run_fails(self):
        y_runs, x_runs = self.moved({"x_pole": -25.0, "x_zero": -27.7, "x_impedance_pole": -35.1})
        with self.assertRaises(MeasurementError):
            filter_model.fit_pair_slopes("ccii", (-0.007, 0.008), y_runs[:1], x_runs, 0.0, False)

    def test_y_slopes(self):
        slopes = {"x_pole": -0.72, "x_resonance": 0.3}
        y_runs, _ = self.moved(slopes, vbp=(-0.05, 0.05), load_f=2e-12, second_order=True)
        _, ac_x = self.runs({"x_pole": 1.0, "x_zero": 1.0, "x_impedance_pole": 1.0}, 2e-12, True)
        values = filter_model.fit_y_slopes("ccii_buffer", y_runs, ac_x, 2e-12, True)
        self.assertEqual(set(values), {"x_pole_y_slope", "x_resonance_y_slope"})
        self.assertAlmostEqual(values["x_pole_y_slope"] / -0.72, 1.0, delta=0.01)
        self.assertAlmostEqual(values["x_resonance_y_slope"] / 0.3, 1.0, delta=0.01)
        values = filter_model.fit_y_slopes("ccii_buffer", y_runs[::-1], ac_x, 2e-12, True)
        self.assertAlmostEqual(values["x_pole_y_slope"] / 0.72, 1.0, delta=0.01)


class PairVoltage(unittest.TestCase):
    def test_voltage(self):
        params = {"x_pole": 30e3, "x_pole_vbp_slope": -25.0, "replica_gain": -0.22}
        self.assertAlmostEqual(filter_model.fit_pair_voltage(params), 1 / (25.0 * 0.22), delta=1e-9)
        params["replica_gain"] = -0.44
        self.assertAlmostEqual(filter_model.fit_pair_voltage(params), 1 / (25.0 * 0.44), delta=1e-9)

    def test_sign_swapped_or_missing_fails(self):
        for params in ({"x_pole": 30e3, "x_pole_vbp_slope": 25.0, "replica_gain": -0.22},
                       {"x_pole": 30e3, "x_pole_vbp_slope": -25.0, "replica_gain": 0.22},
                       {"x_pole": 30e3, "replica_gain": -0.22}):
            with self.subTest(params=params), self.assertRaises(MeasurementError):
                filter_model.fit_pair_voltage(params)


class Tables(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = Path(folder) / "table.txt"
        path.write_text(text)
        return path

    def test_complex_columns(self):
        scale, (first,) = filter_model.read_table(self.write("100 1 2\n200 3 4\n"), 1, True)
        self.assertEqual(list(scale), [100, 200])
        self.assertEqual(first[1], 3 + 4j)

    def test_missing_file(self):
        with self.assertRaises(MeasurementError):
            filter_model.read_table(CASES / "missing.txt", 1, True)

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            filter_model.read_table(self.write("100 1 2\n200 3 x4\n"), 1, True)

    def test_wrong_columns(self):
        with self.assertRaises(MeasurementError):
            filter_model.read_table(self.write("100 1\n200 3\n"), 1, True)

    def test_not_finite(self):
        with self.assertRaises(MeasurementError):
            filter_model.read_table(self.write("100 1 nan\n200 3 4\n"), 1, True)


class Netlists(unittest.TestCase):
    text = (".subckt ccii Y X XD Z VBN VDD VSS\nm1 a b c d pmos\n.ends\n"
            ".subckt bias VDD VSS IBIAS VCM\nr1 a b 1\n.ends\n"
            ".subckt ccii_buffer Y X XD Z VBN VDD VSS\nm1 a b c d pmos\n.ends ccii_buffer\n")

    def test_conveyors_removed(self):
        kept = filter_model.without_subcircuits(self.text, filter_model.CONVEYORS)
        self.assertEqual(kept, ".subckt bias VDD VSS IBIAS VCM\nr1 a b 1\n.ends\n")

    def test_missing_conveyor(self):
        with self.assertRaises(MeasurementError):
            filter_model.without_subcircuits(self.text.split(".subckt ccii_buffer")[0], filter_model.CONVEYORS)

    def test_twice(self):
        with self.assertRaises(MeasurementError):
            filter_model.without_subcircuits(self.text + self.text, filter_model.CONVEYORS)

    def test_unterminated(self):
        with self.assertRaises(MeasurementError):
            filter_model.without_subcircuits(self.text + ".subckt ccii Y X\n", filter_model.CONVEYORS)

    def test_model_cards(self):
        text = filter_model.model_netlist({cell: {"x_gain": 0.99} for cell in filter_model.CONVEYORS})
        self.assertIn(".subckt ccii Y X XD Z VBN VDD VSS\nnconveyor Y X XD Z VBN VDD VSS VBP ccii_fit\n", text)
        self.assertIn(".model ccii_buffer_fit ccii_model x_gain=0.99\n", text)


class RoundTrip(unittest.TestCase):
    """The compiled model, characterised as a cell, gives back its own parameters."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        filter_model.compile_model(cls.folder)
        buffer = dict(CONVEYOR, z_gain=0.0, x_conductance=0.0, x_capacitance=0.0, z_resistance=1e15,
                      z_capacitance=0.0, z_current=0.0, **LARGE_SIGNAL)
        cls.parameters = {"ccii": dict(CONVEYOR, x_rest=0.29, z_rest=0.25, **LARGE_SIGNAL, **Z_LARGE_SIGNAL,
                                       **REPLICA),
                          "ccii_buffer": dict(buffer, x_rest=0.29, z_rest=0.25, **REPLICA, **BUFFER_RESONANCE)}
        netlist = cls.folder / "cells.spice"
        netlist.write_text((CASES / "model_bias.spice").read_text() + filter_model.model_netlist(cls.parameters))
        header = cls.folder / "header.spice"
        header.write_text(".temp 27\n.param vdd=0.5\n")
        values = {cell: filter_model.characterise(header, netlist, cls.folder, cell)
                  for cell in filter_model.CONVEYORS}
        others = cls.folder / "bias.spice"
        others.write_text((CASES / "model_bias.spice").read_text())
        cls.values = filter_model.own_y_slopes(header, others, values, cls.folder / "y_slopes")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def check(self, cell, names, tolerance):
        for name in names:
            with self.subTest(cell=cell, name=name):
                self.assertAlmostEqual(self.values[cell][name] / self.parameters[cell][name], 1.0, delta=tolerance)

    def test_filter_conveyor(self):
        self.check("ccii", ["x_gain", "x_pole", "x_resistance", "x_zero", "x_impedance_pole", "z_gain", "z_zero",
                            "x_capacitance", "x_conductance", "z_resistance", "z_capacitance", "y_capacitance",
                            "y_well_current", "x_well_current", "well_slope"], 0.02)

    def test_buffer(self):
        self.check("ccii_buffer", ["x_gain", "x_pole", "x_resonance", "x_resistance", "x_zero",
                                   "x_impedance_pole", "y_capacitance"], 0.02)

    def test_offset(self):
        self.assertAlmostEqual(self.values["ccii"]["x_offset"], CONVEYOR["x_offset"], delta=2e-5)

    def test_large_signal(self):
        self.check("ccii", [*LARGE_SIGNAL, *Z_LARGE_SIGNAL], 0.05)
        self.check("ccii_buffer", LARGE_SIGNAL, 0.05)

    def test_replica_and_pair(self):
        self.check("ccii", REPLICA, 0.05)
        self.check("ccii_buffer", [*REPLICA, *BUFFER_RESONANCE], 0.05)


def stand_in_model(ratio):
    def build(header, netlists, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "model.spice"
        path.write_text(Path(netlists[0]).read_text().replace("*f46*", f"*f46*{ratio}*"))
        return [path], {"ccii": {"x_gain": 0.99}}

    return build


def model_run(build, section="tt"):
    with tempfile.TemporaryDirectory() as folder:
        environ = stand_in_environ(folder, section)
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = model.main(environ, reset_file=CASES / "trim_reg_reset_12.sv", levels=[], build=build,
                                bank=STAND_IN_BANK)
        return status, figures(output.getvalue()), errors.getvalue()


class ModelBench(unittest.TestCase):
    def test_model_high(self):
        status, values, errors = model_run(stand_in_model(1.02))
        self.assertEqual(status, 0, errors)
        self.assertAlmostEqual(values["fc_error_pct"], 2.0, delta=0.1)
        self.assertEqual(values["ccii_x_gain"], 0.99)

    def test_model_low(self):
        status, values, errors = model_run(stand_in_model(0.98))
        self.assertEqual(status, 0, errors)
        self.assertAlmostEqual(values["fc_error_pct"], -2.0, delta=0.1)

    def test_same_code_on_both(self):
        # 4400 Hz at code 12 on the model picks 17, and the transistors run at 17 too
        status, values, errors = model_run(stand_in_model(1.0))
        self.assertEqual(values["code"], 17)
        self.assertAlmostEqual(values["fc_transistors_khz"], 4.4 * 46 / 51, delta=0.005)

    def test_missing_environment(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertNotEqual(model.main({}), 0)

    def test_netlist_without_conveyors_fails(self):
        status, values, errors = model_run(filter_model.build_model)
        self.assertNotEqual(status, 0)
        self.assertEqual(values, {})
        self.assertIn("model:", errors)


if __name__ == "__main__":
    unittest.main()
