"""RF network of the DOMAS front end"""
import numpy as np
import skrf

Z0 = 50.0
NODES = ("ANT", "COM", "TX", "RX")
PORTS = ("ANT", "TX", "RX")


def omega(freq):
    return 2 * np.pi * np.asarray(freq, dtype=float)


def admittance(conductance, capacitance, freq):
    """Conductance in parallel with a capacitance, Y = G + j w C."""
    return conductance + 1j * omega(freq) * capacitance


def coil_impedance(inductance, resistance, freq):
    """Series inductance and resistance, Z = R + j w L."""
    return resistance + 1j * omega(freq) * inductance


def coil_resistance(inductance, quality=15.0, centre=2.42e9):
    """Series resistance of spice/coil.spice, R = 2 pi f0 L / Q."""
    return 2 * np.pi * centre * inductance / quality


class Circuit:
    """Nodal admittance matrix over a band, elements stamped between named nodes."""

    def __init__(self, freq, nodes=NODES):
        self.freq = np.atleast_1d(np.asarray(freq, dtype=float))
        self.nodes = list(nodes)
        self.matrix = np.zeros((len(self.freq), len(nodes), len(nodes)), dtype=complex)

    def index(self, node):
        return self.nodes.index(node)

    def shunt(self, node, y):
        i = self.index(node)
        self.matrix[:, i, i] += y

    def series(self, first, second, y):
        i, j = self.index(first), self.index(second)
        self.matrix[:, i, i] += y
        self.matrix[:, j, j] += y
        self.matrix[:, i, j] -= y
        self.matrix[:, j, i] -= y

    def port_admittance(self, ports=PORTS):
        """Y matrix at the ports, the other nodes eliminated (Kron reduction)."""
        kept = [self.index(p) for p in ports]
        inner = [i for i in range(len(self.nodes)) if i not in kept]
        y = self.matrix
        if not inner:
            return y[:, kept][:, :, kept]
        ykk = y[:, kept][:, :, kept]
        yki = y[:, kept][:, :, inner]
        yik = y[:, inner][:, :, kept]
        yii = y[:, inner][:, :, inner]
        return ykk - yki @ np.linalg.solve(yii, yik)

    def network(self, ports=PORTS, z0=Z0):
        """scikit-rf network of the ports, each of impedance z0."""
        y = self.port_admittance(ports)
        s = skrf.network.y2s(y, z0=z0)
        frequency = skrf.Frequency.from_f(self.freq, unit="hz")
        return skrf.Network(frequency=frequency, s=s, z0=z0, name="domas")

    def drive(self, port, loads, z0=Z0):
        """Node voltages for a 1 V open-circuit source of impedance z0 at port,
        every port in loads terminated in z0."""
        y = self.matrix.copy()
        for node in set(loads) | {port}:
            i = self.index(node)
            y[:, i, i] += 1 / z0
        current = np.zeros((len(self.freq), len(self.nodes)), dtype=complex)
        current[:, self.index(port)] = 1 / z0
        volts = np.linalg.solve(y, current[..., None])[..., 0]
        return {node: volts[:, i] for i, node in enumerate(self.nodes)}


def front_end(params, state, freq):
    """Circuit of ANT, coil, COM and the two arms for one state of one rail level.

    params is one rail level of the parameter file (model.params.rail), state is
    "receive" or "transmit"."""
    circuit = Circuit(freq)
    f = circuit.freq

    # antenna end of the pi: ESD, C1 and the pad
    esd = params["esd"]
    circuit.shunt("ANT", admittance(esd["g_s"], esd["c_f"] + params["pad_f"], f))

    # match coil
    coil = params["coil"]
    circuit.series("ANT", "COM", 1 / coil_impedance(coil["l_h"], coil["r_ohm"], f))

    # switch: every branch of its three-port admittance at the model frequency
    switch = params["switch"][state]
    for node in ("COM", "TX", "RX"):
        element = switch["at_" + node.lower()]
        circuit.shunt(node, admittance(element["g_s"], element["c_f"], f))
    for name, first, second in (("series_tx", "COM", "TX"), ("series_rx", "COM", "RX"),
                                ("tx_rx", "TX", "RX")):
        element = switch[name]
        circuit.series(first, second, admittance(element["g_s"], element["c_f"], f))
    return circuit
