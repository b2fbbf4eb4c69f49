#!/usr/bin/env python3
"""Jitter budget of the loop from simulated device noise and sensitivities (model estimate)."""

import math
import os
import sys

import numpy as np

F_LOW = 1e4
F_HIGH = 62.5e6
N_DIV = 32
FLOOR = 1e7
PUSH_RESOLUTION = 20e3
SOURCES = ("tdc_quant", "dco_thermal", "dco_flicker", "bias_flicker", "fine_quant", "div_retime", "tdc_lines",
           "dither", "outbuf")


class BudgetError(Exception):
    pass


# inputs

def read_manifest(path):
    """key = value lines; 'edge' lines repeat and are kept as a list."""
    if not os.path.isfile(path):
        raise BudgetError(f"no manifest {path}")
    values, edges = {}, []
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            if "=" not in line:
                raise BudgetError(f"{path}:{lineno}: not 'key = value': {line}")
            key, value = (part.strip() for part in line.split("=", 1))
            if key == "edge":
                edges.append(value.split())
            else:
                values[key] = value
    return values, edges


def number(values, key):
    if key not in values:
        raise BudgetError(f"the manifest has no '{key}'")
    try:
        x = float(values[key])
    except ValueError:
        raise BudgetError(f"'{key} = {values[key]}' is not a number") from None
    if not math.isfinite(x):
        raise BudgetError(f"'{key} = {values[key]}' is not finite")
    return x


def table(path, columns=None):
    """A numeric text table (wrdata or our own); fails on a missing, empty or garbled file."""
    if not os.path.isfile(path):
        raise BudgetError(f"missing input {path}")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as err:
        raise BudgetError(f"garbled input {path}: {err}") from None
    if data.size == 0:
        raise BudgetError(f"empty input {path}")
    if columns is not None and data.shape[1] != columns:
        raise BudgetError(f"{path} has {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path} holds a value that is not finite")
    return data


# integration

def integrate(f, psd, f_lo=F_LOW, f_hi=F_HIGH):
    """rms of a one-sided PSD between f_lo and f_hi (trapezoid on the given grid)."""
    f = np.asarray(f, float)
    psd = np.asarray(psd, float)
    if not f_lo < f_hi:
        raise BudgetError(f"integration limits {f_lo} and {f_hi} are not in order")
    if f.shape != psd.shape or f.ndim != 1 or f.size < 2:
        raise BudgetError("integrate: frequency and PSD must be equal 1-D arrays")
    if np.any(np.diff(f) <= 0):
        raise BudgetError("integrate: frequencies must rise")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise BudgetError(f"integrate: the grid {f[0]:g}..{f[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise BudgetError("integrate: the PSD has a negative or non-finite value")
    inside = (f > f_lo) & (f < f_hi)
    band = np.concatenate([[f_lo], f[inside], [f_hi]])
    return math.sqrt(np.trapezoid(np.interp(band, f, psd), band))


def grid(points=4000):
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), points)


# loop

class Loop:
    """The PI loop per REF cycle (architecture, section Loop) in the z-domain."""

    def __init__(self, kdco, dt, s, f0, latency=1.0):
        self.f0 = f0
        self.f_ref = f0 / N_DIV
        self.t_ref = 1.0 / self.f_ref
        self.dt = dt
        self.g = kdco * self.t_ref / (f0 * dt)
        self.kp = 8.0 * 2.0 ** s
        self.ki = 2.0 ** -3 * 2.0 ** s
        self.latency = latency

    def open(self, f):
        z = np.exp(2j * np.pi * np.asarray(f, float) * self.t_ref)
        filt = self.kp + self.ki / (1 - 1 / z)
        return self.g * filt * z ** -(1 + self.latency) / (1 - 1 / z)

    def closed(self, f):
        """Detector input (TDC, divider, dither) to output: L/(1+L)."""
        loop = self.open(f)
        return loop / (1 + loop)

    def error(self, f):
        """DCO phase to output: 1/(1+L)."""
        return 1 / (1 + self.open(f))

    def fine(self, f):
        """FINE (LSB, added after the filter) to output time (s)."""
        z = np.exp(2j * np.pi * np.asarray(f, float) * self.t_ref)
        return self.g * self.dt * z ** -(1 + self.latency) / (1 - 1 / z) * self.error(f)

    def bandwidth(self):
        f = np.logspace(4, math.log10(self.f_ref / 2), 20000)
        gain = 20 * np.log10(np.abs(self.closed(f)))
        above = np.where(gain > -3)[0]
        return f[above[-1]], gain.max()


