"""Read access and bit-failure model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

VREF_DROP = 0.15
WRITE_LIMIT_NS = 3.0
COLUMN_CELLS = 16
SMALLEST_INPUT = 1e-3


@dataclass
class Parameters:
    """Block figures at one corner, in volts, amperes, farads and nanoseconds."""
    t_control: float
    t_sense: float
    t_wl: float
    c_bl: float
    c_couple: float
    i_read: float
    sigma_i_read: float
    i_off: float
    offset: float
    sigma_offset: float
    read_0: dict
    read_1: dict
    write_margin: float
    sigma_write: float
    disturb_margin: float
    sigma_disturb: float


def fit_resolution(inputs, times):
    """Latch resolution t = a + tau ln(1 V / v), fitted over the simulated inputs."""
    inputs, times = np.asarray(inputs, dtype=float), np.asarray(times, dtype=float)
    tau, offset = np.polyfit(np.log(1.0 / inputs), times, 1)
    return offset, tau


def resolution(fit, v):
    offset, tau = fit
    return offset + tau * math.log(1.0 / max(v, SMALLEST_INPUT))


def one_sigma(deltas, pairs=1):
    """Sigma of a figure from its shifts under one sigma of each device; a matched pair counts twice."""
    return math.sqrt(pairs * sum(delta * delta for delta in deltas))


def interpolate(x, points, values):
    order = np.argsort(points)
    return float(np.interp(x, np.asarray(points)[order], np.asarray(values)[order]))


class Model:
    """Read access and failure of one corner.

    read_0 and read_1 hold the sense amplifier's block runs: the cell current or the bitline droop
    of each run, the input sampled at sae, the resolution time and the output delay.
    """

    def __init__(self, p):
        self.p = p
        self.vdd = p.read_0["vdd"]

        # bitline swing from the word line to sae
        self.window = p.t_sense - p.t_wl
        self.swing_0 = self.swing(p.i_read)

        # droop of a 1-bitline: unselected 0-cells leak from the clock edge, both neighbours fall
        leak = (COLUMN_CELLS - 1) * p.i_off * (p.t_control + p.t_sense) * 1e-9 / p.c_bl
        self.droop_1 = leak + 2 * p.c_couple / p.c_bl * self.swing_0

        # input margins against the sense threshold
        self.margin_0 = self.sampled_0(p.i_read) + p.offset
        self.margin_1 = self.sampled_1(VREF_DROP - self.droop_1) - p.offset
        self.fit_0 = fit_resolution(p.read_0["input"], p.read_0["resolve"])
        self.fit_1 = fit_resolution(p.read_1["input"], p.read_1["resolve"])

        # current mismatch moves the read-0 input through the bitline's fall
        step = 0.05 * p.i_read
        gain = (self.sampled_0(p.i_read + step) - self.sampled_0(p.i_read - step)) / (2 * step)
        self.sigma_0 = math.hypot(p.sigma_offset, gain * p.sigma_i_read)
        self.sigma_1 = p.sigma_offset

    def swing(self, current):
        """A 0-cell discharges the bitline for the window; the bitline stops at ground."""
        return min(current * self.window * 1e-9 / self.p.c_bl, self.vdd)

    def sampled_0(self, current):
        """Input at sae of a read 0 at this cell current.

        The sampling switch lags a falling bitline, so the input pair sees less than the swing, and
        a bitline that reached ground early has had longer to pull its sampled gate down.
        """
        return interpolate(current, self.p.read_0["current"], self.p.read_0["input"])

    def sampled_1(self, applied):
        return interpolate(applied, self.p.read_1["applied"], self.p.read_1["input"])

    def access(self):
        """Clock to dout: control, sense delay, resolution at the input present at sae, output."""
        read_0 = resolution(self.fit_0, self.margin_0) + self.p.read_0["output"]
        read_1 = resolution(self.fit_1, self.margin_1) + self.p.read_1["output"]
        return self.p.t_control + self.p.t_sense + max(read_0, read_1)

    def read_margin_sigmas(self):
        return min(self.margin_0 / self.sigma_0, self.margin_1 / self.sigma_1)

    def failures(self):
        """Gaussian tail of each margin: a slow bitline is a read error, a slow write-1 a write error."""
        return {"read_0": norm.sf(self.margin_0 / self.sigma_0),
                "read_1": norm.sf(self.margin_1 / self.sigma_1),
                "write_1": norm.sf(self.p.write_margin / self.p.sigma_write),
                "disturb": norm.sf(self.p.disturb_margin / self.p.sigma_disturb)}

    def bit_failure(self):
        """Union bound over the ways one bit can fail."""
        return sum(self.failures().values())


def tail_check(nominal, one, shifted):
    """Margins that the linear model predicts at k sigma of one device, against the simulated ones.

    nominal and one are the margins with the device at 0 and 1 sigma; shifted maps k to the simulated margin.
    """
    slope = one - nominal
    return [(k, nominal + k * slope, margin) for k, margin in sorted(shifted.items())]
