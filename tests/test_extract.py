# ---------------------------------------------------------------------------
# test_extract.py  Fits and judging of the model bench on known answers
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
sys.path.insert(0, str(MODEL))
import extract  # noqa: E402


def locked_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "rropamp.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


UGF_LIMIT = locked_limit("model_ugf_agreement")
THD_LIMIT = locked_limit("thd_model")


def sweep(start=0.1, stop=1e9, per_decade=50):
    count = round(per_decade*math.log10(stop/start))
    return [start*10**(index/per_decade) for index in range(count + 1)]


def open_loop(frequency, gain=1e5, gbw=15e6, fp2=40e6, qp2=1.2, fz=30e6):
    """Dominant pole, pole pair and zero, as the model's open loop into its fitted load."""
    return gain/complex(1, frequency*gain/gbw)*extract.pair_response(frequency, fp2, qp2, fz)


def response(**shape):
    frequencies = sweep()
    return frequencies, [open_loop(frequency, **shape) for frequency in frequencies]


def integrator(gbw, frequencies):
    return [complex(0, -gbw/frequency) for frequency in frequencies]


# ============================================================================
# Judging
# ============================================================================

class UgfTest(unittest.TestCase):

    def test_known_crossing(self):
        frequencies = sweep(1e3, 1e9)
        crossing, count = extract.ugf(frequencies, integrator(12e6, frequencies))
        self.assertAlmostEqual(crossing/12e6, 1, delta=1e-3)
        self.assertEqual(count, 1)

    def test_error_is_unsigned(self):
        self.assertAlmostEqual(extract.ugf_error_pct(20e6, 18e6), 10.0)
        self.assertAlmostEqual(extract.ugf_error_pct(20e6, 22e6), 10.0)
        with self.assertRaises(extract.ExtractError):
            extract.ugf_error_pct(0.0, 18e6)

    def test_model_off_by_more_than_the_limit_fails(self):
        frequencies = sweep(1e3, 1e9)
        transistors = (frequencies, integrator(16e6, frequencies))
        for factor in (1 - 1.5*UGF_LIMIT/100, 1 + 1.5*UGF_LIMIT/100):
            judged = extract.compare_responses(transistors, (frequencies, integrator(16e6*factor, frequencies)))
            self.assertAlmostEqual(judged["error_pct"], 1.5*UGF_LIMIT, delta=0.01)
            self.assertGreater(judged["error_pct"], UGF_LIMIT)
        judged = extract.compare_responses(transistors, (frequencies, integrator(16.8e6, frequencies)))
        self.assertAlmostEqual(judged["error_pct"], 5.0, delta=0.01)
        self.assertLessEqual(judged["error_pct"], UGF_LIMIT)

    def test_several_crossings_are_judged_at_the_first(self):
        # A resonant model crosses 0 dB three times, the last at the transistors' UGF
        frequencies = sweep(1e3, 1e9)
        transistors = (frequencies, integrator(57e6, frequencies))
        resonant = [value*(1 + 3.5*math.exp(-math.log(frequency/52e6)**2/0.02))
                    for frequency, value in zip(frequencies, integrator(18e6, frequencies))]
        crossings = extract.unity_crossings(frequencies, resonant)
        self.assertEqual(len(crossings), 3)
        self.assertAlmostEqual(crossings[0]/18e6, 1, delta=0.01)
        judged = extract.compare_responses(transistors, (frequencies, resonant))
        self.assertEqual(judged["crossings_model"], 3)
        self.assertAlmostEqual(judged["model_mhz"], 18, delta=0.2)
        self.assertGreater(judged["error_pct"], UGF_LIMIT)

        # The same peak after a first crossing that agrees does not hide it
        peaked = [value*(1 + 3.5*math.exp(-math.log(frequency/120e6)**2/0.02))
                  for frequency, value in zip(frequencies, integrator(57e6, frequencies))]
        self.assertEqual(len(extract.unity_crossings(frequencies, peaked)), 3)
        judged = extract.compare_responses(transistors, (frequencies, peaked))
        self.assertLess(judged["error_pct"], 0.5)

    def test_response_without_crossing_fails(self):
        frequencies = sweep(1e3, 1e6)
        with self.assertRaises(extract.ExtractError):
            extract.ugf(frequencies, integrator(12e6, frequencies))
        with self.assertRaises(extract.ExtractError):
            extract.ugf(frequencies, integrator(1e2, frequencies))

    def test_worst_in_either_order(self):
        self.assertEqual(extract.worst([3.1, 4.8]), 4.8)
        self.assertEqual(extract.worst([4.8, 3.1]), 4.8)
        with self.assertRaises(extract.ExtractError):
            extract.worst([])

    def test_gap_error(self):
        self.assertAlmostEqual(extract.gap_error_pct(0.009, 0.0108), 20.0)
        self.assertAlmostEqual(extract.gap_error_pct(0.009, 0.0072), 20.0)
        with self.assertRaises(extract.ExtractError):
            extract.gap_error_pct(0.0, 0.01)