# DCO

def rising_crossings(path):
    data = table(path, 2)
    t, v = data[:, 0], data[:, 1]
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i])


def isf(kicks, positive, negative, charge, tail=4):
    """Phase step per unit charge (rad/C) at each kick's phase in the cycle.

    The two runs take the same kicks with opposite signs: half their
    difference cancels the oscillator's own slow drift and any even-order
    response. Each step is read from the last `tail` crossings before the next
    kick, once the amplitude has settled."""
    a, b = rising_crossings(positive), rising_crossings(negative)
    if a.size != b.size or a.size < 8:
        raise BudgetError(f"ISF runs disagree on the cycle count ({a.size} and {b.size})")
    shift = (a - b) / 2
    reference = (a + b) / 2
    edges = np.concatenate([[-np.inf], kicks, [np.inf]])
    # a crossing within a tenth of a cycle of a kick may take part of it
    guard = 0.1 * np.median(np.diff(reference))
    phases, steps, spread = [], [], []
    for k, t_kick in enumerate(kicks):
        before = shift[(reference < t_kick - guard) & (reference > edges[k] + guard)]
        after = shift[(reference > t_kick + guard) & (reference < edges[k + 2] - guard)]
        if before.size < tail or after.size < 2 * tail:
            raise BudgetError(f"kick {k}: too few cycles around it ({before.size}, {after.size})")
        last = reference[reference < t_kick]
        period = np.mean(np.diff(last[-tail - 1:]))
        phases.append(((t_kick - last[-1]) / period) % 1.0)
        steps.append(np.mean(after[-tail:]) - np.mean(before[-tail:]))
        spread.append(np.ptp(after[-tail:]))
    steps = np.array(steps)
    settle = max(spread) / max(np.max(np.abs(steps)), 1e-30)
    if settle > 0.1:
        raise BudgetError(f"ISF steps have not settled before the next kick (spread {settle:.0%} of the largest step)")
    period = np.mean(np.diff(reference))
    h = -2 * np.pi * steps / period / charge
    order = np.argsort(phases)
    return np.array(phases)[order], h[order], period, settle


def periodic(phases, values, at):
    """Periodic linear interpolation over one cycle."""
    x = np.concatenate([phases - 1, phases, phases + 1])
    y = np.concatenate([values, values, values])
    return np.interp(at, x, y)


def excess_over_floor(f, psd):
    """Flicker: a PSD less its white floor, the lowest value from FLOOR up."""
    high = f >= FLOOR
    if not np.any(high):
        raise BudgetError(f"the noise sweep ends below {FLOOR:g} Hz: no white floor")
    return np.clip(psd - psd[high].min(), 0, None)


def white_phase_noise(h, white):
    """<h^2 S_i> over the cycle: (rad/s)^2/Hz of white phase noise times w^2."""
    return float(np.mean(np.asarray(h) ** 2 * np.asarray(white)))


def lines_of(path):
    if not os.path.isfile(path):
        raise BudgetError(f"missing input {path}")
    with open(path) as f:
        return [line.split() for line in f if line.strip() and not line.startswith("#")]


def dco_isf(directory, bias, charge):
    """The ISF runs of a DCO run folder: kick times, the two waveforms, and h at the bias points."""
    kicks = table(os.path.join(directory, "dco_kicks.txt"), 1)[:, 0]
    positive = os.path.join(directory, "dco_isf_1.txt")
    negative = os.path.join(directory, "dco_isf_-1.txt")
    phases, h, period, settle = isf(kicks, positive, negative, charge)
    return kicks, positive, negative, periodic(phases, h, np.arange(bias) / bias), period, settle


def flicker_parts(directory, bias, h_bias):
    """|<h a_j>|^2 of each signed device on the low-frequency sweep, the sweep's
    frequencies, and the signed devices' share of all flicker in i_d near 1 MHz."""
    devices = [fields[0] for fields in lines_of(os.path.join(directory, "dco_devices.txt"))]
    transfer = {}
    for fields in lines_of(os.path.join(directory, "dco_transfer.txt")):
        if len(fields) != 3:
            raise BudgetError(f"garbled transfer line '{' '.join(fields)}'")
        transfer[(int(fields[0]), fields[1])] = float(fields[2])
    top = {name for _, name in transfer}
    low = [table(os.path.join(directory, f"dco_low_{k}.txt"), 2 * (len(devices) + 1)) for k in range(bias)]
    f_low = low[0][:, 0]
    parts = {}
    every = np.zeros_like(f_low)
    signed = np.zeros_like(f_low)
    for j, name in enumerate(devices, 1):
        column = 2 * j + 1
        excess = np.array([excess_over_floor(f_low, low[k][:, column] ** 2) for k in range(bias)])
        every += np.mean(excess, axis=0)
        if name not in top:
            continue
        signed += np.mean(excess, axis=0)
        try:
            sign = np.sign([transfer[(k, name)] for k in range(bias)])
        except KeyError:
            raise BudgetError(f"no transfer of {name} at every bias point") from None
        parts[name] = np.mean(h_bias[:, None] * sign[:, None] * np.sqrt(excess), axis=0) ** 2
    at = math.log(1e6)
    covered = np.interp(at, np.log(f_low), signed) / max(np.interp(at, np.log(f_low), every), 1e-300)
    return parts, f_low, covered


