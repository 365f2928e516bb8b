import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23


def follower_gain(gm, gmb, gds, gl=0.0):
    return gm / (gm + gmb + gds + gl)


def follower_rout(gm, gmb, gds):
    return 1 / (gm + gmb + gds)


def follower_rout_approx(gm, gmb):
    return 1 / (gm + gmb)


def loaded_gain(gain, rout, rload):
    return gain * rload / (rload + rout)


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def fvf_short_circuit_gm(gm1, ro1, gm2):
    return gm1 * ro1 * gm2


def fvf_rout(gm1, ro1, ro3, gm2):
    return 1 / (gm1 * parallel(ro1, ro3) * gm2)


def fvf_pole_x(gds1, gds3, cx):
    return (gds1 + gds3) / (2 * math.pi * cx)


def fvf_pole_out(gm2, gm1, gds1, gds3, cout):
    # the loop lowers the output resistance, so the output pole sits at 1/(2 pi Rout Cout)
    return 1 / (2 * math.pi * fvf_rout(gm1, 1 / gds1, 1 / gds3, gm2) * cout)


def follower_lower_limit(vgs, vdsat_sink):
    return vgs + vdsat_sink


def fvf_window(vdd, vsg2, vsdsat1, vsdsat2):
    """The output levels (low, high) over which M1 and M2 both stay saturated."""
    return vdd - vsg2 + vsdsat1, vdd - vsdsat2


def fvf_x_floor(vdsat3):
    return vdsat3


@dataclass
class Fvf:
    """Small-signal values of the flipped voltage follower at one operating point, or arrays of them.

    Conductances in S, capacitances in F. M1 has its body at its source (out),
    M2 and M3 at their sources (vdd, vss). The noise densities are drain-current
    densities in A^2/Hz at the frequency of interest.
    """

    gm1: float
    gds1: float
    gm2: float
    gds2: float
    gds3: float
    cgs1: float = 0.0
    cgd1: float = 0.0
    cdb1: float = 0.0
    cgs2: float = 0.0
    cgd2: float = 0.0
    cdb2: float = 0.0
    cdd3: float = 0.0
    cc: float = 0.0
    gload: float = 1 / 2000
    cload: float = 1e-12
    rsource: float = 0.0
    noise: dict = field(default_factory=dict)

    def shape(self):
        values = [value for value in self.__dict__.values() if not isinstance(value, dict)]
        return np.broadcast(*values).shape

    def matrices(self, test=False):
        """Nodal conductance and capacitance matrices over x, out and in, with a leading batch shape.

        With test, M2's gate is driven by a separate source, which opens the local loop.
        """
        shape = self.shape()
        g = np.zeros(shape + (3, 3))
        c = np.zeros(shape + (3, 3))
        x, out, inp = 0, 1, 2

        def conductance(matrix, a, b, value):
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i is not None and j is not None:
                    matrix[..., i, j] += sign * value

        def transconductance(from_node, to_node, control_plus, control_minus, value):
            # value * (v(control_plus) - v(control_minus)) flows from from_node to to_node
            for node, sign in ((to_node, -1), (from_node, 1)):
                if node is None:
                    continue
                for control, control_sign in ((control_plus, 1), (control_minus, -1)):
                    if control is not None:
                        g[..., node, control] += sign * control_sign * value

        # m1: source out, drain x, gate in
        transconductance(out, x, out, inp, self.gm1)
        conductance(g, out, x, self.gds1)
        conductance(c, inp, out, self.cgs1)
        conductance(c, inp, x, self.cgd1)
        conductance(c, x, out, self.cdb1)

        # m2: source vdd, drain out, gate x
        if not test:
            transconductance(None, out, None, x, self.gm2)
        conductance(g, out, None, self.gds2)
        conductance(c, x, None, self.cgs2)
        conductance(c, x, out, self.cgd2)
        conductance(c, out, None, self.cdb2)

        # m3, compensation and load
        conductance(g, x, None, self.gds3)
        conductance(c, x, None, self.cdd3)
        conductance(c, x, out, self.cc)
        conductance(g, out, None, self.gload)
        conductance(c, out, None, self.cload)
        return g, c

    def response(self, frequency, vin=0.0, iout=0.0, vdd=0.0, vgate=0.0, drive=None):
        """Node voltages (x, out, in) with shape batch + (frequencies, 3).

        The sources are a voltage vin behind rsource, a current iout into out, a
        supply ripple vdd, a test voltage vgate on M2's gate (the loop opened
        there), or a vector drive of currents into (x, out) with the input held.
        """
        test = vgate != 0.0
        g, c = self.matrices(test)
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * math.pi * frequency
        y = g[..., None, :, :] + s[:, None, None] * c[..., None, :, :]
        rhs = np.zeros(y.shape[:-1], dtype=complex)
        x, out, inp = 0, 1, 2
        gm2, gds2, cdb2, cgs2 = (np.asarray(value)[..., None] for value in (self.gm2, self.gds2, self.cdb2, self.cgs2))
        rhs[..., out] += iout + (gm2 + gds2 + s * cdb2) * vdd - gm2 * vgate
        rhs[..., x] += s * cgs2 * vdd
        if drive is not None:
            rhs[..., :2] += np.asarray(drive, dtype=complex)

        rsource = np.asarray(self.rsource, dtype=float)
        if np.any(rsource > 0):
            gs = np.where(rsource > 0, 1 / np.where(rsource > 0, rsource, 1), 0)[..., None]
            y[..., inp, inp] += gs
            rhs[..., inp] += gs * vin
            return np.linalg.solve(y, rhs[..., None])[..., 0]

        # an ideal source: in is known, so its column moves to the right-hand side
        rhs2 = rhs[..., :2] - y[..., :2, inp] * vin
        solved = np.linalg.solve(y[..., :2, :2], rhs2[..., None])[..., 0]
        return np.concatenate([solved, np.full(solved.shape[:-1] + (1,), vin, dtype=complex)], axis=-1)

    def held(self):
        return Fvf(**{**self.__dict__, "rsource": 0.0})

    def gain(self, frequency):
        return self.response(frequency, vin=1.0)[..., 1]

    def rout(self, frequency):
        """The output impedance with the input held, the load conductance removed (as the testbench does)."""
        v = self.held().response(frequency, iout=1.0)[..., 1]
        return np.abs(1 / (1 / v - np.asarray(self.gload)[..., None]))

    def psrr_db(self, frequency):
        return -20 * np.log10(np.abs(self.held().response(frequency, vdd=1.0)[..., 1]))

    def loop_gain(self, frequency):
        """The return ratio of the local loop, broken at the gate of M2 with the input held."""
        return -self.held().response(frequency, vgate=1.0)[..., 0]

    def input_noise(self, frequency, temp=27.0):
        """Input-referred noise density in V/sqrt(Hz) from the drain-current noise of m1, m2, m3 and the load."""
        noise = dict(self.noise)
        noise.setdefault("load", 4 * BOLTZMANN * (temp + 273.15) * np.asarray(self.gload))
        held = self.held()
        gain = np.abs(held.gain(frequency))
        # each source as a current into x and out; m1's flows from out to x
        drives = {"m1": (1, -1), "m2": (0, 1), "m3": (1, 0), "load": (0, 1)}
        total = 0.0
        for name, density in noise.items():
            v = held.response(frequency, drive=drives[name])[..., 1]
            total = total + np.abs(v) ** 2 * np.asarray(density)[..., None]
        return np.sqrt(total) / gain