class PowerDownTest(unittest.TestCase):

    ENABLE = ("before_low_mv = 0.8\nbefore_high_mv = -0.6\nfollow_low_mv = 0.7\nfollow_high_mv = -0.5\n"
              "off_low_mv = 0.02\noff_high_mv = -0.03\non_before_ua = 885\non_after_ua = 884\n"
              "off_current_na = 9.4\nhalf_low_us = 0.29\nhalf_high_us = 0.27\n")
    HANDOVER = "follow_a_mv = 0.4\nfollow_b_mv = -0.3\non_a_ua = 355\non_a_again_ua = 354\n"

    def enable(self, low, high, extra=""):
        return extract.read_printed(self.ENABLE + f"enable_low_us = {low}\nenable_high_us = {high}\n" + extra)

    def test_known_enable_figures(self):
        figures = extract.enable_figures(self.enable(0.36, 0.45))
        self.assertAlmostEqual(figures["enable_us"], 0.45)
        self.assertAlmostEqual(figures["half_us"], 0.29)
        self.assertAlmostEqual(figures["off_na"], 9.4)
        self.assertEqual(extract.enable_figures(self.enable(0.45, 0.36))["enable_us"], 0.45)
        swapped = extract.read_printed(self.ENABLE.replace("half_low_us = 0.29", "half_low_us = 0.25")
                                       + "enable_low_us = 0.36\nenable_high_us = 0.45\n")
        self.assertAlmostEqual(extract.enable_figures(swapped)["half_us"], 0.27)

    def test_enable_figures_missing_or_garbled_fail(self):
        for printout in (self.ENABLE + "enable_low_us = 0.36\n",
                         self.ENABLE + "enable_low_us = 0.36\nenable_high_us = x\n",
                         self.ENABLE.replace("off_current_na = 9.4", "off_current_na = -9.4")
                         + "enable_low_us = 0.36\nenable_high_us = 0.45\n",
                         self.ENABLE.replace("off_current_na = 9.4\n", "")
                         + "enable_low_us = 0.36\nenable_high_us = 0.45\n"):
            with self.assertRaises(extract.ExtractError):
                extract.enable_figures(extract.read_printed(printout))

    def test_enable_time_before_the_step_fails(self):
        with self.assertRaises(extract.ExtractError):
            extract.enable_figures(self.enable(-0.1, 0.45))

    def test_follower_left_off_fails(self):
        for name in ("before_low_mv", "follow_low_mv", "follow_high_mv", "off_low_mv", "off_high_mv"):
            for error in (-650, 650):
                printed = self.enable(0.36, 0.45)
                printed[name] = [error]
                with self.assertRaises(extract.ExtractError):
                    extract.enable_figures(printed)

    def test_bias_not_back_fails(self):
        printed = self.enable(0.36, 0.45)
        printed["on_after_ua"] = [0.9*885]
        with self.assertRaises(extract.ExtractError):
            extract.enable_figures(printed)
        printed["on_after_ua"] = [1.1*885]
        with self.assertRaises(extract.ExtractError):
            extract.enable_figures(printed)

    def test_known_handover_time(self):
        for up, down in ((0.52, 0.61), (0.61, 0.52)):
            printed = extract.read_printed(self.HANDOVER + f"handover_up_us = {up}\nhandover_down_us = {down}\n")
            self.assertAlmostEqual(extract.handover_time(printed), 0.61)

    def test_handover_missing_or_left_off_fails(self):
        with self.assertRaises(extract.ExtractError):
            extract.handover_time(extract.read_printed(self.HANDOVER + "handover_up_us = 0.52\n"))
        edges = "handover_up_us = 0.52\nhandover_down_us = 0.61\n"
        with self.assertRaises(extract.ExtractError):
            extract.handover_time(extract.read_printed(self.HANDOVER.replace("-0.3", "-1320") + edges))

    def test_handover_with_a_bias_loop_off_fails(self):
        # A's bias loop was off before the first edge and ran after its restart, or the other way round
        edges = "handover_up_us = 0.52\nhandover_down_us = 0.61\n"
        for before, after in ((12, 355), (355, 12)):
            printout = self.HANDOVER.replace("on_a_ua = 355", f"on_a_ua = {before}")
            printout = printout.replace("on_a_again_ua = 354", f"on_a_again_ua = {after}")
            with self.assertRaises(extract.ExtractError):
                extract.handover_time(extract.read_printed(printout + edges))

    def test_error_is_unsigned_and_needs_a_figure(self):
        self.assertAlmostEqual(extract.error_pct(0.40, 0.42, "enable time"), 5.0)
        self.assertAlmostEqual(extract.error_pct(0.40, 0.38, "enable time"), 5.0)
        with self.assertRaises(extract.ExtractError):
            extract.error_pct(0.0, 0.38, "enable time")
        with self.assertRaises(extract.ExtractError):
            extract.error_pct(0.40, math.nan, "enable time")

    def test_delay_steps_one_for_one_then_by_secant(self):
        self.assertAlmostEqual(extract.next_delay([(0.2e-6, 0.3e-6)], 0.45e-6), 0.35e-6)
        self.assertAlmostEqual(extract.next_delay([(0.2e-6, 0.6e-6)], 0.45e-6), 0.05e-6)
        # time = 2 delay + 0.1 us, so the secant lands on 0.175 us
        history = [(0.2e-6, 0.5e-6), (0.25e-6, 0.6e-6)]
        self.assertAlmostEqual(extract.next_delay(history, 0.45e-6), 0.175e-6)
        with self.assertRaises(extract.ExtractError):
            extract.next_delay([(0.2e-6, 0.8e-6)], 0.45e-6)
        with self.assertRaises(extract.ExtractError):
            extract.next_delay([], 0.45e-6)

    def half(self, low, high):
        printout = self.ENABLE.replace("half_low_us = 0.29\nhalf_high_us = 0.27\n", "")
        return extract.read_printed(printout + f"half_low_us = {low}\nhalf_high_us = {high}\n"
                                    "enable_low_us = 0.9\nenable_high_us = 0.8\n")

    def test_delay_fit_meets_the_half_time(self):
        # A model follower half way 0.05 us after its delay, and 1.5 times slower beyond 0.2 us
        def simulate(folder, deck):
            delay = extract.model_card.call_args.args[0]["en_delay"]
            time = 0.05e-6 + delay + 0.5*max(delay - 0.2e-6, 0)
            return self.half(1e6*time - 0.01, 1e6*time)
        parameters = {"en_delay": 0.1e-6}
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(extract, "simulate", side_effect=simulate), \
                mock.patch.object(extract, "model_card", return_value=""):
            delay = extract.fit_enable_delay(Path(folder), Path(folder) / "card.spice", parameters, 0.38)
        self.assertAlmostEqual(0.05e-6 + delay + 0.5*max(delay - 0.2e-6, 0), 0.38e-6,
                               delta=extract.ENABLE_MATCH*0.38e-6)
        self.assertAlmostEqual(delay, 0.43e-6/1.5, delta=0.002e-6)
        self.assertEqual(parameters["en_delay"], delay)

    def test_delay_fit_that_cannot_meet_fails(self):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(extract, "simulate", return_value=self.half(0.6, 0.5)):
            with self.assertRaises(extract.ExtractError):
                extract.fit_enable_delay(Path(folder), Path(folder) / "card.spice", {"en_delay": 0.1e-6}, 0.45)


