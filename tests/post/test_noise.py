import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import noise  # noqa: E402

# TABLE 5
# Terms of each column: V_S, K_C, Attn_C, K_PS, Rx_O, Rx_S, PS, Attn_PS, Tx_O
TERMS = [
    (1.8, 0.18, 0.2, 0.05, 0.177, 0.100, 0.09, 0.54, 0.0),
    (1.03, 0.18, 0.2, 0.05, 0.177, 0.100, 0.09, 0.54, 0.02),
    (2.0, 0.4, 0.2, 0.05, 0.150, 0.150, 0.10, 0.61, 0.0),
    (0.88, 0.4, 0.2, 0.05, 0.150, 0.150, 0.10, 0.61, 0.01),
]

# K_N, V_IN, V_N and SNR as the table prints them
PRINTED = [
    ("0.09", "0.326", "0.480", "1.87"),
    ("0.09", "0.326", "0.434", "1.19"),
    ("0.13", "0.361", "0.621", "1.61"),
    ("0.13", "0.372", "0.486", "0.90"),
]

# V_IN, V_N and SNR that follow from the printed terms where the table prints something else.
# Column 2: 0.177 + 0.100 + 0.54 * 0.09 + 0.02 = 0.3456; the printed V_N, 0.434, needs it too.
# Column 4: 0.150 + 0.150 + 0.61 * 0.10 + 0.01 = 0.371, so V_N = 0.4854 and SNR = 0.9065; the
# printed 0.372, 0.486 and 0.90 agree with each other for a Tx_O of about 0.011.
FOLLOWING = {
    (1, 1): "0.346",
    (3, 1): "0.371",
    (3, 2): "0.485",
    (3, 3): "0.91",
}


def column(terms):
    swing, crosstalk, crosstalk_attenuation, supply_coefficient, rx_offset, rx_sensitivity, supply_noise, \
        supply_attenuation, tx_offset = terms
    k_n = noise.proportional_coefficient(crosstalk, crosstalk_attenuation, supply_coefficient)
    v_in = noise.independent_noise(rx_offset, rx_sensitivity, supply_noise, supply_attenuation, tx_offset)
    v_n = noise.noise_voltage(k_n, swing, v_in)
    return k_n, v_in, v_n, noise.snr(swing, v_n)


class Table5(unittest.TestCase):
    def assertPrinted(self, value, text):
        decimals = len(text.partition(".")[2])
        self.assertLessEqual(abs(value - float(text)), 0.5 * 10 ** -decimals + 1e-12,
                             f"{value:.5f} is not printed as {text}")

    def test_each_column(self):
        names = ("K_N", "V_IN", "V_N", "SNR")
        for index, terms in enumerate(TERMS):
            found = column(terms)
            for position, name in enumerate(names):
                text = FOLLOWING.get((index, position), PRINTED[index][position])
                with self.subTest(column=index + 1, value=name):
                    self.assertPrinted(found[position], text)

    # Listed miss (signoff/pending, tests:table5_column4): the printed terms of column 4 give an SNR
    # of 0.9065, which prints as 0.91, not as the table's 0.90.
    @unittest.expectedFailure
    def test_column_4_printed_snr_from_its_terms(self):
        self.assertPrinted(column(TERMS[3])[3], PRINTED[3][3])

    def test_column_4_from_its_printed_v_in(self):
        swing = TERMS[3][0]
        k_n = noise.proportional_coefficient(*TERMS[3][1:4])
        v_n = noise.noise_voltage(k_n, swing, float(PRINTED[3][1]))
        self.assertPrinted(v_n, PRINTED[3][2])
        self.assertPrinted(noise.snr(swing, v_n), PRINTED[3][3])

    def test_equation_4(self):
        self.assertAlmostEqual(noise.snr(0.54, 0.27), 1.0, places=12)

    def test_noise_not_positive(self):
        for value in (0.0, -0.1):
            with self.subTest(noise=value):
                with self.assertRaises(ValueError):
                    noise.snr(1.0, value)


if __name__ == "__main__":
    unittest.main()
