"""Model parameters from the block decks"""
import numpy as np
import skrf

from model.network import Z0, omega

SWITCH_PORTS = ("com", "tx", "rx")

# off stacks in transmit: swinging end, middle node and quiet end (None for VSS)
OFF_STACKS = {
    "tx_shunt": ("tx", "xsw.tx_shunt_mid", None),
    "rx_series": ("com", "xsw.rx_series_mid", "rx"),
}
FOLLOW_NODES = ("tx", "com", "rx") + tuple(
    node for stack, (_, middle, _) in OFF_STACKS.items()
    for node in [middle] + [f"xsw.{stack}_{device}_{part}" for device in ("top", "bot") for part in ("gate", "well")])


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


def stack_follow(volts, stack):
    """Share of one off stack's swing held by its bottom device, at the quiet end, and
    the follow ratios of each device against its own two terminals."""
    top, middle, quiet = OFF_STACKS[stack]
    low = volts[quiet] if quiet else 0
    across = volts[top] - low
    out = {"share_bot": float(abs(volts[middle] - low) / abs(across))}
    for device, drain, source in (("top", volts[top], volts[middle]), ("bot", volts[middle], low)):
        prefix = f"xsw.{stack}_{device}"
        out[device] = {"k_gate": follow_ratio(volts[prefix + "_gate"], drain, source),
                       "k_body": follow_ratio(volts[prefix + "_well"], drain, source)}
    return out


def follow_ratios(volts):
    return {stack: stack_follow(volts, stack) for stack in OFF_STACKS}
