"""Arithmetic and input checks of tools/offset_sigma.py, on inputs written here."""
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import offset_sigma  # noqa: E402
from offset_sigma import OffsetSigmaError  # noqa: E402

KIT = (CASES / "offset_sigma_kit.spice").read_text()
LATCH = (CASES / "offset_sigma_latch.spice").read_text()
MODELS = (CASES / "offset_sigma_models.spice").read_text()


def devices():
    lines = offset_sigma.subckt_lines(LATCH, "sense_latch")
    return offset_sigma.parse_devices(lines)[0]


def log(flips):
    return "\n".join(f"flip_mv {name} = {value}" for name, value in flips.items()) + "\n"


class Constants(unittest.TestCase):
    def test_values(self):
        self.assertEqual(offset_sigma.matching_constants(KIT), {"nfet": 4e-3, "pfet": 6e-3})

    def test_missing_constant_fails(self):
        text = "\n".join(line for line in KIT.splitlines() if "pfet_01v8 =" not in line)
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.matching_constants(text)

    def test_garbled_constant_fails(self):
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.matching_constants(KIT.replace("4.000e-03", "4.0x0e-03"))


class Devices(unittest.TestCase):
    def test_parse(self):
        found = devices()
        self.assertEqual([d.name for d in found], ["XA", "XB", "XC"])
        self.assertEqual((found[1].w, found[1].l, found[1].gate), (4.0, 1.0, "VREF"))
        self.assertEqual([d.kind for d in found], ["pfet", "pfet", "nfet"])

    def test_threshold_sigma_from_area(self):
        constants = offset_sigma.matching_constants(KIT)
        # 6 mV um over 2 um, 4 mV um over 0.5 um
        self.assertAlmostEqual(offset_sigma.threshold_sigma(devices()[1], constants), 3e-3)
        self.assertAlmostEqual(offset_sigma.threshold_sigma(devices()[2], constants), 8e-3)

    def test_missing_length_fails(self):
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.parse_devices(offset_sigma.subckt_lines(LATCH.replace("l=0.5 ", ""), "sense_latch"))

    def test_unended_subckt_fails(self):
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.subckt_lines(LATCH.replace(".ends sense_latch", ""), "sense_latch")

    def test_instrumented_gates(self):
        lines = offset_sigma.subckt_lines(LATCH, "sense_latch")
        found, others = offset_sigma.parse_devices(lines)
        text = offset_sigma.instrumented_latch(lines, found, others)
        self.assertIn("VGXB gate_xb VREF dc 0", text)
        self.assertIn("XB out_b gate_xb tail VDD", text)
        self.assertIn("XCAP tail VSS", text)


class ModelScale(unittest.TestCase):
    def expressions(self, text=MODELS):
        return {kind: offset_sigma.model_expressions(text, kind) for kind in ("nfet", "pfet")}

    def test_nfet_scaled_inside_delvto(self):
        constants = offset_sigma.matching_constants(KIT)
        # XC is an nfet of 0.5/0.5: 4 mV um over 0.5 um, times 0.1/0.5 + 1
        sigma = offset_sigma.threshold_sigma(devices()[2], constants, self.expressions())
        self.assertAlmostEqual(sigma, 8e-3 * 1.2, places=12)

    def test_pfet_draw_outside_the_scale(self):
        constants = offset_sigma.matching_constants(KIT)
        sigma = offset_sigma.threshold_sigma(devices()[1], constants, self.expressions())
        self.assertAlmostEqual(sigma, 3e-3, places=12)

    def test_missing_delvto_fails(self):
        with self.assertRaises(OffsetSigmaError):
            self.expressions(MODELS.replace("+ delvto = {swx_vth*(0.1/l+1)}", ""))

    def test_missing_model_fails(self):
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.model_expressions(MODELS, "nokit")

    def test_delvto_without_the_draw_fails(self):
        constants = offset_sigma.matching_constants(KIT)
        text = MODELS.replace("+ delvto = {swx_vth*(0.1/l+1)}", "+ delvto = {0.01*(0.1/l+1)}")
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.threshold_sigma(devices()[2], constants, self.expressions(text))

    def test_garbled_expression_fails(self):
        constants = offset_sigma.matching_constants(KIT)
        text = MODELS.replace("+ delvto = {swx_vth*(0.1/l+1)}", "+ delvto = {swx_vth*(0.1/l+1))}")
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.threshold_sigma(devices()[2], constants, self.expressions(text))