def _crossing(frequency, values, level):
    """Log-interpolated first frequency along the last axis where values fall below level; inf where none."""
    level = np.asarray(level, dtype=float)
    below = values < level[..., None]
    found = below.any(axis=-1)
    k = np.where(found, below.argmax(axis=-1), 1)
    k = np.maximum(k, 1)
    take = lambda array, index: np.take_along_axis(array, index[..., None], axis=-1)[..., 0]
    v0, v1 = take(values, k - 1), take(values, k)
    f0, f1 = np.log(frequency[k - 1]), np.log(frequency[k])
    level = np.broadcast_to(level, v0.shape)
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(v0 != v1, (np.log(v0) - np.log(level)) / (np.log(v0) - np.log(v1)), 0.0)
    return np.where(found, np.exp(f0 + fraction * (f1 - f0)), np.inf), k, fraction


def bandwidth(frequency, gain):
    """The first frequency where |gain| falls 3 dB below its value at frequency[0]."""
    magnitude = np.abs(gain)
    result, _, _ = _crossing(frequency, magnitude, magnitude[..., 0] / math.sqrt(2))
    return result


def peaking(gain):
    """|H|max/|H(f0)| as a ratio, with f0 the first frequency."""
    magnitude = np.abs(gain)
    return magnitude.max(axis=-1) / magnitude[..., 0]


def phase_margin(frequency, loop):
    """Degrees of phase margin at the first unity crossing of the loop gain, and that frequency; nan without one."""
    magnitude = np.abs(loop)
    crossing, k, fraction = _crossing(frequency, magnitude, 1.0)
    phase = np.unwrap(np.angle(loop), axis=-1)
    take = lambda array, index: np.take_along_axis(array, index[..., None], axis=-1)[..., 0]
    at = take(phase, k - 1) + fraction * (take(phase, k) - take(phase, k - 1))
    valid = (magnitude[..., 0] >= 1) & np.isfinite(crossing)
    return np.where(valid, 180 + np.degrees(at), np.nan), np.where(valid, crossing, np.nan)


def degenerated_gm(gm, gds, degeneration):
    """Short-circuit transconductance of a stage with an impedance in its source, its own r_o included."""
    return gm / (1 + gm * degeneration + gds * degeneration)


def degenerated_rout(gm, gds, degeneration):
    return (1 + gm * degeneration) / gds + degeneration


def vga_setting_gain(gm, ro_pair, ro_sink, ro_tail, r_load, degeneration):
    """Low-frequency gain of one half circuit of the vga at a setting: degeneration is (R_S + R_on)/2, with
    the tail's r_o across it, and the output sees R_L, the sink and the degenerated pair in parallel."""
    source = parallel(degeneration, ro_tail)
    r_eff = parallel(r_load, ro_sink, degenerated_rout(gm, 1 / ro_pair, source))
    return degenerated_gm(gm, 1 / ro_pair, source) * r_eff


def vga_input_capacitance(cgs, cgd, gm, degeneration, gain):
    """Each input at a setting: C_gs bootstrapped by the degeneration, C_gd multiplied by the stage gain."""
    return cgs / (1 + gm * degeneration) + cgd * (1 + gain)