def rank(directory, bias, charge):
    """The signed devices, most flicker in the phase near 1 MHz first."""
    h_bias = dco_isf(directory, bias, charge)[3]
    parts, f_low, _ = flicker_parts(directory, bias, h_bias)
    return sorted(parts, key=lambda n: -np.interp(math.log(1e6), np.log(f_low), parts[n]))


def dco_phase_noise(values, f):
    """Free-running DCO phase noise (rad^2/Hz, one-sided): its thermal and flicker parts.

    White noise: S_phi = <h^2 S_i> / w^2 over the cycle, with S_i the tank's
    differential Norton current at each bias point. Flicker adds coherently
    over the cycle, device by device: S_phi = |<h a_j>|^2 / w^2, with a_j the
    device's flicker in i_d signed by its transfer."""
    directory = values.get("dco_dir")
    if not directory or not os.path.isdir(directory):
        raise BudgetError(f"no DCO run folder '{directory}'")
    bias = int(number(values, "dco_phases"))
    charge = number(values, "dco_charge")
    kicks, positive, negative, h_bias, period, settle = dco_isf(directory, bias, charge)

    white = np.array([table(os.path.join(directory, f"dco_white_{k}.txt"), 2)[0, 1] ** 2 for k in range(bias)])
    thermal = white_phase_noise(h_bias, white)
    parts, f_low, covered = flicker_parts(directory, bias, h_bias)

    # pushing: a DC current I across a device moves the frequency by
    # <h T> I / 2 pi, T its transfer near DC at each bias point. The
    # transient with that current gives the true shift; the frozen bias
    # points let slow nodes follow the cycle, which the oscillator averages
    # (seen: half the true shift for the bias block, the wrong sign for the
    # active inductor's loads), so each pushed device's flicker is scaled by
    # (true / predicted)^2, exact for a device whose noise is steady over the
    # cycle. A shift under PUSH_RESOLUTION is left as predicted.
    pushed = values.get("dco_pushed", "").split()
    if not pushed:
        raise BudgetError("the manifest names no pushed device")
    near_dc = {}
    for fields in lines_of(os.path.join(directory, "dco_transfer_dc.txt")):
        if len(fields) != 3:
            raise BudgetError(f"garbled near-DC transfer line '{' '.join(fields)}'")
        near_dc[(int(fields[0]), fields[1])] = float(fields[2])
    current = number(values, "dco_push_a")
    a, b = rising_crossings(positive), rising_crossings(negative)
    middle = (a + b) / 2
    start = 2 * kicks[0] - kicks[1] + 2 * period
    reference = middle[(middle > start) & (middle < kicks[0])]
    pushes = []
    for i, name in enumerate(pushed):
        if name not in parts:
            raise BudgetError(f"the pushed device '{name}' has no flicker transfer")
        try:
            t_dc = np.array([near_dc[(k, name)] for k in range(bias)])
        except KeyError:
            raise BudgetError(f"the near-DC transfer of '{name}' misses bias points") from None
        predicted = np.mean(h_bias * t_dc) * current / (2 * np.pi)
        shifted = rising_crossings(os.path.join(directory, f"dco_push_{i}.txt"))
        shifted = shifted[(shifted > start) & (shifted < kicks[0])]
        if reference.size < 4 or shifted.size < 4:
            raise BudgetError(f"pushing run {i} has too few cycles before the first kick")
        simulated = 1 / np.mean(np.diff(shifted)) - 1 / np.mean(np.diff(reference))
        pushes.append((name, predicted, simulated))
        if max(abs(predicted), abs(simulated)) < PUSH_RESOLUTION:
            continue
        if predicted == 0:
            raise BudgetError(f"no predicted pushing by {name}, but the transient gives {simulated / 1e6:.4g} MHz")
        parts[name] = parts[name] * (simulated / predicted) ** 2
    at_1m = {n: np.interp(math.log(1e6), np.log(f_low), x) for n, x in parts.items()}
    total_1m = sum(at_1m.values())
    calibrated = sum(at_1m[n] for n in pushed) / total_1m if total_1m > 0 else 1.0

    w = 2 * np.pi * np.asarray(f, float)

    def on_grid(names):
        if not names:
            return np.zeros_like(w)
        psd = sum((parts[n] for n in names), np.zeros_like(f_low))
        return np.exp(np.interp(np.log(f), np.log(f_low), np.log(np.maximum(psd, 1e-300)))) / w ** 2

    # the bias block's devices apart from the core's
    core = on_grid([n for n in parts if not n.startswith("xbias.")])
    bias_block = on_grid([n for n in parts if n.startswith("xbias.")])
    info = {"period": period, "h_rms": math.sqrt(np.mean(h_bias ** 2)), "settle": settle,
            "flicker_covered": covered, "flicker_calibrated": calibrated, "pushes": pushes,
            "flicker_shares": {n: 100 * x / total_1m for n, x in at_1m.items()} if total_1m > 0 else {}}
    return thermal / w ** 2, core, bias_block, info


