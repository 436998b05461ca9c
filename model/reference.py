from dataclasses import dataclass

import numpy as np

from model.data import ModelError


@dataclass
class ReferenceTransfer:
    """VREF of the bias block alone while VMID carries a tone, one run a peak amplitude of VMID.

    vref[order] and pin_current[order] hold the harmonic phasors of VREF and of the current into the
    VMID pin at each amplitude, turned so that VMID's fundamental has zero phase. VREF carries the
    capacitance of its next stage (load) in the runs.
    """

    frequency: float
    amplitudes: np.ndarray      # VMID peak, V, rising
    vref: dict                  # order -> V, one an amplitude
    pin_current: dict           # order -> A, one an amplitude
    load: float = 0.0           # F

    def __post_init__(self):
        self.amplitudes = np.asarray(self.amplitudes, dtype=float)
        if len(self.amplitudes) < 2 or self.amplitudes[0] <= 0 or np.any(np.diff(self.amplitudes) <= 0):
            raise ModelError("the VREF runs need at least two rising VMID amplitudes")
        if 1 not in self.vref:
            raise ModelError("the VREF runs carry no fundamental")
        for table in (self.vref, self.pin_current):
            for order, values in table.items():
                values = np.asarray(values)
                if values.shape != self.amplitudes.shape or not np.all(np.isfinite(values)):
                    raise ModelError("the VREF runs give %d finite values of order %d for %d amplitudes" % (
                        np.count_nonzero(np.isfinite(values)), order, len(self.amplitudes)))

    def gain(self):
        """VREF's fundamental over VMID's at each amplitude."""
        return np.asarray(self.vref[1]) / self.amplitudes


def describe(amplitudes, values, amplitude, order):
    """A harmonic at one VMID amplitude from its values at the runs' amplitudes.

    Between two runs the magnitude follows a power law and the phase a straight line in log
    amplitude. Below the smallest run the first power law goes on, its exponent held between 1
    and the order.
    """
    largest = amplitudes[-1]
    if amplitude > largest * (1 + 1e-9):
        raise ModelError("VMID swings %.3g mV, beyond the %.3g mV of the VREF runs" % (1e3 * amplitude, 1e3 * largest))
    if amplitude <= 0:
        return 0j
    values = np.asarray(values, dtype=complex)
    magnitude = np.abs(values)
    if not np.any(magnitude):
        return 0j
    if np.any(magnitude == 0):
        raise ModelError("a harmonic of order %d is exactly zero in some of the VREF runs" % order)
    axis = np.log(amplitudes)
    level = np.log(magnitude)
    phase = np.unwrap(np.angle(values))
    where = np.log(amplitude)
    if where < axis[0]:
        exponent = np.clip((level[1] - level[0]) / (axis[1] - axis[0]), 1.0, float(order))
        return values[0] * np.exp(exponent * (where - axis[0]))
    return np.exp(np.interp(where, axis, level) + 1j * np.interp(where, axis, phase))