class LevelAndLimitTest(unittest.TestCase):

    def test_known_switch_levels(self):
        levels = extract.switch_levels(extract.read_printed("rise_v = 0.74\nfall_v = 0.61\n"))
        self.assertEqual(levels, {"rise_v": 0.74, "fall_v": 0.61})

    def test_levels_missing_swapped_or_garbled_fail(self):
        for printout in ("rise_v = 0.74\n", "rise_v = 0.61\nfall_v = 0.74\n", "rise_v = 0.74\nfall_v = x\n",
                         "rise_v = 0.74\nfall_v = -0.1\n"):
            with self.assertRaises(extract.ExtractError):
                extract.switch_levels(extract.read_printed(printout))

    def test_known_limit_currents(self):
        limits = extract.limit_currents(extract.read_printed("source_ma = 3.1\nsink_ma = 2.6\n"))
        self.assertEqual(limits, {"source_ma": 3.1, "sink_ma": 2.6})

    def test_limit_steps_by_the_shortfall(self):
        self.assertAlmostEqual(extract.next_limit(3e-3, 2.9, 3.1), 3e-3*3.1/2.9)
        self.assertAlmostEqual(extract.next_limit(3e-3, 3.3, 3.1), 3e-3*3.1/3.3)
        for arguments in ((0, 2.9, 3.1), (3e-3, 0, 3.1), (3e-3, 2.9, -3.1)):
            with self.assertRaises(extract.ExtractError):
                extract.next_limit(*arguments)

    def test_limit_fit_meets_both_currents_or_fails(self):
        # A model whose currents at the rails reach 95 % of its parameters
        def short(folder, deck):
            card = (Path(folder) / "card.spice").read_text()
            values = dict(pair.split("=") for pair in card.split()[3:])
            return {"source_ma": [0.95e3*float(values["limit_source"])],
                    "sink_ma": [0.95e3*float(values["limit_sink"])]}
        transistors = {"source_ma": 3.4, "sink_ma": 2.2}
        with tempfile.TemporaryDirectory() as folder:
            card = Path(folder) / "card.spice"
            parameters = {"limit_source": 3e-3, "limit_sink": 3e-3}
            with mock.patch.object(extract, "simulate", short):
                extract.fit_limits(folder, card, parameters, transistors)
            self.assertAlmostEqual(0.95e3*parameters["limit_source"], 3.4, delta=3.4*extract.LIMIT_MATCH)
            self.assertAlmostEqual(0.95e3*parameters["limit_sink"], 2.2, delta=2.2*extract.LIMIT_MATCH)

            # One that never moves cannot meet them
            stuck = lambda folder, deck: {"source_ma": [9.0], "sink_ma": [9.0]}
            with mock.patch.object(extract, "simulate", stuck), self.assertRaises(extract.ExtractError):
                extract.fit_limits(folder, card, {"limit_source": 3e-3, "limit_sink": 3e-3}, transistors)

    def test_limit_currents_missing_or_of_the_wrong_sign_fail(self):
        for printout in ("source_ma = 3.1\n", "source_ma = 3.1\nsink_ma = -2.6\n", "source_ma = nan\nsink_ma = 2.6\n"):
            with self.assertRaises(extract.ExtractError):
                extract.limit_currents(extract.read_printed(printout))