# edges

def edge_noise(edges):
    """Per group: per-edge white jitter variance (s^2) and the flicker delay PSD on a
    frequency table. An edge line is: group node window_s current_a file."""
    groups = {}
    for fields in edges:
        if len(fields) != 5:
            raise BudgetError(f"edge line '{' '.join(fields)}' does not have 5 fields")
        group, node, window, current, path = fields
        try:
            window, current = float(window), float(current)
        except ValueError:
            raise BudgetError(f"edge {node}: window or current is not a number") from None
        if not (window > 0 and abs(current) > 0):
            raise BudgetError(f"edge {node}: window {window} s or current {current} A is not positive")
        data = table(path, 2)
        f, s = data[:, 0], data[:, 1] ** 2
        white = s[-1]
        variance = white / 2 * window / current ** 2
        delay_psd = excess_over_floor(f, s) * (window / current) ** 2
        entry = groups.setdefault(group, {"variance": 0.0, "f": f, "flicker": np.zeros_like(f), "edges": 0})
        if entry["f"].shape != f.shape or np.any(entry["f"] != f):
            raise BudgetError(f"edge {node}: its frequencies differ from its group's")
        entry["variance"] += variance
        entry["flicker"] += delay_psd
        entry["edges"] += 1
    return groups


def flicker_on(f, entry):
    psd = entry["flicker"]
    if not np.any(psd > 0):
        return np.zeros_like(f)
    return np.exp(np.interp(np.log(f), np.log(entry["f"]), np.log(np.maximum(psd, 1e-300))))


# budget

def budget(values, edges, f):
    f0 = number(values, "f0")
    loop = Loop(number(values, "kdco_hz"), number(values, "dt_ps") * 1e-12, number(values, "s"), f0,
                number(values, "latency") if "latency" in values else 1.0)
    if loop.g <= 0:
        raise BudgetError(f"loop gain {loop.g} is not positive")
    t = loop.t_ref
    closed2 = np.abs(loop.closed(f)) ** 2
    psd = {}
    # a white sequence of variance v a REF cycle has the one-sided PSD 2 v T_ref;
    # subtractive dither leaves the TDC's error uniform over one step; taken
    # as white, which overstates it, because the block dither moves most of
    # it above the loop's band
    psd["tdc_quant"] = 2 * loop.dt ** 2 / 12 * t * closed2
    s_thermal, s_core, s_bias, info = dco_phase_noise(values, f)
    s_phi = s_thermal + s_core + s_bias
    error2 = np.abs(loop.error(f)) ** 2 / (2 * np.pi * f0) ** 2
    psd["dco_thermal"] = s_thermal * error2
    psd["dco_flicker"] = s_core * error2
    psd["bias_flicker"] = s_bias * error2
    psd["fine_quant"] = 2 * (1 / 12) * t * np.abs(loop.fine(f)) ** 2

    # edges before the detector pass L/(1+L); the output buffer's come after the loop
    groups = edge_noise(edges)
    for name in ("div_retime", "tdc_lines", "dither"):
        if name not in groups:
            raise BudgetError(f"no edges of '{name}' in the manifest")
        g = groups[name]
        psd[name] = (2 * g["variance"] * t + flicker_on(f, g)) * closed2
    if "outbuf" not in groups:
        raise BudgetError("no edges of 'outbuf' in the manifest")
    g = groups["outbuf"]
    psd["outbuf"] = 2 * g["variance"] / f0 + flicker_on(f, g)
    info["s_phi_thermal"] = s_thermal
    info["s_phi_core"] = s_thermal + s_core
    return loop, psd, s_phi, info, groups


