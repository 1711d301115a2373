import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import ideal_link  # noqa: E402
import link  # noqa: E402
import rawfile  # noqa: E402
import run_deck  # noqa: E402
from ideal_link import BIT, Link, bit_time  # noqa: E402
from support import printed, run_post  # noqa: E402
from waves import MeasureError  # noqa: E402

POST = os.path.join(ROOT, "benches", "post", "link.py")
BENCH = os.path.join(ROOT, "benches", "link.sp")
IDEAL_DECK = os.path.join(ROOT, "tests", "cases", "link_ideal.sp")
TOLERANCE = 1e-9

# KNOWN ANSWERS OF THE DEFAULT IDEAL LINK
VDD = 1.2
SWING = 0.86 - 0.32
SENSITIVITY = 0.65 - 0.55
TX_OFFSET = (0.32 + 0.86) / 2 - (0.36 + VDD - 0.40) / 2
COMMON = 0.05 * SWING + 0.03 + TX_OFFSET
NOISE_LOW = 0.04 + 0.02 + COMMON + SENSITIVITY
NOISE_HIGH = 0.05 + 0.025 + COMMON + SENSITIVITY

# The measured cycle is bits 23 to 40: input edges up at 23 and 25 and down at 24 and 33, each
# followed by one output edge, over 180 ns of static current.
DRIVER_CHARGE = 2 * 1.0e-12 + 2 * 0.1e-12 + 2e-6 * 180e-9
RECEIVER_CHARGE = 4 * 0.02e-12 + 15e-6 * 180e-9
SOURCE_CHARGE = 2 * 0.3e-12 + 1e-6 * 180e-9
SOURCE_DELAY = 0.1

# pi3 nodes C/6, C/3, C/3, C/6 swing 1.3, 1.2, 1.1 and 1 times the far end, which rises by the swing
# in bits 23 and 25.
LINE_CHARGE = 1.7e-12 * (1.3 / 6 + 1.2 / 3 + 1.1 / 3 + 1.0 / 6) * 2 * SWING

DEFAULT = {
    "trip_v": 0.60,
    "vil_v": 0.55,
    "vih_v": 0.65,
    "low_level_v": 0.32,
    "high_level_v": 0.86,
    "low_margin_v": 0.60 - 0.32,
    "high_margin_v": 0.86 - 0.60,
    "low_floor_frac": 0.32 / VDD,
    "high_ceiling_frac": 0.86 / VDD,
    "swing_frac": SWING / VDD,
    "worst_swing_v": SWING,
    "crosstalk_low_v": 0.04,
    "crosstalk_high_v": 0.05,
    "supply_low_v": 0.02,
    "supply_high_v": 0.025,
    "tx_offset_v": TX_OFFSET,
    "rx_offset_v": 0.03,
    "rx_sensitivity_v": SENSITIVITY,
    "noise_v": NOISE_HIGH,
    "low_noise_margin_v": 0.55 - 0.32 - (NOISE_LOW - SENSITIVITY),
    "high_noise_margin_v": 0.86 - 0.65 - (NOISE_HIGH - SENSITIVITY),
    "snr": 0.5 * SWING / NOISE_HIGH,
    "lost_edges": 0,
    "delay_ns": 1.6 + SOURCE_DELAY,
    "delay_idle_ns": 2.5 + SOURCE_DELAY,
    "delay_idle_a_ns": 2.5,
    "delay_least_ns": 1.1,
    "energy_bit_pj": VDD * (DRIVER_CHARGE + RECEIVER_CHARGE + SOURCE_CHARGE) / 18 * 1e12,
    "energy_source_bit_pj": VDD * SOURCE_CHARGE / 18 * 1e12,
    "energy_driver_bit_pj": VDD * DRIVER_CHARGE / 18 * 1e12,
    "peak_vdd_ma": (2e-6 + 2 * 1.0e-12 / 1e-9) * 1e3,
    "static_ua": 0.5,
    "eq1_bit_pj": VDD * LINE_CHARGE / 18 * 1e12,
    "eq6_ratio": (VDD - 0.40 - 0.36) / VDD,
    "vtn_v": 0.36,
    "vtp_v": 0.40,
}


def figures(**changes):
    return link.link_figures(*ideal_link.tables(Link(**changes)))


