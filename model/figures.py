"""Loss, isolation, match, noise figure, compression and rating of the model"""
import math

import numpy as np

from model.network import PORTS, Z0, front_end

T0 = 290.0
ANT, TX, RX = (PORTS.index(p) for p in ("ANT", "TX", "RX"))


class ModelError(Exception):
    pass


def db(x):
    return 20 * np.log10(np.abs(x))


def noise_figure_db(loss_linear, temp_k):
    """Noise figure of a passive network at physical temperature temp_k,
    NF = 10 log10(1 + (L - 1) T / 290 K), L the available-gain loss."""
    return 10 * np.log10(1 + (np.asarray(loss_linear) - 1) * temp_k / T0)


def available_loss(s, source, load):
    """Available-gain loss from port source to port load, the other ports matched."""
    gain = np.abs(s[:, load, source]) ** 2 / (1 - np.abs(s[:, load, load]) ** 2)
    return 1 / gain


def band_figures(level, freq):
    """Figures of one rail level over freq, each an array over the band."""
    receive = front_end(level, "receive", freq).network().s
    transmit = front_end(level, "transmit", freq).network().s
    temp_k = level["temp_c"] + 273.15
    return {
        "rx_loss_db": -db(receive[:, RX, ANT]),
        "tx_loss_db": -db(transmit[:, TX, ANT]),
        "iso_ant_tx_db": -db(receive[:, TX, ANT]),
        "iso_ant_rx_db": -db(transmit[:, RX, ANT]),
        "s11_rx_db": db(receive[:, ANT, ANT]),
        "s11_tx_db": db(transmit[:, ANT, ANT]),
        "nf_rx_db": noise_figure_db(available_loss(receive, ANT, RX), temp_k),
    }


def threshold(turnon, offset):
    """Turn-on voltage at a body-to-drain bias, from the DC table."""
    offsets = turnon["body_offset_v"]
    if not offsets[0] - 1e-9 <= offset <= offsets[-1] + 1e-9:
        raise ModelError(f"body bias {offset:.3f} V is outside the turn-on table "
                         f"({offsets[0]} to {offsets[-1]} V)")
    return float(np.interp(offset, offsets, turnon["vth_v"]))


def onset_vpk(vneg, k_gate, k_body, turnon, points=2000):
    """Peak of an off device's own drain-source swing at which it starts to conduct:
    Vpk = (Vth(Vbs) - VNEG) / (1 - k_gate), Vbs = VNEG + (1 - k_body) Vpk."""
    if not (0 <= k_gate < 1 and 0 <= k_body < 1):
        raise ModelError(f"follow ratios out of range: k_gate {k_gate}, k_body {k_body}")

    def excess(vpk):
        return (1 - k_gate) * vpk + vneg - threshold(turnon, vneg + (1 - k_body) * vpk)

    # scan the swings that keep the body bias inside the table, then bisect
    highest = (turnon["body_offset_v"][-1] - vneg) / (1 - k_body)
    if highest <= 0 or excess(0.0) >= 0:
        raise ModelError(f"no turn-on below the table's body bias range at VNEG {vneg} V")
    grid = np.linspace(0.0, highest, points)
    values = [excess(v) for v in grid]
    for n in range(1, points):
        if values[n] >= 0:
            low, high = grid[n - 1], grid[n]
            for _ in range(60):
                middle = 0.5 * (low + high)
                if excess(middle) < 0:
                    low = middle
                else:
                    high = middle
            return 0.5 * (low + high)
    raise ModelError(f"the device does not conduct within the turn-on table at VNEG {vneg} V")


def input_dbm(vpk, gain):
    """Available TX power that puts vpk on a device whose swing is gain times the
    open-circuit source voltage."""
    source = vpk / gain
    return 10 * math.log10(source ** 2 / (8 * Z0) / 1e-3)


def swing_gains(level, freq):
    """Drain swing per volt of open-circuit TX source, each off device in transmit."""
    volts = front_end(level, "transmit", [freq]).drive("TX", loads=("ANT", "RX"))
    return {
        "tx_shunt": float(np.abs(volts["TX"][0])),
        "rx_series": float(np.abs(volts["COM"][0] - volts["RX"][0])),
    }


def shares(follow):
    """Share of its stack's swing that each device holds."""
    return {"top": 1 - follow["share_bot"], "bot": follow["share_bot"]}


def compression(level):
    """Conduction onset of the weakest device of the off stacks in transmit, at the model
    frequency. A device conducts once its share of the stack's swing reaches its own onset."""
    gains = swing_gains(level, level["freq_hz"])
    results = []
    for stack, gain in gains.items():
        follow = level["follow"][stack]
        for device, share in shares(follow).items():
            ratios = follow[device]
            try:
                vpk = onset_vpk(level["vneg"], ratios["k_gate"], ratios["k_body"], level["turnon"]) / share
            except ModelError as error:
                raise ModelError(f"{stack} {device}: {error}") from error
            results.append((input_dbm(vpk, gain), vpk, f"{stack} {device}"))
    dbm, vpk, device = min(results)
    return {"onset_dbm": dbm, "onset_vpk": vpk, "device": device}


def rating(level):
    """Highest TX input at which every device of the off stacks stays within its rating.
    A device holding share s of the stack swing Vpk sees gate to drain |VNEG| + (1 - k_gate) s Vpk,
    drain to body |VNEG| + (1 - k_body) s Vpk and drain to source s Vpk."""
    gains = swing_gains(level, level["freq_hz"])
    limit = level["rating_v"]
    results = []
    for stack, gain in gains.items():
        follow = level["follow"][stack]
        for device, share in shares(follow).items():
            ratios = follow[device]
            headroom = limit - abs(level["vneg"])
            if headroom <= 0:
                raise ModelError(f"VNEG {level['vneg']} V alone exceeds the {limit} V rating")
            own = {"gate-drain": headroom / (1 - ratios["k_gate"]),
                   "drain-body": headroom / (1 - ratios["k_body"]),
                   "drain-source": limit}
            for pair, vpk in own.items():
                results.append((input_dbm(vpk / share, gain), f"{stack} {device} {pair}"))
    dbm, pair = min(results)
    return {"max_tx_dbm": dbm, "binding_pair": pair}
