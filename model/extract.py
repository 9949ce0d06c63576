"""Model parameters from the block decks"""
import numpy as np
import skrf

from model.network import Z0, omega

SWITCH_PORTS = ("com", "tx", "rx")
FOLLOW_NODES = ("tx", "com", "rx", "xsw.tx_shunt_gate", "xsw.tx_shunt_well",
                "xsw.rx_series_gate", "xsw.rx_series_well")


def element(y, freq):
    """Admittance at freq as a conductance and a parallel capacitance."""
    return {"g_s": float(np.real(y)), "c_f": float(np.imag(y) / omega(freq))}


def switch_elements(s, freq):
    """Branches of the switch's three-port admittance (COM, TX, RX): each row sum
    is the admittance from a port to ground, -Y_ij the branch between ports."""
    y = skrf.network.s2y(s[None, :, :], z0=Z0)[0]
    out = {}
    for i, port in enumerate(SWITCH_PORTS):
        out["at_" + port] = element(y[i].sum(), freq)
    for name, i, j in (("series_tx", 0, 1), ("series_rx", 0, 2), ("tx_rx", 1, 2)):
        out[name] = element(-(y[i, j] + y[j, i]) / 2, freq)
    return out


def follow_ratio(node, drain, source):
    """Follow ratio k of an inner node, taken so that (1 - k) Vpk is the exact
    amplitude of the node-to-drain voltage for a drain swing Vpk."""
    return float(1 - abs(1 - (node - source) / (drain - source)))


def follow_ratios(volts):
    return {
        "tx_shunt": {"k_gate": follow_ratio(volts["xsw.tx_shunt_gate"], volts["tx"], 0),
                     "k_body": follow_ratio(volts["xsw.tx_shunt_well"], volts["tx"], 0)},
        "rx_series": {"k_gate": follow_ratio(volts["xsw.rx_series_gate"], volts["com"], volts["rx"]),
                      "k_body": follow_ratio(volts["xsw.rx_series_well"], volts["com"], volts["rx"])},
    }
