from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from model.conveyor import log_interp
from model.data import ModelError
from model.measure import band_rms, centre_and_q

BOLTZMANN = 1.380649e-23

# Nodes: the tank T (the input IN), the integrator node A, VMID, VREF and the output OUT.
T, A, MID, REF, OUT = range(5)
NODES = 5

# Ports of each conveyor in the filter (Y, X, Z).
CONNECTIONS = {
    "ccii1": (REF, T, A),
    "ccii2": (A, MID, T),
    "ccii3": (REF, T, OUT),
}


@dataclass
class Filter:
    conveyors: dict
    c1: float                   # C1 with the drawn wiring of node A, F
    c2: float                   # C2 with the source capacitance and the drawn wiring of T, F
    r_source: float
    r_mid: float
    r_load: float
    c_load: float
    temperature: float          # C
    bias_frequencies: np.ndarray
    bias_admittance: dict       # VMID and VREF pins of the bias block, held: bias_admittance[p][q]
    bias_noise_frequencies: np.ndarray = None
    bias_noise: dict = None     # mm, rr, mr power densities of the held pins' short-circuit currents
    wiring: dict = field(default_factory=dict)   # node -> further capacitance to ground, F

    # ARCHITECTURE EQUATIONS
    def inductance(self, f):
        """L = C1 Rx1 (Rx2 + R_MID) / (alpha1 alpha2), complex."""
        ccii1, ccii2 = self.conveyors["ccii1"], self.conveyors["ccii2"]
        return self.node_a_capacitance(f) * ccii1.rx(f) * (ccii2.rx(f) + self.r_mid) / (ccii1.alpha(f) * ccii2.alpha(f))

    def node_a_capacitance(self, f):
        """C1, the Z1 and Y2 ports and the drawn wiring of A."""
        return self.c1 + self.conveyors["ccii1"].cz(f) + self.conveyors["ccii2"].cy(f) + self.wiring.get(A, 0.0)

    def tank_capacitance(self, f):
        """C2 with the source's capacitance and every port on T."""
        conveyors = self.conveyors
        return (self.c2 + conveyors["ccii1"].cx(f) + conveyors["ccii2"].cz(f) + conveyors["ccii3"].cx(f)
                + self.wiring.get(T, 0.0))

    def integrator_loss(self, f):
        """Req1 = w0^2 C1^2 Rx1 (Rx2 + R_MID) Rz1, the loss of node A seen at T."""
        ccii1, ccii2 = self.conveyors["ccii1"], self.conveyors["ccii2"]
        w = 2 * np.pi * f
        return w ** 2 * self.node_a_capacitance(f) ** 2 * ccii1.rx(f).real * (ccii2.rx(f).real + self.r_mid) * ccii1.rz(f)

    def excess_phase(self, f):
        """phi from the phases of Rx1, Rx2 + R_MID, alpha1 and alpha2: positive lowers 1/Q."""
        ccii1, ccii2 = self.conveyors["ccii1"], self.conveyors["ccii2"]
        return float(np.angle(ccii1.rx(f)) + np.angle(ccii2.rx(f) + self.r_mid)
                     - np.angle(ccii1.alpha(f)) - np.angle(ccii2.alpha(f)))

    def centre_estimate(self):
        """f0 = 1 / (2 pi sqrt(L C2)), iterated because L and C2 are taken at f0."""
        f = 40e3
        for _ in range(20):
            f = 1 / (2 * np.pi * np.sqrt(self.inductance(f).real * self.tank_capacitance(f)))
        return float(f)

    def inverse_q_terms(self, f):
        """The terms of 1/Q = w0 L (1/Rx1 + 1/Rx3 + 1/R_S + 1/Rz2 + 1/Req1 + Gx) - phi at f."""
        conveyors = self.conveyors
        scale = 2 * np.pi * f * self.inductance(f).real
        return {
            "rx1": scale * (1 / conveyors["ccii1"].rx(f)).real,
            "rx3": scale * (1 / conveyors["ccii3"].rx(f)).real,
            "source": scale / self.r_source,
            "rz2": scale / conveyors["ccii2"].rz(f),
            "req1": scale / self.integrator_loss(f),
            "x_ports": scale * (conveyors["ccii1"].x_admittance(f) + conveyors["ccii3"].x_admittance(f)).real,
            "phi": -self.excess_phase(f),
        }

    # NETWORK
    def matrix(self, f):
        """Nodal admittance of T, A, VMID, VREF and OUT: the tank solved together with VMID."""
        s = 2j * np.pi * f
        g = np.zeros((NODES, NODES), dtype=complex)
        for name, (y, x, z) in CONNECTIONS.items():
            conveyor = self.conveyors[name]
            follower = 1 / conveyor.rx(f)
            alpha = conveyor.alpha(f)
            g[x, x] += follower + conveyor.x_admittance(f)
            g[x, y] -= follower
            g[z, x] += alpha * follower
            g[z, y] -= alpha * follower
            g[z, z] += conveyor.z_admittance(f)
            g[y, y] += conveyor.y_admittance(f)
        g[T, T] += s * self.c2
        g[A, A] += s * self.c1
        for node, capacitance in self.wiring.items():
            g[node, node] += s * capacitance
        self.branch(g, T, MID, 1 / self.r_source)
        self.branch(g, OUT, MID, 1 / self.r_load + s * self.c_load)
        g[MID, MID] += 1 / self.r_mid
        pins = (MID, REF)
        for p, p_node in zip(("m", "r"), pins):
            for q, q_node in zip(("m", "r"), pins):
                g[p_node, q_node] += log_interp(f, self.bias_frequencies, self.bias_admittance[p][q])
        return g

    @staticmethod
    def branch(g, first, second, admittance):
        g[first, first] += admittance
        g[second, second] += admittance
        g[first, second] -= admittance
        g[second, first] -= admittance

    def output_row(self, f):
        """Output current (through the load, OUT to VMID) per node voltage."""
        row = np.zeros(NODES, dtype=complex)
        load = 1 / self.r_load + 2j * np.pi * f * self.c_load
        row[OUT] = load
        row[MID] = -load
        return row

    def solve(self, f, injection):
        return np.linalg.solve(self.matrix(f), injection)

    def input_vector(self, amplitude=1.0):
        """The input source runs from VMID into IN, so its current returns through VMID."""
        injection = np.zeros(NODES, dtype=complex)
        injection[T] = amplitude
        injection[MID] = -amplitude
        return injection

    def gain(self, frequencies):
        return np.array([self.output_row(f) @ self.solve(f, self.input_vector()) for f in frequencies])

    def centre_and_q(self, frequencies):
        return centre_and_q(frequencies, self.gain(frequencies))

    def tank_admittance(self, f):
        """Input current over the tank voltage, with VMID, VREF, A and OUT solved."""
        return 1 / self.solve(f, self.input_vector())[T]

    # NOISE
    def noise_sources(self, f):
        """(incidence, incidence, cross density, density, density) of each pair of correlated currents."""
        kelvin = self.temperature + 273.15
        sources = []
        for name, (y, x, z) in CONNECTIONS.items():
            density = self.conveyors[name].noise_density(f)
            sources.append((unit(x), unit(z), density["xx"], density["zz"], density["xz"]))
        thermal_source = 4 * BOLTZMANN * kelvin / self.r_source
        sources.append((unit(T) - unit(MID), None, thermal_source, 0.0, 0.0))
        sources.append((unit(MID), None, 4 * BOLTZMANN * kelvin / self.r_mid, 0.0, 0.0))
        if self.bias_noise is not None:
            density = {key: log_interp(f, self.bias_noise_frequencies, value) for key, value in self.bias_noise.items()}
            sources.append((unit(MID), unit(REF), density["mm"], density["rr"], density["mr"]))
        return sources

    def output_noise_density(self, f):
        """Output current density, A^2/Hz, from every source through the solved network."""
        # One adjoint solve gives the output's transfer from a current at any node.
        transfer = np.linalg.solve(self.matrix(f).T, self.output_row(f))
        total = 0.0
        for first, second, density_first, density_second, cross in self.noise_sources(f):
            h_first = transfer @ first
            total += abs(h_first) ** 2 * density_first
            if second is not None:
                h_second = transfer @ second
                total += abs(h_second) ** 2 * density_second + 2 * (h_first * np.conj(h_second)).real * cross
        return float(total)

    def output_noise(self, frequencies):
        return band_rms(frequencies, [self.output_noise_density(f) for f in frequencies])

    # DISTORTION
    def distortion(self, amplitude, f, orders=(2, 3, 4, 5), points=256):
        """Output harmonics over the fundamental for a tone of this peak amplitude at the input.

        The fundamental is solved on the linear network. Each conveyor's X and Z currents beyond
        their linear part, from its DC transfer, are injected at the harmonic frequencies and solved
        again (first order in the nonlinear currents).
        """
        voltages = self.solve(f, self.input_vector(amplitude))
        fundamental = abs(self.output_row(f) @ voltages)
        phase = 2 * np.pi * np.arange(points) / points
        injections = {order: np.zeros(NODES, dtype=complex) for order in orders}
        for name, (y, x, z) in CONNECTIONS.items():
            drive = voltages[y] - voltages[x]
            control = (drive * np.exp(1j * phase)).real
            conveyor = self.conveyors[name]
            for port, node in (("x", x), ("z", z)):
                fit = conveyor.transfer[port]
                if np.max(np.abs(control)) > conveyor.fit_window:
                    raise ModelError("%s swings %.0f mV, beyond its DC sweep" % (name, 1e3 * np.max(np.abs(control))))
                slope = fit.deriv()(0.0)
                excess = fit(control) - fit(0.0) - slope * control
                spectrum = np.fft.fft(excess) / points * 2
                for order in orders:
                    # The port current leaves its node.
                    injections[order][node] -= spectrum[order]
        return {order: abs(self.output_row(order * f) @ self.solve(order * f, injections[order])) / fundamental
                for order in orders}

    def thd(self, amplitude, f):
        return float(np.sqrt(sum(value ** 2 for value in self.distortion(amplitude, f).values())))

    def reach(self, f):
        """Largest input peak amplitude whose conveyor swings stay inside their DC sweeps."""
        voltages = self.solve(f, self.input_vector())
        return min(conveyor.fit_window / abs(voltages[CONNECTIONS[name][0]] - voltages[CONNECTIONS[name][1]])
                   for name, conveyor in self.conveyors.items())

    def amplitude_at_thd(self, f, limit=0.01, low=0.1e-9):
        """Input peak amplitude at which the THD reaches the limit."""
        high = self.reach(f)
        if self.thd(high, f) < limit:
            raise ModelError("THD stays below %g up to %.3g A, the reach of the DC sweeps" % (limit, high))
        return brentq(lambda amplitude: self.thd(amplitude, f) - limit, low, high, xtol=1e-12)


def unit(node):
    vector = np.zeros(NODES, dtype=complex)
    # A port current leaves its node, which the sign of a noise current does not change.
    vector[node] = 1.0
    return vector