class DistortionTest(unittest.TestCase):

    STEP = 8e-9

    def wave(self, *extras, periods=11, step=STEP):
        frequency = extract.THD_FREQUENCY
        count = round(periods/frequency/step)
        times = [index*step for index in range(count + 1)]
        values = []
        for time in times:
            value = 1.65 + 1.3*math.sin(2*math.pi*frequency*time)
            for amplitude, tone in extras:
                value += amplitude*math.sin(2*math.pi*tone*time + 0.3)
            values.append(value)
        return times, values

    def test_known_harmonics(self):
        expected = 20*math.log10(math.hypot(0.0065, 0.013)/1.3)
        distortion = extract.thd_plus_noise_dbc(*self.wave((0.0065, 20e3), (0.013, 30e3)), extract.THD_FREQUENCY)
        self.assertAlmostEqual(distortion, expected, delta=0.05)

    def test_pure_sine(self):
        self.assertLess(extract.thd_plus_noise_dbc(*self.wave(), extract.THD_FREQUENCY), -150)

    def test_ringing_follower_fails_the_row(self):
        distortion = extract.thd_plus_noise_dbc(*self.wave((0.15, 50e6)), extract.THD_FREQUENCY)
        self.assertAlmostEqual(distortion, 20*math.log10(0.15/1.3), delta=0.1)
        self.assertGreater(distortion, THD_LIMIT)

    def test_short_uneven_or_garbled_waveform_fails(self):
        times, values = self.wave(periods=5)
        with self.assertRaises(extract.ExtractError):
            extract.thd_plus_noise_dbc(times, values, extract.THD_FREQUENCY)
        times, values = self.wave()
        times[100] += 0.3*self.STEP
        with self.assertRaises(extract.ExtractError):
            extract.thd_plus_noise_dbc(times, values, extract.THD_FREQUENCY)

    def test_step_rounded_to_six_digits_is_read(self):
        distortion = extract.thd_plus_noise_dbc(*self.wave(step=8.00001e-9), extract.THD_FREQUENCY)
        self.assertLess(distortion, -120)

    def test_garbled_waveform_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "follower.txt"
            with self.assertRaises(extract.ExtractError):
                extract.read_waveform(path)
            path.write_text(" 0.0  1.65\n 1e-7  x\n")
            with self.assertRaises(extract.ExtractError):
                extract.read_waveform(path)
            path.write_text(" 0.0  1.65\n 1e-7  nan\n")
            with self.assertRaises(extract.ExtractError):
                extract.read_waveform(path)