class Shares(unittest.TestCase):
    def test_known_answer(self):
        constants = offset_sigma.matching_constants(KIT)
        # sensitivities 1.0, -0.5 and 0.25 over a 5 mV step
        flips = {"nominal": 9.0, "window": 10.0, "XA": 15.0, "XB": 7.5, "XC": 11.25}
        rows, total = offset_sigma.shares(devices(), flips, constants, step_mv=5.0)
        sigma_xa = 6 / math.sqrt(0.25)
        expected = math.sqrt((1.0 * sigma_xa) ** 2 + (0.5 * 3.0) ** 2 + (0.25 * 8.0) ** 2)
        self.assertAlmostEqual(total, expected, places=9)
        self.assertAlmostEqual(rows[0][1], 1.0)
        self.assertAlmostEqual(rows[1][1], -0.5)
        self.assertAlmostEqual(rows[1][3], 1.5)

    def test_step_scales_sensitivity(self):
        constants = offset_sigma.matching_constants(KIT)
        flips = {"nominal": 0.0, "window": 0.0, "XA": 5.0, "XB": 0.0, "XC": 0.0}
        _, at_five = offset_sigma.shares(devices(), flips, constants, step_mv=5.0)
        _, at_ten = offset_sigma.shares(devices(), flips, constants, step_mv=10.0)
        self.assertAlmostEqual(at_five, 2 * at_ten)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(offset_sigma.worst({"tt": 5.1, "ff_hot": 6.3, "ss_cold": 5.9}), ("ff_hot", 6.3))
        self.assertEqual(offset_sigma.worst({"ff_hot": 6.3, "tt": 5.1, "ss_cold": 5.9}), ("ff_hot", 6.3))
        self.assertEqual(offset_sigma.worst({"tt": 7.0, "ss_cold": 6.0}), ("tt", 7.0))
        self.assertEqual(offset_sigma.worst({"ss_cold": 6.0, "tt": 7.0}), ("tt", 7.0))

    def test_none_fails(self):
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.worst({})


class Log(unittest.TestCase):
    def test_parse(self):
        flips = {"nominal": 1.5, "window": 1.5, "XA": -2.25, "XB": 3e-1, "XC": 0.0}
        self.assertEqual(offset_sigma.parse_flips(log(flips), devices()), flips)

    def test_missing_device_fails(self):
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.parse_flips(log({"nominal": 1.5, "window": 1.5, "XA": 2.0, "XB": 3.0}), devices())

    def test_missing_nominal_fails(self):
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.parse_flips(log({"window": 1.5, "XA": 2.0, "XB": 3.0, "XC": 1.0}), devices())
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.parse_flips(log({"nominal": 1.5, "XA": 2.0, "XB": 3.0, "XC": 1.0}), devices())

    def test_garbled_number_fails(self):
        text = log({"nominal": 1.5, "window": 1.5, "XA": 2.0, "XB": 3.0, "XC": 1.0}).replace("= 3.0", "= 3.0.1")
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.parse_flips(text, devices())

    def test_duplicate_fails(self):
        text = log({"nominal": 1.5, "window": 1.5, "XA": 2.0, "XB": 3.0, "XC": 1.0}) + "flip_mv XA = 2.5\n"
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.parse_flips(text, devices())

    def test_refused_step_fails(self):
        text = log({"nominal": 1.5, "window": 1.5, "XA": 2.0, "XB": 3.0, "XC": 1.0}) + "offset_sigma_error XC MATCH did not reach a rail\n"
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.parse_flips(text, devices())

    def test_empty_log_fails(self):
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.parse_flips("", devices())


def sweep(flags):
    return "\n".join(f"sweep_flag {offset} = {flag}" for offset, flag in flags.items()) + "\n"


class Monotonic(unittest.TestCase):
    def test_clean(self):
        flags = {x: (1.0 if x > 0 else 0.0) for x in range(-5, 6)}
        self.assertEqual(offset_sigma.check_monotonic(sweep(flags)), [])

    def test_reversal_on_either_side(self):
        flags = {x: (1.0 if x > 0 else 0.0) for x in range(-5, 6)}
        flags[-3] = 1.0
        self.assertEqual(offset_sigma.check_monotonic(sweep(flags)), [-3])
        flags = {x: (1.0 if x > 0 else 0.0) for x in range(-5, 6)}
        flags[4] = 0.0
        self.assertEqual(offset_sigma.check_monotonic(sweep(flags)), [4])

    def test_swapped_sign_is_all_reversed(self):
        flags = {x: (0.0 if x > 0 else 1.0) for x in range(-5, 6)}
        self.assertEqual(len(offset_sigma.check_monotonic(sweep(flags))), 10)

    def test_incomplete_sweep_fails(self):
        flags = {x: (1.0 if x > 0 else 0.0) for x in range(-5, 5)}
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.check_monotonic(sweep(flags))

    def test_undecided_fails(self):
        flags = {x: (1.0 if x > 0 else 0.0) for x in range(-5, 6)}
        flags[1] = 0.5
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.check_monotonic(sweep(flags))

    def test_garbled_fails(self):
        flags = {x: (1.0 if x > 0 else 0.0) for x in range(-5, 6)}
        with self.assertRaises(OffsetSigmaError):
            offset_sigma.check_monotonic(sweep(flags).replace("= 1.0", "= 1.0x", 1))


if __name__ == "__main__":
    unittest.main()
