from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from model import netlist
from model.conveyor import log_interp
from model.data import ModelError
from model.measure import band_rms, centre_and_q
from model.reference import ReferenceTransfer, describe

BOLTZMANN = 1.380649e-23

# Nodes: the tank T (the input IN), the integrator node A, VMID, VREF and the output OUT.
T, A, MID, REF, OUT = range(5)
NODES = 5

# Pins of the bias block and of the self-tuning blocks as model nodes.
PIN_NODE = {"t": T, "m": MID, "r": REF}

# Nets of bandpass that are model nodes. The mute switches, on, join Z3 to OUT.
NODE_OF_NET = {"IN": T, "XGYRATOR.A": A, "VMID": MID, "VREF": REF, "OUT": OUT}


def connections():
    """Ports of each conveyor in the filter as model nodes (Y, X, Z), from the netlists."""
    joined = netlist.unmuted()
    found = {}
    for name, (_, pins) in netlist.conveyors().items():
        nodes = []
        for port in "YXZ":
            net = joined.get(pins[port], pins[port])
            if net not in NODE_OF_NET:
                raise ModelError("%s's %s port is on %s, which the model has no node for" % (name, port, net))
            nodes.append(NODE_OF_NET[net])
        found[name] = tuple(nodes)
    return found


CONNECTIONS = connections()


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
    blocks_frequencies: np.ndarray = None
    blocks_admittance: dict = None  # cal source and comparator on T, VMID and VREF, held: blocks_admittance[p][q]
    reference: ReferenceTransfer = None

    # ARCHITECTURE EQUATIONS
    def inductance(self, f):
        """L = C1 Rx1 (Rx2 + R_MID) / (alpha1 alpha2), complex."""
        ccii1, ccii2 = self.conveyors["ccii1"], self.conveyors["ccii2"]
        return self.node_a_capacitance(f) * ccii1.rx(f) * (ccii2.rx(f) + self.r_mid) / (ccii1.alpha(f) * ccii2.alpha(f))

    def node_a_capacitance(self, f):
        """C1, the Z1 and Y2 ports and the drawn wiring of A."""
        return self.c1 + self.conveyors["ccii1"].cz(f) + self.conveyors["ccii2"].cy(f) + self.wiring.get(A, 0.0)

    def tank_capacitance(self, f):
        """C2 with the source's capacitance, every port on T and the self-tuning blocks."""
        conveyors = self.conveyors
        return (self.c2 + conveyors["ccii1"].cx(f) + conveyors["ccii2"].cz(f) + conveyors["ccii3"].cx(f)
                + self.wiring.get(T, 0.0) + self.blocks_tank_admittance(f).imag / (2 * np.pi * f))

    def blocks_tank_admittance(self, f):
        """What the cal source and the comparator add to T, with VMID and VREF held."""
        if self.blocks_admittance is None:
            return 0j
        return complex(log_interp(f, self.blocks_frequencies, self.blocks_admittance["t"]["t"]))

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
            "blocks": scale * self.blocks_tank_admittance(f).real,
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
        for p in self.bias_admittance:
            for q in self.bias_admittance[p]:
                g[PIN_NODE[p], PIN_NODE[q]] += log_interp(f, self.bias_frequencies, self.bias_admittance[p][q])
        if self.blocks_admittance is not None:
            for p in self.blocks_admittance:
                for q in self.blocks_admittance[p]:
                    admittance = self.blocks_admittance[p][q]
                    g[PIN_NODE[p], PIN_NODE[q]] += log_interp(f, self.blocks_frequencies, admittance)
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
    def distortion(self, amplitude, f, orders=(2, 3, 4, 5)):
        """Output harmonics over the fundamental for a tone of this peak amplitude at the input."""
        fundamental = abs(self.output_row(f) @ self.solve(f, self.input_vector(amplitude)))
        harmonics = self.harmonic_voltages(amplitude, f, orders)
        return {order: abs(self.output_row(order * f) @ harmonics[order]) / fundamental for order in orders}

    def harmonic_voltages(self, amplitude, f, orders=(2, 3, 4, 5), points=256):
        """Node voltages at each harmonic for a tone of this peak amplitude at the input.

        The fundamental is solved on the linear network. Each conveyor's X and Z currents beyond
        their linear part, from its DC transfer, and the bias block's beyond its two-port, from its
        runs at VMID's swing, are injected at the harmonic frequencies and solved again (first order
        in the nonlinear currents).
        """
        voltages = self.solve(f, self.input_vector(amplitude))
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
        if self.reference is not None:
            self.check_reference_frequency(f)
            vmid = voltages[MID]
            for order in orders:
                turn = (vmid / abs(vmid)) ** order
                for node, excess in zip((REF, MID), self.reference_excess(order)):
                    injections[order][node] += turn * describe(self.reference.amplitudes, excess, abs(vmid), order)
        return {order: self.solve(order * f, injections[order]) for order in orders}

    def thd(self, amplitude, f):
        return float(np.sqrt(sum(value ** 2 for value in self.distortion(amplitude, f).values())))

    def reach(self, f):
        """Largest input peak amplitude whose swings stay inside the conveyors' DC sweeps and the VREF runs."""
        voltages = self.solve(f, self.input_vector())
        reach = min(conveyor.fit_window / abs(voltages[CONNECTIONS[name][0]] - voltages[CONNECTIONS[name][1]])
                    for name, conveyor in self.conveyors.items())
        if self.reference is not None:
            reach = min(reach, self.reference.amplitudes[-1] / abs(voltages[MID]))
        return reach

    # VREF
    def reference_excess(self, order):
        """Excess currents of the bias block at one harmonic, into VREF and into VMID, one a run.

        In the runs VMID is held at the harmonic, so VREF's harmonic is the excess current over the
        bias block's own admittance and the load: J_ref = (Y_rr + s C_load) V_ref. The excess current
        into VMID is what the pin gives up beyond its two-port: J_mid = Y_mr V_ref - I_pin.
        """
        f = order * self.reference.frequency
        y_rr = log_interp(f, self.bias_frequencies, self.bias_admittance["r"]["r"])
        y_mr = log_interp(f, self.bias_frequencies, self.bias_admittance["m"]["r"])
        vref = np.asarray(self.reference.vref[order])
        if order not in self.reference.pin_current:
            raise ModelError("the VREF runs carry no VMID pin current of order %d" % order)
        into_ref = (y_rr + 2j * np.pi * f * self.reference.load) * vref
        into_mid = y_mr * vref - np.asarray(self.reference.pin_current[order])
        return into_ref, into_mid

    def reference_small_signal_gain(self, f):
        """VREF over VMID from the bias block's two-port with the load of the VREF runs."""
        y_rr = log_interp(f, self.bias_frequencies, self.bias_admittance["r"]["r"])
        y_rm = log_interp(f, self.bias_frequencies, self.bias_admittance["r"]["m"])
        return complex(-y_rm / (y_rr + 2j * np.pi * f * self.reference.load))

    def reference_load(self, f):
        """Capacitance on VREF beyond the bias block: the Y ports, the wiring and the self-tuning blocks."""
        load = sum(self.conveyors[name].cy(f) for name, (y, _, _) in CONNECTIONS.items() if y == REF)
        if self.blocks_admittance is not None:
            load += log_interp(f, self.blocks_frequencies, self.blocks_admittance["r"]["r"]).imag / (2 * np.pi * f)
        return float(load + self.wiring.get(REF, 0.0))

    def check_reference_frequency(self, f):
        if abs(f / self.reference.frequency - 1) > 0.01:
            raise ModelError("the VREF runs are at %.4g kHz, not at %.4g kHz" % (
                self.reference.frequency / 1e3, f / 1e3))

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