# ============================================================================
# Fits
# ============================================================================

class PairTest(unittest.TestCase):

    READING = 15e6*abs(extract.pair_response(extract.GM_FREQUENCY, 40e6, 1.2, 30e6))

    def test_known_pair_and_zero(self):
        frequencies, values = response()
        fp2, qp2, fz, gbw = extract.fit_pair(frequencies, values, 1e5, self.READING, 8e6)
        self.assertAlmostEqual(fp2/40e6, 1, delta=0.01)
        self.assertAlmostEqual(qp2/1.2, 1, delta=0.01)
        self.assertAlmostEqual(fz/30e6, 1, delta=0.01)
        self.assertAlmostEqual(gbw/15e6, 1, delta=0.001)

    def test_fit_uses_no_point_at_or_above_the_top(self):
        frequencies, values = response()
        spoiled = [value if frequency <= 8e6 else value*3 for frequency, value in zip(frequencies, values)]
        fp2, qp2, fz, _ = extract.fit_pair(frequencies, spoiled, 1e5, self.READING, 8e6)
        self.assertAlmostEqual(fp2/40e6, 1, delta=0.01)

    def test_unstable_pair_fails(self):
        frequencies = sweep()
        values = [1e5/complex(1, frequency*1e5/15e6)/complex(1 - (frequency/40e6)**2, -frequency/40e6)
                  for frequency in frequencies]
        with self.assertRaises(extract.ExtractError):
            extract.fit_pair(frequencies, values, 1e5, 15e6, 8e6)

    def test_too_few_points_fail(self):
        frequencies, values = response()
        with self.assertRaises(extract.ExtractError):
            extract.fit_pair(frequencies[:300], values[:300], 1e5, 15e6, 8e6)

    def test_gbw_parameter_reads_back(self):
        reading = 15e6*abs(extract.pair_response(extract.GM_FREQUENCY, 40e6, 1.2, 30e6))
        self.assertAlmostEqual(extract.gbw_parameter(reading, 40e6, 1.2, 30e6)/15e6, 1, delta=1e-9)


class OutputTest(unittest.TestCase):

    def test_known_output_resistance(self):
        frequencies = sweep(1e3, 1e8, 20)
        impedance = [1/(1/360 + 1/extract.load_impedance(frequency)) for frequency in frequencies]
        self.assertAlmostEqual(extract.output_resistance(frequencies, impedance, 8e6)/360, 1, delta=1e-6)
        with self.assertRaises(extract.ExtractError):
            extract.output_resistance(frequencies[:10], impedance[:10], 8e6)

    def follower_gap(self, gap, knee, middle, gain, ratio, slew_volts):
        """Model follower gap for a gap parameter, solved by bisection."""
        low, high = 0.0, middle/2
        for _ in range(200):
            target = (low + high)/2
            level = middle - target
            room = 1 - (level/(middle - gap))**knee
            share = max(room, 0)**((knee + 1)/knee)
            current_share = level/(gain*slew_volts*math.tanh(ratio*target/slew_volts))
            low, high = (target, high) if share < current_share else (low, target)
        return (low + high)/2

    def test_gap_parameter_gives_the_follower_gap(self):
        for gap, knee in ((0.0025, 2.5), (0.004, 6.0)):
            target = self.follower_gap(gap, knee, 1.65, 1.15e5, 0.97, 0.07)
            self.assertGreater(target, gap)
            fitted = extract.gap_parameter(target, knee, 1.65, 1.15e5, 0.97, 0.07)
            self.assertAlmostEqual(fitted/gap, 1, delta=1e-3)
        with self.assertRaises(extract.ExtractError):
            extract.gap_parameter(-0.01, 2.5, 1.65, 1.15e5, 0.97, 0.07)

    def test_known_limit(self):
        distances = [-(1.65 - rail_gap) for rail_gap in (0.05, 0.1, 0.2, 0.35, 0.6, 0.9)]
        gains = [extract.relative_gain_db(distance, 0.003, 4.0, 1.65) for distance in distances]
        target = self.follower_gap(0.003, 4.0, 1.65, 1.15e5, 0.97, 0.07)
        gap, knee = extract.fit_limit(distances, gains, target, 1.65, 1.15e5, 0.97, 0.07)
        self.assertAlmostEqual(gap/0.003, 1, delta=0.01)
        self.assertAlmostEqual(knee/4.0, 1, delta=0.01)

    def test_unreachable_limit_fails(self):
        distances = [-(1.65 - rail_gap) for rail_gap in (0.05, 0.1, 0.2, 0.35, 0.6, 0.9)]
        gains = [extract.relative_gain_db(distance, 0.003, 4.0, 1.65) for distance in distances]
        with self.assertRaises(extract.ExtractError):
            extract.fit_limit(distances, gains, 1e-6, 1.65, 1.15e5, 0.97, 0.07)
        with self.assertRaises(extract.ExtractError):
            extract.fit_limit(distances[:1], gains[:1], 0.004, 1.65, 1.15e5, 0.97, 0.07)