def deck_lines(path):
    """The deck's lines with continuations joined."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def pwl_points(path, source):
    """The (time, value) corners of a PWL source written with bit, edge and vdd."""
    names = {"bit": BIT, "edge": ideal_link.EDGE, "vdd": VDD}
    for line in deck_lines(path):
        words = line.split(None, 1)
        if words and words[0] == source:
            tokens = re.search(r"pwl\((.*)\)", line).group(1).split()
            values = [eval(token.strip("{}"), {"__builtins__": {}}, names) for token in tokens]
            return list(zip(values[0::2], values[1::2]))
    raise AssertionError(f"{path} has no source {source}")


def write_commands(path):
    return [line.split()[1:] for line in deck_lines(path) if line.strip().startswith("write ")]


# BENCH SHAPE

class SameShapeAsBench(unittest.TestCase):
    def test_stimuli_match_the_bench(self):
        for source, bits in (("vin", ideal_link.DATA_BITS), ("vin4", ideal_link.IDLE_HIGH_BITS),
                             ("vin5", ideal_link.IDLE_LOW_BITS), ("vagg", ideal_link.NEIGHBOUR_BITS)):
            with self.subTest(source=source):
                made = [(moment * ideal_link.FEMTOSECOND, value)
                        for moment, value in ideal_link.stimulus(bits, VDD)]
                bench = pwl_points(BENCH, source)
                self.assertEqual(len(made), len(bench))
                for (made_time, made_value), (bench_time, bench_value) in zip(made, bench):
                    self.assertAlmostEqual(made_time, bench_time, delta=1e-15)
                    self.assertAlmostEqual(made_value, bench_value, delta=1e-12)

    def test_vectors_match_the_write_commands(self):
        commands = write_commands(BENCH)
        by_file = {}
        for words in commands:
            by_file.setdefault(words[0], []).append(words[1:])
        self.assertEqual(by_file["link_dc.raw"], [ideal_link.VECTORS_DC[1:]])
        self.assertEqual(by_file["link_tran.raw"], [ideal_link.VECTORS_TRAN[1:], ideal_link.VECTORS_UNCOUPLED[1:]])
        # The routed line's inner nodes come from its extraction, so its write names no vector.
        self.assertEqual(by_file["link_line.raw"],
                         [[], ideal_link.line_vectors(-1), ideal_link.line_vectors(0), ideal_link.line_vectors(1000)])

    def test_ideal_deck_matches_the_bench(self):
        self.assertEqual(write_commands(IDEAL_DECK), write_commands(BENCH))
        for source in ("vin", "vin4", "vin5", "vagg"):
            with self.subTest(source=source):
                self.assertEqual(pwl_points(IDEAL_DECK, source), pwl_points(BENCH, source))

    def test_bench_parameters_match(self):
        found = {}
        for line in deck_lines(BENCH):
            if line.startswith(".param"):
                found.update(re.findall(r"(\w+)=(\S+)", line))
        self.assertEqual(found["bit"], "10n")
        self.assertEqual(found["edge"], "100p")
        self.assertEqual(found["prefix_bits"], str(ideal_link.PREFIX_BITS))
        self.assertEqual(found["pattern_bits"], str(ideal_link.PATTERN_BITS))


# RAW FILES

class RawFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="fitswing_link_")
        self.addCleanup(shutil.rmtree, self.folder)

    def test_written_tables_read_back(self):
        made = ideal_link.tables(Link())
        ideal_link.write_folder(self.folder)
        for name, table in zip(("link_dc.raw", "link_tran.raw", "link_line.raw"), made):
            with self.subTest(file=name):
                read = rawfile.read(os.path.join(self.folder, name))
                self.assertEqual(list(read), list(table))
                for vector in table:
                    self.assertEqual(read[vector], table[vector])


# DEFAULT LINK

class DefaultLink(unittest.TestCase):
    def test_every_figure(self):
        found = figures()
        self.assertEqual(set(found), set(DEFAULT))
        for name, expected in DEFAULT.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(found[name], expected, delta=TOLERANCE)


# SIGN-OFF LIMITS

def crosstalk(low=0.04, high=0.05):
    return [(191e-9, low), (291e-9, -high)]


# Crosstalk that uses up each noise margin, and the high side's noise besides crosstalk
LOW_MARGIN_ROOM = 0.55 - 0.32 - (0.02 + COMMON)
HIGH_MARGIN_ROOM = 0.86 - 0.65 - (0.025 + COMMON)
HIGH_NOISE_REST = 0.025 + COMMON + SENSITIVITY

# (figure, changes, expected value, bound, "min" or "max", meets the bound)
BOUND_CASES = [
    ("low_noise_margin_v", {"crosstalk_bumps": crosstalk(low=LOW_MARGIN_ROOM - 0.001)}, 0.001, 0.0, "min", True),
    ("low_noise_margin_v", {"crosstalk_bumps": crosstalk(low=LOW_MARGIN_ROOM + 0.001)}, -0.001, 0.0, "min", False),
    ("high_noise_margin_v", {"crosstalk_bumps": crosstalk(high=HIGH_MARGIN_ROOM - 0.001)}, 0.001, 0.0, "min", True),
    ("high_noise_margin_v", {"crosstalk_bumps": crosstalk(high=HIGH_MARGIN_ROOM + 0.001)}, -0.001, 0.0, "min",
     False),
    ("low_floor_frac", {"excursions": {15: 0.101 * VDD}}, 0.101, 0.10, "min", True),
    ("low_floor_frac", {"excursions": {15: 0.099 * VDD}}, 0.099, 0.10, "min", False),
    ("high_ceiling_frac", {"excursions": {25: 0.899 * VDD}}, 0.899, 0.90, "max", True),
    ("high_ceiling_frac", {"excursions": {25: 0.901 * VDD}}, 0.901, 0.90, "max", False),
    ("swing_frac", {"excursions": {15: 0.15 * VDD, 25: 0.849 * VDD}}, 0.699, 0.70, "max", True),
    ("swing_frac", {"excursions": {15: 0.15 * VDD, 25: 0.851 * VDD}}, 0.701, 0.70, "max", False),
    ("snr", {"crosstalk_bumps": crosstalk(high=0.5 * SWING / 1.01 - HIGH_NOISE_REST)}, 1.01, 1.0, "min", True),
    ("snr", {"crosstalk_bumps": crosstalk(high=0.5 * SWING / 0.99 - HIGH_NOISE_REST)}, 0.99, 1.0, "min", False),
    ("delay_ns", {"delays": {24: 4.89e-9}}, 4.99, 5.0, "max", True),
    ("delay_ns", {"delays": {24: 4.91e-9}}, 5.01, 5.0, "max", False),
    ("delay_idle_ns", {"idle_delays": {4: 8.89e-9, 5: 2.2e-9}}, 8.99, 9.0, "max", True),
    ("delay_idle_ns", {"idle_delays": {4: 8.91e-9, 5: 2.2e-9}}, 9.01, 9.0, "max", False),
    ("static_ua", {"idle_static": (0.3e-6, 0.99e-6)}, 0.99, 1.0, "max", True),
    ("static_ua", {"idle_static": (0.3e-6, 1.01e-6)}, 1.01, 1.0, "max", False),
]


class SignoffLimits(unittest.TestCase):
    def test_just_past_each_bound(self):
        for name, changes, expected, bound, kind, meets in BOUND_CASES:
            with self.subTest(figure=name, expected=expected):
                value = figures(**changes)[name]
                self.assertAlmostEqual(value, expected, delta=TOLERANCE)
                if kind == "min":
                    self.assertEqual(value >= bound, meets)
                else:
                    self.assertEqual(value <= bound, meets)

    def test_floor_is_not_the_low_level(self):
        found = figures(excursions={15: 0.099 * VDD})
        self.assertAlmostEqual(found["low_level_v"], 0.32, delta=TOLERANCE)
        self.assertAlmostEqual(found["worst_swing_v"], SWING, delta=TOLERANCE)


# WORST, LEAST AND GREATEST

class WorstOfSeveral(unittest.TestCase):
    def check(self, name, expected, **changes):
        self.assertAlmostEqual(figures(**changes)[name], expected, delta=TOLERANCE)

    def test_highest_low_level(self):
        # bit 6 is the first 0 bit after the prefix, bit 40 the last
        for changes in ({"levels": {6: 0.35}}, {"levels": {40: 0.35}}, {"idle_low": 0.35}):
            with self.subTest(changes=changes):
                found = figures(**changes)
                self.assertAlmostEqual(found["low_level_v"], 0.35, delta=TOLERANCE)
                self.assertAlmostEqual(found["low_margin_v"], 0.60 - 0.35, delta=TOLERANCE)

    def test_lowest_high_level(self):
        # bit 5 is the first 1 bit after the prefix, bit 32 the last
        for changes in ({"levels": {5: 0.83}}, {"levels": {32: 0.83}}, {"idle_high": 0.83}):
            with self.subTest(changes=changes):
                found = figures(**changes)
                self.assertAlmostEqual(found["high_level_v"], 0.83, delta=TOLERANCE)
                self.assertAlmostEqual(found["high_margin_v"], 0.83 - 0.60, delta=TOLERANCE)

    def test_crosstalk_the_other_way_counts_zero(self):
        found = figures(crosstalk_bumps=crosstalk(low=-0.03, high=-0.02))
        self.assertEqual(found["crosstalk_low_v"], 0.0)
        self.assertEqual(found["crosstalk_high_v"], 0.0)

    def test_worst_swing_from_data_bits_only(self):
        self.check("worst_swing_v", 0.83 - 0.35, levels={6: 0.35, 32: 0.83})
        self.check("worst_swing_v", SWING, idle_low=0.35, idle_high=0.83)

    def test_prefix_levels_left_out(self):
        found = figures(levels={3: 0.70, 4: 0.40})
        self.assertAlmostEqual(found["low_level_v"], 0.32, delta=TOLERANCE)
        self.assertAlmostEqual(found["high_level_v"], 0.86, delta=TOLERANCE)

    def test_slowest_data_edge(self):
        # bit 5 holds the first edge after the prefix, bit 33 the last
        for bit in (5, 33):
            with self.subTest(bit=bit):
                self.check("delay_ns", 4.0 + SOURCE_DELAY, delays={bit: 4.0e-9})

    def test_prefix_edge_left_out(self):
        self.check("delay_ns", 1.6 + SOURCE_DELAY, delays={3: 8.0e-9})
        self.check("delay_least_ns", 1.1, delays={2: 0.3e-9})

    def test_fastest_edge_of_each_kind(self):
        self.check("delay_least_ns", 0.5, delays={24: 0.5e-9})
        self.check("delay_least_ns", 0.6, idle_delays={4: 2.5e-9, 5: 0.6e-9})
        self.check("delay_least_ns", 0.7, return_delays={4: 1.1e-9, 5: 0.7e-9})

    def test_worse_idle_polarity(self):
        for name, lag in (("delay_idle_ns", SOURCE_DELAY), ("delay_idle_a_ns", 0.0)):
            with self.subTest(figure=name):
                self.check(name, 3.0 + lag, idle_delays={4: 3.0e-9, 5: 2.0e-9})
                self.check(name, 3.0 + lag, idle_delays={4: 2.0e-9, 5: 3.0e-9})

    def test_delays_follow_the_source_gate(self):
        found = figures(source_delay=0.4e-9)
        self.assertAlmostEqual(found["delay_ns"], 2.0, delta=TOLERANCE)
        self.assertAlmostEqual(found["delay_idle_ns"], 2.9, delta=TOLERANCE)
        self.assertAlmostEqual(found["delay_idle_a_ns"], 2.5, delta=TOLERANCE)
        self.assertAlmostEqual(found["delay_least_ns"], 1.1, delta=TOLERANCE)

    def test_trip_point_halfway_down_the_curve(self):
        found = figures(vil=0.53, vih=0.63)
        self.assertAlmostEqual(found["trip_v"], 0.58, delta=1e-6)
        self.assertAlmostEqual(found["low_margin_v"], 0.58 - 0.32, delta=1e-6)

    def test_larger_static_current(self):
        self.check("static_ua", 0.7, idle_static=(0.7e-6, 0.2e-6))
        self.check("static_ua", 0.7, idle_static=(0.2e-6, 0.7e-6))

    def test_noisier_side(self):
        # Both sides start from 0.04 V of crosstalk and 0.02 V of supply noise; one term grows by 0.03 V.
        def supply(low, high):
            return [(bit_time(17, 0.75), low), (bit_time(28, 0.75), -high)]

        base = 0.04 + 0.02 + COMMON + SENSITIVITY
        cases = [
            ("crosstalk low", crosstalk(low=0.07, high=0.04), supply(0.02, 0.02), "low"),
            ("crosstalk high", crosstalk(low=0.04, high=0.07), supply(0.02, 0.02), "high"),
            ("supply low", crosstalk(low=0.04, high=0.04), supply(0.05, 0.02), "low"),
            ("supply high", crosstalk(low=0.04, high=0.04), supply(0.02, 0.05), "high"),
        ]
        for label, crosstalk_bumps, supply_bumps, side in cases:
            with self.subTest(larger=label):
                found = figures(crosstalk_bumps=crosstalk_bumps, supply_bumps=supply_bumps)
                self.assertAlmostEqual(found["noise_v"], base + 0.03, delta=TOLERANCE)
                self.assertAlmostEqual(found["snr"], 0.5 * SWING / (base + 0.03), delta=TOLERANCE)
                if side == "low":
                    margin, room = "low_noise_margin_v", 0.55 - 0.32
                else:
                    margin, room = "high_noise_margin_v", 0.86 - 0.65
                self.assertAlmostEqual(found[margin], room - COMMON - 0.04 - 0.02 - 0.03, delta=TOLERANCE)

    def test_larger_supply_deviation_of_each_polarity(self):
        # bits 17 and 18 are 0 bits, 27 and 28 are 1 bits
        cases = [
            ([(bit_time(17, 0.75), 0.02), (bit_time(18, 0.75), -0.03)], "supply_low_v", 0.03),
            ([(bit_time(17, 0.75), 0.03), (bit_time(18, 0.75), -0.02)], "supply_low_v", 0.03),
            ([(bit_time(27, 0.75), 0.04), (bit_time(28, 0.75), -0.025)], "supply_high_v", 0.04),
            ([(bit_time(27, 0.75), 0.025), (bit_time(28, 0.75), -0.04)], "supply_high_v", 0.04),
        ]
        for bumps, name, expected in cases:
            with self.subTest(bumps=bumps):
                self.check(name, expected, supply_bumps=bumps)

    def test_supply_deviation_outside_settled_halves(self):
        # the first half of bit 18 and the prefix bit 2 do not count
        bumps = [(bit_time(17, 0.75), 0.02), (bit_time(28, 0.75), -0.025),
                 (bit_time(18, 0.25), 0.09), (bit_time(2, 0.75), 0.09)]
        self.check("supply_low_v", 0.02, supply_bumps=bumps)

    def test_crosstalk_of_each_side(self):
        found = figures(crosstalk_bumps=crosstalk(low=0.07, high=0.03))
        self.assertAlmostEqual(found["crosstalk_low_v"], 0.07, delta=TOLERANCE)
        self.assertAlmostEqual(found["crosstalk_high_v"], 0.03, delta=TOLERANCE)
        self.assertAlmostEqual(found["noise_v"], 0.07 + 0.02 + COMMON + SENSITIVITY, delta=TOLERANCE)

    def test_crosstalk_outside_its_window(self):
        # two bits after each neighbour edge; 215 ns and 315 ns lie beyond
        bumps = crosstalk() + [(215e-9, 0.2), (315e-9, -0.2)]
        found = figures(crosstalk_bumps=bumps)
        self.assertAlmostEqual(found["crosstalk_low_v"], 0.04, delta=TOLERANCE)
        self.assertAlmostEqual(found["crosstalk_high_v"], 0.05, delta=TOLERANCE)

    def test_no_coupling_no_victim(self):
        found = figures(couple_af_um=0.0, crosstalk_bumps=crosstalk(low=0.2, high=0.2))
        self.assertEqual(found["crosstalk_low_v"], 0.0)
        self.assertEqual(found["crosstalk_high_v"], 0.0)

    def test_crosstalk_away_from_the_threshold(self):
        found = figures(crosstalk_bumps=[(191e-9, -0.04), (291e-9, 0.05)])
        self.assertAlmostEqual(found["crosstalk_low_v"], 0.0, delta=TOLERANCE)
        self.assertAlmostEqual(found["crosstalk_high_v"], 0.0, delta=TOLERANCE)


# ENERGY AND CURRENTS

class EnergyAndCurrents(unittest.TestCase):
    def test_first_cycle_left_out(self):
        found = figures(charges={7: 5e-12, 15: 5e-12})
        self.assertAlmostEqual(found["energy_driver_bit_pj"], DEFAULT["energy_driver_bit_pj"], delta=TOLERANCE)

    def test_measured_cycle_counted(self):
        found = figures(charges={25: 2e-12})
        self.assertAlmostEqual(found["energy_driver_bit_pj"], DEFAULT["energy_driver_bit_pj"] + VDD * 1e-12 / 18 * 1e12,
                               delta=TOLERANCE)
        self.assertAlmostEqual(found["energy_bit_pj"], DEFAULT["energy_bit_pj"] + VDD * 1e-12 / 18 * 1e12,
                               delta=TOLERANCE)

    def test_source_gate_counted(self):
        found = figures(source_charge=0.5e-12)
        more = VDD * 2 * 0.2e-12 / 18 * 1e12
        self.assertAlmostEqual(found["energy_source_bit_pj"], DEFAULT["energy_source_bit_pj"] + more, delta=TOLERANCE)
        self.assertAlmostEqual(found["energy_bit_pj"], DEFAULT["energy_bit_pj"] + more, delta=TOLERANCE)
        self.assertAlmostEqual(found["energy_driver_bit_pj"], DEFAULT["energy_driver_bit_pj"], delta=TOLERANCE)

    def test_peak_in_the_window(self):
        # 3 pC in 1 ns peaks at 6 mA; the window starts after the prefix
        self.assertAlmostEqual(figures(charges={33: 3e-12})["peak_vdd_ma"], 6.002, delta=TOLERANCE)
        self.assertAlmostEqual(figures(charges={5: 3e-12})["peak_vdd_ma"], 6.002, delta=TOLERANCE)
        self.assertAlmostEqual(figures(charges={3: 3e-12})["peak_vdd_ma"], 2.002, delta=TOLERANCE)


# LOST EDGES

class LostEdges(unittest.TestCase):
    def test_last_data_edge_lost(self):
        found = figures(delays={33: None})
        self.assertEqual(found["lost_edges"], 1)
        self.assertNotIn("delay_ns", found)
        self.assertAlmostEqual(found["delay_idle_ns"], 2.5 + SOURCE_DELAY, delta=TOLERANCE)
        self.assertAlmostEqual(found["delay_least_ns"], 1.1, delta=TOLERANCE)
        for name in ("low_margin_v", "high_margin_v", "snr", "energy_driver_bit_pj", "eq1_bit_pj"):
            self.assertAlmostEqual(found[name], DEFAULT[name], delta=TOLERANCE)

    def test_missed_pulse_loses_both_edges(self):
        # The output skips the single 1 bit at 230 ns, so it is already high at the falling edge.
        found = figures(delays={23: None})
        self.assertEqual(found["lost_edges"], 2)
        self.assertNotIn("delay_ns", found)

    def test_idle_edge_lost(self):
        found = figures(idle_delays={4: None, 5: 2.2e-9})
        self.assertEqual(found["lost_edges"], 2)
        self.assertNotIn("delay_idle_ns", found)
        self.assertNotIn("delay_idle_a_ns", found)
        self.assertAlmostEqual(found["delay_ns"], 1.6 + SOURCE_DELAY, delta=TOLERANCE)
        self.assertAlmostEqual(found["delay_least_ns"], 1.3, delta=TOLERANCE)


# LINE KINDS

class LineKinds(unittest.TestCase):
    def test_no_line(self):
        found = figures(line_um=0, wire_c=0.0, far_c=50e-15, line_gains=(1.0, 1.0))
        self.assertAlmostEqual(found["eq1_bit_pj"], VDD * 50e-15 * 2 * SWING / 18 * 1e12, delta=TOLERANCE)

    def test_metal4(self):
        # 1000 um at 0.166 fF/um, 50 fF at the far end
        wire = 0.166e-15 * 1000
        found = figures(line_um=1000, wire_c=wire, far_c=50e-15)
        self.assertAlmostEqual(found["eq1_bit_pj"], VDD * (wire + 50e-15) * 2 * SWING / 18 * 1e12,
                               delta=TOLERANCE)

    def test_metal4_weights(self):
        # only the near end swings: it carries half a segment
        wire = 0.166e-15 * 1000
        gains = (1.0,) + (0.0,) * 12
        found = figures(line_um=1000, wire_c=wire, far_c=50e-15, line_gains=gains)
        self.assertAlmostEqual(found["eq1_bit_pj"], VDD * wire / 24 * 2 * SWING / 18 * 1e12, delta=TOLERANCE)

    def test_wrong_node_count(self):
        dc, tran, _ = ideal_link.tables(Link(line_um=1000, wire_c=166e-15, far_c=50e-15))
        _, _, short_line = ideal_link.tables(Link())
        with self.assertRaises(MeasureError):
            link.link_figures(dc, tran, short_line)


# END TO END

class EndToEnd(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="fitswing_link_")
        self.addCleanup(shutil.rmtree, self.folder)

    def check_printed(self, ended, expected):
        self.assertEqual(ended.returncode, 0, ended.stderr)
        self.assertEqual(ended.stdout.splitlines()[-1], "complete = 1")
        found = printed(ended.stdout)
        del found["complete"]
        self.assertEqual(set(found), set(expected))
        for name, value in expected.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(found[name], value, delta=1e-5 * abs(value) + TOLERANCE)

    def test_default_link(self):
        ideal_link.write_folder(self.folder)
        self.check_printed(run_post(POST, self.folder), DEFAULT)

    def test_lost_edge_prints_the_rest(self):
        ideal_link.write_folder(self.folder, Link(delays={33: None}))
        ended = run_post(POST, self.folder)
        expected = dict(DEFAULT, lost_edges=1)
        del expected["delay_ns"]
        # the receiver draws no pulse at the lost edge
        for name in ("energy_bit_pj",):
            expected[name] -= VDD * 0.02e-12 / 18 * 1e12
        self.check_printed(ended, expected)

    def test_signoff_folder_taken_first(self):
        ideal_link.write_folder(self.folder)
        environment = dict(os.environ, SIGNOFF_DIR=self.folder)
        ended = subprocess.run([sys.executable, POST, os.path.join(self.folder, "elsewhere")], capture_output=True,
                               text=True, env=environment)
        self.check_printed(ended, DEFAULT)


# MISSING INPUT

def truncate(path, count):
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:-count])


def replace_in_header(path, old, new):
    with open(path, "rb") as handle:
        data = handle.read()
    split = data.index(b"Binary:\n")
    header = data[:split].replace(old.encode(), new.encode(), 1)
    with open(path, "wb") as handle:
        handle.write(header + data[split:])


class MissingInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="fitswing_link_")
        self.addCleanup(shutil.rmtree, self.folder)

    def path(self, name):
        return os.path.join(self.folder, name)

    def check_refused(self, reason):
        ended = run_post(POST, self.folder)
        self.assertNotEqual(ended.returncode, 0)
        self.assertNotIn("complete = 1", ended.stdout)
        # A clean refusal is the one line that signoff shows as the reason.
        self.assertRegex(ended.stderr, r"^link\.py: .*" + reason)

    def test_missing_raw_file(self):
        ideal_link.write_folder(self.folder)
        os.remove(self.path("link_line.raw"))
        self.check_refused("cannot read")

    def test_missing_vector(self):
        _, tran, _ = ideal_link.tables(Link())
        del tran["v(far2)"]
        ideal_link.write_folder(self.folder, tran=tran)
        self.check_refused(r"no vector v\(far2\)")

    def test_coupled_run_without_its_victim(self):
        _, tran, _ = ideal_link.tables(Link())
        del tran["v(far3)"]
        ideal_link.write_folder(self.folder, tran=tran)
        self.check_refused(r"no vector v\(far3\)")

    def test_missing_source_gate_current(self):
        _, tran, _ = ideal_link.tables(Link())
        del tran["i(vsrc1)"]
        ideal_link.write_folder(self.folder, tran=tran)
        self.check_refused(r"no vector i\(vsrc1\)")

    def test_garbled_source_gate_current(self):
        _, tran, _ = ideal_link.tables(Link())
        tran["i(vsrc1)"][len(tran["i(vsrc1)"]) // 2] = float("nan")
        ideal_link.write_folder(self.folder, tran=tran)
        self.check_refused("i\\(vsrc1\\): a value that is not finite")

    def test_missing_dc_vector(self):
        dc, _, _ = ideal_link.tables(Link())
        del dc["i(vvtp_d)"]
        ideal_link.write_folder(self.folder, dc=dc)
        self.check_refused(r"no vector i\(vvtp_d\)")

    def test_transient_stops_early(self):
        ideal_link.write_folder(self.folder, Link(stop=400e-9))
        self.check_refused("ends at")

    def test_line_stops_early(self):
        # Equation 1 reads the line up to the end of the last 1 bit, 330 ns.
        _, _, line = ideal_link.tables(Link(stop=300e-9))
        ideal_link.write_folder(self.folder, line=line)
        self.check_refused("lies outside")

    def test_line_stops_after_the_last_1_bit(self):
        _, _, line = ideal_link.tables(Link(stop=400e-9))
        ideal_link.write_folder(self.folder, line=line)
        ended = run_post(POST, self.folder)
        self.assertEqual(ended.returncode, 0, ended.stderr)
        self.assertAlmostEqual(printed(ended.stdout)["eq1_bit_pj"], DEFAULT["eq1_bit_pj"], delta=1e-6)

    def test_sweep_short_of_supply(self):
        ideal_link.write_folder(self.folder, Link(sweep_end=1.19))
        self.check_refused("the sweep ends at")

    def test_truncated_raw_file(self):
        ideal_link.write_folder(self.folder)
        truncate(self.path("link_tran.raw"), 100)
        self.check_refused("bytes of data")

    def test_garbled_point_count(self):
        ideal_link.write_folder(self.folder)
        replace_in_header(self.path("link_dc.raw"), "No. Points: ", "No. Points: x")
        self.check_refused("point count")

    def test_garbled_variable_line(self):
        ideal_link.write_folder(self.folder)
        replace_in_header(self.path("link_tran.raw"), "\t6\tv(a5)", "\tsix\tv(a5)")
        self.check_refused("unreadable variable line")

    def test_transient_from_another_analysis(self):
        # a table whose scale is not time, as a dc or op analysis before the write would leave
        _, tran, _ = ideal_link.tables(Link())
        renamed = {("v(v-sweep)" if name == "time" else name): values for name, values in tran.items()}
        ideal_link.write_folder(self.folder, tran=renamed)
        self.check_refused("time")


# IDEAL-SOURCE DECK

# tests/cases/link_ideal.sp draws the default link, except that its idle 0 bit ends at 0.33 V, above
# the data 0 bits.
IDEAL_DECK_ANSWERS = dict(
    DEFAULT,
    low_level_v=0.33,
    low_margin_v=0.60 - 0.33,
    low_noise_margin_v=0.55 - 0.33 - (NOISE_LOW - SENSITIVITY),
)


class IdealDeck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = run_deck.run("link_ideal.sp")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_figures(self):
        ended = run_post(POST, self.folder)
        self.assertEqual(ended.returncode, 0, ended.stderr)
        self.assertEqual(ended.stdout.splitlines()[-1], "complete = 1")
        found = printed(ended.stdout)
        del found["complete"]
        self.assertEqual(set(found), set(IDEAL_DECK_ANSWERS))
        for name, value in IDEAL_DECK_ANSWERS.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(found[name], value, delta=1e-5 * abs(value) + 1e-6)

    def test_headers_like_the_writer(self):
        scratch = tempfile.mkdtemp(prefix="fitswing_link_")
        self.addCleanup(shutil.rmtree, scratch)
        ideal_link.write_folder(scratch)
        for name in ("link_dc.raw", "link_tran.raw", "link_line.raw"):
            with self.subTest(file=name):
                self.assertEqual(header_fields(os.path.join(self.folder, name)),
                                 header_fields(os.path.join(scratch, name)))

    def test_vectors_like_the_generator(self):
        made = ideal_link.tables(Link())
        for name, table in zip(("link_dc.raw", "link_tran.raw", "link_line.raw"), made):
            with self.subTest(file=name):
                self.assertEqual(list(rawfile.read(os.path.join(self.folder, name))), list(table))


def header_fields(path):
    """Header keys and the kind of each vector, the part of the header that rawfile reads."""
    with open(path, "rb") as handle:
        data = handle.read()
    header = data[:data.index(b"Binary:\n")].decode("ascii").splitlines()
    keys = [line.partition(":")[0] for line in header if not line.startswith("\t")]
    kinds = [line.split()[2] for line in header if line.startswith("\t")]
    return keys, kinds


# RUN HELPER

class RunHelper(unittest.TestCase):
    def test_error_in_the_log(self):
        # ngspice exits 0 after a write that finds no vector, but says so in the log
        scratch = tempfile.mkdtemp(prefix="fitswing_link_")
        self.addCleanup(shutil.rmtree, scratch)
        deck = os.path.join(scratch, "write_nothing.sp")
        with open(deck, "w") as handle:
            handle.write("write of a missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                         "write nothing.raw v(missing)\n.endc\n.end\n")
        with self.assertRaises(run_deck.DeckError) as caught:
            run_deck.run(deck)
        self.addCleanup(shutil.rmtree, caught.exception.folder)
        self.assertIn("no writable vector", str(caught.exception))

    def test_root_substituted(self):
        text = run_deck.substitute("$ROOT/cells ${ROOT}/x $ROOTS $PDK_ROOT", "ROOT", "/here")
        self.assertEqual(text, "/here/cells /here/x $ROOTS $PDK_ROOT")


if __name__ == "__main__":
    unittest.main()
