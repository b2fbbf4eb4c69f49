#!/usr/bin/env python3
"""Known answers for model/noise_budget.py."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "model"))
import noise_budget as nb  # noqa: E402

F_REF = 125e6


class Integrator(unittest.TestCase):

    def test_flat_spectrum(self):
        f = nb.grid()
        level = 3e-30
        expected = math.sqrt(level * (62.5e6 - 1e4))
        self.assertAlmostEqual(nb.integrate(f, np.full_like(f, level)) / expected, 1, delta=1e-6)
        # twice the level is sqrt(2) more, never the same figure
        self.assertAlmostEqual(nb.integrate(f, np.full_like(f, 2 * level)) / expected, math.sqrt(2), delta=1e-6)

    def test_falling_spectrum(self):
        f = nb.grid()
        a = 1e-18
        expected = math.sqrt(a * (1 / 1e4 - 1 / 62.5e6))
        self.assertAlmostEqual(nb.integrate(f, a / f ** 2) / expected, 1, delta=1e-4)

    def test_limits(self):
        f = nb.grid()
        psd = np.full_like(f, 1e-30)
        with self.assertRaises(nb.BudgetError):
            nb.integrate(f, psd, 62.5e6, 1e4)
        with self.assertRaises(nb.BudgetError):
            nb.integrate(f, psd, 1e3, 62.5e6)
        with self.assertRaises(nb.BudgetError):
            nb.integrate(f[::-1], psd)
        # a narrower band integrates less, in proportion
        self.assertAlmostEqual(nb.integrate(f, psd, 1e6, 2e6), math.sqrt(1e-30 * 1e6), delta=1e-18)


class LoopTransfer(unittest.TestCase):

    def test_closed_form(self):
        # H(z) = G (Kp (z - 1) + Ki z) / (z (z - 1)^2 + G (Kp (z - 1) + Ki z)), one cycle of latency
        g, kp, ki = 0.0135, 8.0, 0.125
        dt = 10.8e-12
        kdco = g * 4.0e9 * dt * F_REF
        loop = nb.Loop(kdco, dt, 0, 4.0e9, 1.0)
        self.assertAlmostEqual(loop.g, g, places=12)
        f = 1.7e6
        z = complex(math.cos(2 * math.pi * f / F_REF), math.sin(2 * math.pi * f / F_REF))
        num = g * (kp * (z - 1) + ki * z)
        expected = num / (z * (z - 1) ** 2 + num)
        got = complex(loop.closed(np.array([f]))[0])
        self.assertAlmostEqual(abs(got - expected), 0, delta=1e-12)
        self.assertAlmostEqual(abs(complex(loop.error(np.array([f]))[0]) - (1 - expected)), 0, delta=1e-12)

    def test_bandwidth_of_the_target_gain(self):
        # the architecture, section Loop: G* gives 2.99 MHz and 0.9 dB in the z-domain
        dt = 10.8e-12
        loop = nb.Loop(0.0135 * 4.0e9 * dt * F_REF, dt, 0, 4.0e9, 1.0)
        f3, peak = loop.bandwidth()
        self.assertAlmostEqual(f3 / 1e6, 2.99, delta=0.02)
        self.assertAlmostEqual(peak, 0.9, delta=0.05)
        # without the cycle of latency the bandwidth is 2.61 MHz: the test sees it
        f3, _ = nb.Loop(0.0135 * 4.0e9 * dt * F_REF, dt, 0, 4.0e9, 0.0).bandwidth()
        self.assertLess(f3 / 1e6, 2.7)

    def test_shift(self):
        # s = 1 doubles both gains: the same loop as twice the G at s = 0
        dt = 10.8e-12
        f = np.array([0.5e6, 3e6])
        a = nb.Loop(0.0135 * 4.0e9 * dt * F_REF, dt, 1, 4.0e9).closed(f)
        b = nb.Loop(0.027 * 4.0e9 * dt * F_REF, dt, 0, 4.0e9).closed(f)
        self.assertTrue(np.allclose(a, b, rtol=1e-12))


def write_isf_runs(directory, h_of_phase, charge, period=250e-12, kicks=32, spacing=12, tau=0.25e-9):
    """Two waveforms sin(2 pi t / T + phi(t)) whose phase steps by +-h(theta) q at each
    kick, settling with tau; kick k falls at phase theta_k = (k + 0.5) / kicks of the
    unkicked oscillation (the mean of the two runs)."""
    step = 2e-12
    thetas = [(k + 0.5) / kicks for k in range(kicks)]
    times = [((k + 1) * spacing + 4 + theta) * period for k, theta in enumerate(thetas)]
    t = np.arange(0, times[-1] + (spacing + 2) * period, step)
    for sign, name in ((1, "dco_isf_1.txt"), (-1, "dco_isf_-1.txt")):
        phi = np.zeros_like(t)
        for theta, tk in zip(thetas, times):
            after = t > tk
            phi[after] += sign * h_of_phase(theta) * charge * (1 - np.exp(-(t[after] - tk) / tau))
        np.savetxt(os.path.join(directory, name), np.c_[t, np.sin(2 * math.pi * t / period + phi)])
    np.savetxt(os.path.join(directory, "dco_kicks.txt"), np.array(times))
    return np.array(thetas)


class ImpulseSensitivity(unittest.TestCase):

    def test_known_isf(self):
        charge = 1e-15
        amplitude = 2e13
        shape = lambda theta: amplitude * math.sin(2 * math.pi * theta + 0.3)  # noqa: E731
        with tempfile.TemporaryDirectory() as d:
            thetas = write_isf_runs(d, shape, charge)
            kicks = np.loadtxt(os.path.join(d, "dco_kicks.txt"))
            phases, h, period, settle = nb.isf(kicks, os.path.join(d, "dco_isf_1.txt"),
                                               os.path.join(d, "dco_isf_-1.txt"), charge)
        self.assertAlmostEqual(period, 250e-12, delta=1e-15)
        self.assertTrue(np.allclose(phases, thetas, atol=2e-3))
        expected = np.array([shape(x) for x in phases])
        self.assertLess(np.max(np.abs(h - expected)) / amplitude, 0.01)
        self.assertLess(settle, 0.1)

    def test_white_phase_noise(self):
        # h = A sin: <h^2 S> = A^2 S / 2
        h = 2e13 * np.sin(2 * np.pi * np.arange(32) / 32)
        self.assertAlmostEqual(nb.white_phase_noise(h, np.full(32, 3e-22)) / (4e26 * 3e-22 / 2), 1, delta=1e-9)
        # noise only where h is zero adds nothing
        s = np.where(np.abs(h) < 1, 1e-20, 0.0)
        self.assertAlmostEqual(nb.white_phase_noise(h, s), 0.0, delta=1e-9)


class DcoPhaseNoise(unittest.TestCase):

    def test_white_flicker_and_pushing(self):
        # h = A sin(2 pi theta + 0.3); white S at every bias point; one device with
        # flicker E (1 MHz / f) below 10 MHz whose transfer has the sign of h, so
        # <h a> = <|h|> sqrt(E) = (2 A / pi) sqrt(E); its pushing run shows twice
        # the predicted shift, so its flicker counts four times
        amplitude, charge, white, flicker, current = 2e13, 1e-15, 3e-22, 1e-20, 0.5e-6
        shape = lambda theta: amplitude * math.sin(2 * math.pi * theta + 0.3)  # noqa: E731
        with tempfile.TemporaryDirectory() as d:
            write_isf_runs(d, shape, charge)
            h = np.array([shape(j / 32) for j in range(32)])
            f_low = np.logspace(4, 9, 21)
            device = white + np.where(f_low < 1e7, flicker * 1e6 / f_low, 0.0)
            for k in range(32):
                np.savetxt(os.path.join(d, f"dco_white_{k}.txt"), [[4e9, math.sqrt(white)], [4.004e9, math.sqrt(white)]])
                np.savetxt(os.path.join(d, f"dco_low_{k}.txt"), np.c_[f_low, np.sqrt(device), f_low, np.sqrt(device)])
            with open(os.path.join(d, "dco_devices.txt"), "w") as f:
                f.write("# devices\nxa.nmos\n")
            for name in ("dco_transfer.txt", "dco_transfer_dc.txt"):
                with open(os.path.join(d, name), "w") as f:
                    f.writelines(f"{k} xa.nmos {np.sign(h[k]):.0f}\n" for k in range(32))
            predicted = 2 * amplitude / math.pi * current / (2 * math.pi)
            t = np.arange(0, np.loadtxt(os.path.join(d, "dco_kicks.txt"))[0], 2e-12)
            np.savetxt(os.path.join(d, "dco_push_0.txt"), np.c_[t, np.sin(2 * math.pi * (4e9 + 2 * predicted) * t)])
            values = {"dco_dir": d, "dco_phases": "32", "dco_charge": str(charge), "dco_pushed": "xa.nmos",
                      "dco_push_a": str(current)}
            f = np.array([1e5, 1e6])
            thermal, core, bias_block, info = nb.dco_phase_noise(values, f)
        w = 2 * math.pi * f
        self.assertTrue(np.allclose(thermal * w ** 2, amplitude ** 2 * white / 2, rtol=0.01))
        expected = 4 * (2 * amplitude / math.pi) ** 2 * flicker * 1e6 / f
        self.assertTrue(np.allclose(core * w ** 2, expected, rtol=0.03), (core * w ** 2, expected))
        self.assertFalse(np.any(bias_block > 0))
        name, got_predicted, simulated = info["pushes"][0]
        self.assertAlmostEqual(got_predicted / predicted, 1, delta=0.02)
        self.assertAlmostEqual(simulated / predicted, 2, delta=0.02)


class Edges(unittest.TestCase):

    def test_white_edge(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "edge.txt")
            f = np.logspace(4, 9, 21)
            np.savetxt(path, np.c_[f, np.full_like(f, 2e-11)])
            groups = nb.edge_noise([["div_retime", "ck2c", "30e-12", "1.2e-3", path],
                                    ["div_retime", "q", "20e-12", "-3e-4", path]])
        expected = (4e-22 / 2) * (30e-12 / 1.2e-3 ** 2 + 20e-12 / 3e-4 ** 2)
        self.assertAlmostEqual(groups["div_retime"]["variance"] / expected, 1, delta=1e-9)
        self.assertFalse(np.any(groups["div_retime"]["flicker"] > 0))


class BadInputs(unittest.TestCase):

    def test_missing_key(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "budget.txt")
            with open(path, "w") as f:
                f.write("f0 = 4e9\nkdco_hz = 73e3\ns = 0\n")
            values, _ = nb.read_manifest(path)
            with self.assertRaises(nb.BudgetError):
                nb.number(values, "dt_ps")

    def test_garbled_table(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "dco_white_0.txt")
            with open(path, "w") as f:
                f.write(" 4.0e9 1.5e-11\n 4.004e9 garbage\n")
            with self.assertRaises(nb.BudgetError):
                nb.table(path, 2)
            with self.assertRaises(nb.BudgetError):
                nb.table(os.path.join(d, "absent.txt"))

    def test_main_fails_loudly(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "budget.txt")
            with open(path, "w") as f:
                f.write("f0 = 4e9\nkdco_hz = 73e3\ndt_ps = 10.8\ns = 0\ndco_dir = %s\ndco_phases = 32\n"
                        "dco_charge = 1e-15\n" % os.path.join(d, "missing"))
            run = subprocess.run([sys.executable, os.path.join(ROOT, "model", "noise_budget.py"), path,
                                  os.path.join(d, "out.csv")], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("noise_budget:", run.stderr)
        self.assertNotIn("jitter_ps", run.stdout)


if __name__ == "__main__":
    unittest.main()