# ============================================================================
# Printouts, data files and simulation
# ============================================================================

class ReadingTest(unittest.TestCase):

    def test_printout_in_order(self):
        printed = extract.read_printed("grid_hz = 1.5e7\nnoise\ngrid_hz = 1.4e7\nout_v = 1.65 from= 5e-06\n")
        self.assertEqual(extract.need(printed, "grid_hz", 2), [1.5e7, 1.4e7])
        with self.assertRaises(extract.ExtractError):
            extract.need(printed, "grid_hz", 21)
        with self.assertRaises(extract.ExtractError):
            extract.need(printed, "out_v")

    def test_garbled_response_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "response.txt"
            path.write_text(" 1.0 1e5 -1.0\n 2.0 5e4 -2.0\n")
            frequencies, values = extract.read_response(path)
            self.assertEqual(values[1], complex(5e4, -2.0))
            self.assertEqual(extract.value_at(frequencies, values, 1.0), complex(1e5, -1.0))
            with self.assertRaises(extract.ExtractError):
                extract.value_at(frequencies, values, 3.0)
            for text in (" 1.0 1e5\n 2.0 5e4\n", " 1.0 1e5 -1\n 1.0 5e4 -2\n", " 1.0 1e5 -1\n 2.0 x -2\n"):
                path.write_text(text)
                with self.assertRaises(extract.ExtractError):
                    extract.read_response(path)


class SimulationTest(unittest.TestCase):

    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "broken.sp").write_text("* broken\nR1 a 0 1k\nXU a b nosuchcell\n.op\n.end\n")
            with mock.patch.object(extract, "DECKS", folder), self.assertRaises(extract.ExtractError):
                extract.simulate(folder, "broken.sp")

    def test_bench_without_netlist_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""}
            with mock.patch.dict(os.environ, environment), mock.patch.object(extract, "spiceinit"):
                self.assertEqual(extract.main(["--folder", folder, "--vdd", "3.3"]), 1)