def dbc(psd_time, f0):
    return 10 * np.log10(np.maximum(psd_time * (2 * np.pi * f0) ** 2 / 2, 1e-300))


def main(argv):
    if len(argv) == 5 and argv[1] == "rank":
        try:
            bias, charge = int(argv[3]), float(argv[4])
        except ValueError:
            raise BudgetError("rank: bias points and charge must be numbers") from None
        print("rank = " + " ".join(rank(argv[2], bias, charge)))
        return
    if len(argv) != 3:
        raise BudgetError("usage: noise_budget.py MANIFEST CSV, or noise_budget.py rank DCO_DIR BIAS_POINTS CHARGE")
    values, edges = read_manifest(argv[1])
    f = grid()
    loop, psd, s_phi, info, groups = budget(values, edges, f)
    f0 = loop.f0
    s_phi_thermal = info["s_phi_thermal"]
    total = sum(psd.values())
    jitter = integrate(f, total)
    with open(argv[2], "w") as out:
        out.write("# phase noise at the output by source, dBc/Hz at f0 = %g Hz, model estimate;"
                  " the reference's own noise is left out\n" % f0)
        out.write("# run = %s\n# corner = %s\n# jitter_ps = %.4g (%g Hz to %g Hz)\n"
                  % (values.get("run", "unnamed"), values.get("corner", "unknown"), jitter * 1e12, F_LOW, F_HIGH))
        out.write("f_hz," + ",".join(SOURCES) + ",total,dco_free\n")
        free = 10 * np.log10(s_phi / 2)
        for k in range(0, f.size, 20):
            row = [dbc(psd[name][k], f0) for name in SOURCES] + [dbc(total[k], f0), free[k]]
            out.write("%.6g," % f[k] + ",".join("%.2f" % x for x in row) + "\n")

    f3, peak = loop.bandwidth()
    l1m = 10 * math.log10(np.interp(1e6, f, s_phi) / 2)
    print(f"loop_g = {loop.g:.5g}")
    print(f"loop_f3db_mhz = {f3 / 1e6:.4g}")
    print(f"loop_peaking_db = {peak:.3g}")
    print(f"dco_period_ps = {info['period'] * 1e12:.5g}")
    print(f"dco_isf_rms_rad_per_fc = {info['h_rms'] * 1e-15:.4g}")
    print(f"dco_isf_settle = {info['settle']:.3g}")
    print(f"dco_flicker_covered = {info['flicker_covered']:.3g}")
    print(f"dco_l1mhz_dbc = {l1m:.2f}")
    print(f"dco_l1mhz_core_dbc = {10 * math.log10(np.interp(1e6, f, info['s_phi_core']) / 2):.2f}")
    print(f"dco_l1mhz_thermal_dbc = {10 * math.log10(np.interp(1e6, f, s_phi_thermal) / 2):.2f}")
    for name, predicted, simulated in info["pushes"]:
        key = name.replace(".", "_")
        print(f"dco_push_{key}_predicted_mhz = {predicted / 1e6:.4g}")
        print(f"dco_push_{key}_simulated_mhz = {simulated / 1e6:.4g}")
    print(f"dco_flicker_calibrated = {info['flicker_calibrated']:.3g}")
    print(f"dither_estimated = {int(number(values, 'dither_estimated'))}")
    for name, pct in sorted(info["flicker_shares"].items(), key=lambda x: -x[1])[:5]:
        print(f"dco_flicker_1mhz_{name.replace('.', '_')}_pct = {pct:.3g}")
    for name in ("div_retime", "tdc_lines", "dither", "outbuf"):
        print(f"edge_{name}_ps = {math.sqrt(groups[name]['variance']) * 1e12:.4g}")
    for name in SOURCES:
        ps = integrate(f, psd[name]) * 1e12
        print(f"jitter_{name}_ps = {ps:.4g}")
        print(f"share_{name}_pct = {100 * (ps / (jitter * 1e12)) ** 2:.3g}")
    print(f"jitter_ps = {jitter * 1e12:.4g}")
    print(f"csv = {os.path.abspath(argv[2])}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BudgetError as err:
        print(f"noise_budget: {err}", file=sys.stderr)
        sys.exit(1)
