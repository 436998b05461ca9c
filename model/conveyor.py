from dataclasses import dataclass
from functools import cached_property

import numpy as np
from numpy.polynomial import Polynomial

from model.data import ModelError

PORTS = ("y", "x", "z")


def log_interp(frequency, frequencies, values):
    """Complex or real values at a frequency, interpolated on a log frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < frequencies[0] * 0.999) or np.any(frequency > frequencies[-1] * 1.001):
        raise ModelError("%g Hz lies outside the characterised %g to %g Hz" % (
            np.min(frequency), frequencies[0], frequencies[-1]))
    axis = np.log(frequencies)
    where = np.log(frequency)
    if np.iscomplexobj(values):
        return np.interp(where, axis, values.real) + 1j * np.interp(where, axis, values.imag)
    return np.interp(where, axis, values)


@dataclass
class Conveyor:
    """One conveyor at its filter bias: Ix = (Vx - Vy)/Rx + Gx Vx, Iz = alpha (Vx - Vy)/Rx + Yz Vz, Iy = Yy Vy.

    Currents are counted into the ports. admittance[p][q] is the current into port p per volt on
    port q with the other two ports held, over frequencies.
    """

    name: str
    frequencies: np.ndarray
    admittance: dict
    sweep: np.ndarray = None            # Y minus X, V
    sweep_x: np.ndarray = None          # X current over the sweep, A
    sweep_z: np.ndarray = None          # Z current over the sweep, A
    noise_frequencies: np.ndarray = None
    noise: dict = None                  # xx, zz, xz power densities of the short-circuit port currents, A^2/Hz
    fit_window: float = 0.12            # V
    fit_degree: int = 9

    # SMALL SIGNAL
    def rx(self, f):
        return -1 / log_interp(f, self.frequencies, self.admittance["x"]["y"])

    def alpha(self, f):
        return log_interp(f, self.frequencies, self.admittance["z"]["y"] / self.admittance["x"]["y"])

    def x_admittance(self, f):
        """The X port's own admittance, beside the follower's 1/Rx: the X stage's output conductance and Cx."""
        return log_interp(f, self.frequencies, self.admittance["x"]["x"] + self.admittance["x"]["y"])

    def z_admittance(self, f):
        return log_interp(f, self.frequencies, self.admittance["z"]["z"])

    def y_admittance(self, f):
        return log_interp(f, self.frequencies, self.admittance["y"]["y"])

    def rz(self, f):
        return 1 / self.z_admittance(f).real

    def cz(self, f):
        return self.z_admittance(f).imag / (2 * np.pi * np.asarray(f))

    def cy(self, f):
        return self.y_admittance(f).imag / (2 * np.pi * np.asarray(f))

    def cx(self, f):
        return self.x_admittance(f).imag / (2 * np.pi * np.asarray(f))

    def reverse_error(self, f):
        """Largest of the terms that the port equations leave out, relative to 1/|Rx|."""
        leftover = [
            self.admittance["z"]["x"] + self.admittance["z"]["y"],
            self.admittance["x"]["z"],
            self.admittance["y"]["x"],
            self.admittance["y"]["z"],
        ]
        return max(float(np.max(np.abs(log_interp(f, self.frequencies, term) * self.rx(f)))) for term in leftover)

    # LARGE SIGNAL
    @cached_property
    def transfer(self):
        """Polynomials of X and Z current against Y minus X, fitted over +-fit_window around the operating point."""
        window, degree = self.fit_window, self.fit_degree
        if self.sweep is None:
            raise ModelError("%s has no DC sweep" % self.name)
        inside = np.abs(self.sweep) <= window + 1e-9
        if np.count_nonzero(inside) < 3 * degree or self.sweep[inside].min() > -0.9 * window \
                or self.sweep[inside].max() < 0.9 * window:
            raise ModelError("%s: the DC sweep does not cover +-%g V" % (self.name, window))
        fits = {}
        for port, current in (("x", self.sweep_x), ("z", self.sweep_z)):
            fit = Polynomial.fit(self.sweep[inside], current[inside], degree, domain=[-window, window])
            residual = np.max(np.abs(fit(self.sweep[inside]) - current[inside]))
            span = np.ptp(current[inside])
            if residual > 1e-3 * span:
                raise ModelError("%s: the %s-current fit misses by %.2g of its span" % (self.name, port, residual / span))
            fits[port] = fit.convert()
        return fits

    def cubic_ratio(self, port="x"):
        """Third-order over first-order coefficient of the port current in Y minus X, 1/V^2.

        A weak-inversion pair gives -1 / (3 (2 n UT)^2), about -62 at n = 1.4 and 27 C.
        """
        coefficients = self.transfer[port].coef
        return coefficients[3] / coefficients[1]

    # NOISE
    def noise_density(self, f):
        if self.noise is None:
            raise ModelError("%s has no noise densities" % self.name)
        return {key: log_interp(f, self.noise_frequencies, value) for key, value in self.noise.items()}


def admittance_from_drives(drives):
    """admittance[p][q] from one AC run per driven port q: drives[q][p] is the current into port p."""
    return {p: {q: drives[q][p] for q in PORTS} for p in PORTS}