class ModelCardTest(unittest.TestCase):
    """The compiled model on the bench's own decks; a missing ngspice or openvaf fails them."""

    CARD = {**{f"gbw{index:02d}": 15e6 for index in range(21)},
            "gain_db": 100, "fp2": 40e6, "qp2": 1.2, "fz": 30e6, "slew_rise": 6e6, "slew_fall": 7e6,
            "gap_low": 0.003, "gap_high": 0.003, "knee_low": 3, "knee_high": 3, "rout": 360,
            "load_r": 10e3, "load_c": 10e-12, "idd": 400e-6, "vdd_overlap": 1.725,
            "idd_off": 5e-9, "en_delay": 0.25e-6, "off_delay": 10e-9, "en_rise": 0.75, "en_fall": 0.62,
            "en_width": 0.2e-3, "g_off": 1e-10, "limit_source": 3.2e-3, "limit_sink": 2.4e-3}

    def run_deck(self, deck, vdd, **changes):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            osdi = folder / "rropamp.osdi"
            subprocess.run(["openvaf", str(MODEL / "rropamp.va"), "-o", str(osdi)], check=True,
                           capture_output=True)
            (folder / "header.spice").write_text(f".param vdd={vdd}\n")
            (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
            (folder / "rropamp_fit.spice").write_text(extract.model_card({**self.CARD, **changes}))
            (folder / "dut.spice").write_text(extract.model_netlist(folder / "header.spice",
                                                                    folder / "rropamp_fit.spice"))
            printed = extract.simulate(folder, deck)
            return printed, folder

    def test_supply_currents_follow_the_output(self):
        printed, _ = self.run_deck("swing.sp", 3.3)
        load_ua = 1e6*1.65/10e3
        self.assertAlmostEqual(extract.need(printed, "idd_high_ua"), 400 + load_ua, delta=3)
        self.assertAlmostEqual(extract.need(printed, "iss_high_ua"), 400, delta=3)
        self.assertAlmostEqual(extract.need(printed, "idd_low_ua"), 400, delta=3)
        self.assertAlmostEqual(extract.need(printed, "iss_low_ua"), 400 + load_ua, delta=3)

    def test_no_gain_below_the_overlap_supply(self):
        expected = 15e6*abs(extract.pair_response(extract.GM_FREQUENCY, 40e6, 1.2, 30e6))
        printed, _ = self.run_deck("openloop.sp", 3.0)
        self.assertAlmostEqual(extract.need(printed, "grid_hz", 21)[10]/expected, 1, delta=0.01)
        printed, _ = self.run_deck("openloop.sp", 1.6)
        self.assertLess(extract.need(printed, "grid_hz", 21)[10], 1e-3*expected)

    def test_off_current_and_enable_delay(self):
        printed, _ = self.run_deck("enable.sp", 3.3)
        figures = extract.enable_figures(printed)
        self.assertAlmostEqual(figures["off_na"], 5 + 0.1*1.65, delta=0.01)
        self.assertGreater(figures["enable_us"], 0.25)

        # The drive turns on over a share of the lag, so the time grows a little faster than the delay
        earlier = extract.enable_figures(self.run_deck("enable.sp", 3.3, en_delay=0.5e-6)[0])["enable_us"]
        later = extract.enable_figures(self.run_deck("enable.sp", 3.3, en_delay=1e-6)[0])["enable_us"]
        self.assertAlmostEqual((later - earlier)/0.5, 1, delta=0.25)

    def test_output_current_limits(self):
        # Each direction stops at its own limit, drawn from the supply on top of idd
        printed, _ = self.run_deck("short.sp", 3.3)
        limits = extract.limit_currents(printed)
        self.assertAlmostEqual(limits["source_ma"], 3.2, delta=0.03)
        self.assertAlmostEqual(limits["sink_ma"], 2.4, delta=0.03)
        self.assertAlmostEqual(extract.need(printed, "idd_source_ma"), 3.2 + 0.4, delta=0.03)
        self.assertAlmostEqual(extract.need(printed, "idd_sink_ma"), 0.4, delta=0.01)

    def test_switch_levels_on_a_slow_ramp(self):
        # 1.2 V over 0.5 ms moves EN 0.6 mV during the 0.25 us delay
        printed, _ = self.run_deck("en_ramp.sp", 3.3)
        levels = extract.switch_levels(printed)
        self.assertAlmostEqual(levels["rise_v"], 0.75, delta=0.005)
        self.assertAlmostEqual(levels["fall_v"], 0.62, delta=0.005)
        printed, _ = self.run_deck("en_ramp.sp", 3.3, en_rise=0.9, en_fall=0.5)
        self.assertAlmostEqual(extract.need(printed, "rise_v"), 0.9, delta=0.005)
        self.assertAlmostEqual(extract.need(printed, "fall_v"), 0.5, delta=0.005)

    def test_output_off_drives_nothing(self):
        # Each follower holds the shared node alone in its turn
        printed, _ = self.run_deck("handover.sp", 3.3)
        self.assertLess(abs(extract.need(printed, "follow_a_mv")), 0.1)
        self.assertLess(abs(extract.need(printed, "follow_b_mv")), 0.1)
        self.assertGreater(extract.handover_time(printed), 0)


if __name__ == "__main__":
    unittest.main()
