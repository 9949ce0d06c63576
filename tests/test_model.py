"""Tests for the RF model, its parameter file and its ngspice parsers"""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from model import extract, figures, params, spice
from model.network import Circuit, Z0, coil_resistance, front_end

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F0 = 2.42e9
W0 = 2 * math.pi * F0
BAND = np.linspace(2.0e9, 2.9e9, 10)


def two_port(circuit):
    return circuit.network(ports=("A", "B")).s


# Known networks

@pytest.mark.parametrize("resistance", [10.0, 50.0, 100.0])
def test_series_resistor(resistance):
    print(f"series {resistance} ohm between two 50 ohm ports")
    circuit = Circuit(BAND, nodes=("A", "B"))
    circuit.series("A", "B", 1 / resistance)
    s = two_port(circuit)
    assert np.allclose(s[:, 1, 0], 2 * Z0 / (2 * Z0 + resistance), rtol=1e-12)
    assert np.allclose(s[:, 0, 0], resistance / (2 * Z0 + resistance), rtol=1e-12)


@pytest.mark.parametrize("capacitance", [0.5e-12, 1e-12])
def test_shunt_capacitor_isolation(capacitance):
    print(f"shunt {capacitance * 1e12} pF across a through line")
    circuit = Circuit(BAND, nodes=("A", "B"))
    circuit.series("A", "B", 1e6)
    circuit.shunt("A", 1j * 2 * np.pi * BAND * capacitance)
    s = two_port(circuit)
    expected = 1 / np.abs(1 + 1j * 2 * np.pi * BAND * capacitance * Z0 / 2)
    assert np.allclose(np.abs(s[:, 1, 0]), expected, rtol=1e-6)


def design_pi(inductance):
    """Symmetric C-L-C pi that matches 50 to 50 ohm at F0: b = (1 - sqrt(1 - x^2)) / x."""
    x = W0 * inductance / Z0
    return (1 - math.sqrt(1 - x * x)) / x / (W0 * Z0)


def test_lossless_pi_match():
    print("lossless pi of 1.6 nH with its designed end capacitors")
    capacitance = design_pi(1.6e-9)
    assert 0.33e-12 < capacitance < 0.36e-12
    freq = np.sort(np.append(np.linspace(2.0e9, 2.9e9, 19), F0))
    circuit = Circuit(freq, nodes=("A", "B"))
    circuit.shunt("A", 1j * 2 * np.pi * freq * capacitance)
    circuit.shunt("B", 1j * 2 * np.pi * freq * capacitance)
    circuit.series("A", "B", 1 / (1j * 2 * np.pi * freq * 1.6e-9))
    s = two_port(circuit)
    assert np.allclose(np.abs(s[:, 0, 0]) ** 2 + np.abs(s[:, 1, 0]) ** 2, 1, atol=1e-12)
    centre = np.argmin(np.abs(freq - F0))
    assert abs(s[centre, 0, 0]) < 1e-9
    assert abs(s[0, 0, 0]) > 1e-3


def test_coil_resistance():
    print("coil series resistance for Q 15 at 2.42 GHz")
    assert coil_resistance(1.6e-9) == pytest.approx(2 * math.pi * 2.42e9 * 1.6e-9 / 15)
    assert coil_resistance(1.6e-9) == pytest.approx(1.6219, abs=1e-4)


# Noise figure

def test_noise_figure_at_290_k_equals_loss():
    print("noise figure of a 1.5 dB loss at 290 K")
    loss = 10 ** 0.15
    assert figures.noise_figure_db(loss, 290.0) == pytest.approx(1.5, abs=1e-12)


def test_noise_figure_at_343_k():
    print("noise figure of a 1.5 dB loss at 70 C")
    loss = 10 ** 0.15
    nf = figures.noise_figure_db(loss, 343.15)
    assert nf == pytest.approx(10 * math.log10(1 + (loss - 1) * 343.15 / 290), abs=1e-12)
    assert nf == pytest.approx(1.726, abs=2e-3)
    assert figures.noise_figure_db(loss, 273.15) < 1.5


@pytest.mark.parametrize("resistance", [25.0, 50.0])
def test_available_loss_of_series_resistor(resistance):
    print(f"available-gain loss of a series {resistance} ohm")
    circuit = Circuit([F0], nodes=("A", "B"))
    circuit.series("A", "B", 1 / resistance)
    s = two_port(circuit)
    assert figures.available_loss(s, 0, 1)[0] == pytest.approx((Z0 + resistance) / Z0, rel=1e-12)


# Compression and rating

def linear_table(v0, slope):
    offsets = [round(-1.4 + 0.1 * n, 1) for n in range(23)]
    return {"body_offset_v": offsets, "vth_v": [v0 - slope * o for o in offsets]}


@pytest.mark.parametrize("vneg,k_gate,k_body,expected", [
    (0.0, 0.47, 0.43, 0.6 / (0.53 + 0.3 * 0.57)),
    (0.0, 0.43, 0.47, 0.6 / (0.57 + 0.3 * 0.53)),
    (-0.8, 0.47, 0.43, (0.6 + 0.8 + 0.3 * 0.8) / (0.53 + 0.3 * 0.57)),
])
def test_onset_against_hand_solution(vneg, k_gate, k_body, expected):
    print(f"onset at VNEG {vneg} V, k_gate {k_gate}, k_body {k_body}")
    vpk = figures.onset_vpk(vneg, k_gate, k_body, linear_table(0.6, 0.3))
    assert vpk == pytest.approx(expected, abs=1e-6)


def test_onset_outside_table_fails():
    print("onset that needs a body bias beyond the table")
    with pytest.raises(figures.ModelError):
        figures.onset_vpk(0.0, 0.9, 0.0, linear_table(3.0, 0.0))
    with pytest.raises(figures.ModelError):
        figures.onset_vpk(0.0, 1.2, 0.4, linear_table(0.6, 0.3))


def test_input_power():
    print("available power for a device swing")
    assert figures.input_dbm(1.0, 0.5) == pytest.approx(10.0, abs=1e-9)
    assert figures.input_dbm(2.0, 0.5) == pytest.approx(10.0 + 20 * math.log10(2), abs=1e-9)


def synthetic_level(follow, vneg=-1.2):
    """Transmit through a short from TX to ANT, RX isolated, so both off stacks swing
    half the open-circuit source voltage."""
    nothing = {"g_s": 0.0, "c_f": 0.0}
    short = {"g_s": 1e9, "c_f": 0.0}
    transmit = {"at_com": nothing, "at_tx": nothing, "at_rx": nothing,
                "series_tx": short, "series_rx": nothing, "tx_rx": nothing}
    return {"vneg": vneg, "switch": {"transmit": transmit, "receive": transmit}, "follow": follow,
            "turnon": linear_table(0.6, 0.3), "pad_f": 0.0, "coil": {"l_h": 0.0, "r_ohm": 1e-9},
            "esd": nothing, "freq_hz": F0, "temp_c": 27.0, "rating_v": 1.95}


def stacks(k_gate, k_body, share_bot=0.5):
    """Both off stacks with the same shares and every device with the same follow ratios."""
    return {stack: {"share_bot": share_bot, "top": {"k_gate": k_gate, "k_body": k_body},
                    "bot": {"k_gate": k_gate, "k_body": k_body}} for stack in ("tx_shunt", "rx_series")}


def dbm_for_stack_swing(vpk):
    """Available TX power that puts vpk on a stack swinging half the source voltage."""
    return 10 * math.log10((2 * vpk) ** 2 / 400 / 1e-3)


def test_swing_gains():
    gains = figures.swing_gains(synthetic_level(stacks(0.5, 0.4)), F0)
    assert gains["tx_shunt"] == pytest.approx(0.5, rel=1e-5)
    assert gains["rx_series"] == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("stack", ["tx_shunt", "rx_series"])
@pytest.mark.parametrize("device", ["top", "bot"])
def test_rating_picks_the_binding_pair(stack, device):
    print(f"rating with the body of {stack} {device} following least")
    follow = stacks(0.47, 0.45)
    follow[stack][device]["k_body"] = 0.40
    result = figures.rating(synthetic_level(follow))
    vpk = (1.95 - 1.2) / (1 - 0.40) / 0.5
    assert result["max_tx_dbm"] == pytest.approx(dbm_for_stack_swing(vpk), abs=1e-4)
    assert result["max_tx_dbm"] == pytest.approx(17.959, abs=1e-3)
    assert result["binding_pair"] == f"{stack} {device} drain-body"


@pytest.mark.parametrize("share_bot,device,share", [(0.42, "top", 0.58), (0.58, "bot", 0.58)])
def test_rating_follows_the_shares(share_bot, device, share):
    print(f"rating with {share_bot} of the swing on the bottom device, so that {device} holds {share}")
    result = figures.rating(synthetic_level(stacks(0.47, 0.42, share_bot)))
    vpk = (1.95 - 1.2) / (1 - 0.42) / share
    assert result["max_tx_dbm"] == pytest.approx(dbm_for_stack_swing(vpk), abs=1e-4)
    assert result["binding_pair"].split()[1:] == [device, "drain-body"]


def test_rating_at_vneg_0_is_drain_to_source():
    print("rating at VNEG 0, where the device's own drain-to-source swing binds")
    result = figures.rating(synthetic_level(stacks(0.47, 0.42, 0.45), vneg=0.0))
    assert result["max_tx_dbm"] == pytest.approx(dbm_for_stack_swing(1.95 / 0.55), abs=1e-4)
    assert result["binding_pair"].endswith("top drain-source")


@pytest.mark.parametrize("stack", ["tx_shunt", "rx_series"])
@pytest.mark.parametrize("device", ["top", "bot"])
def test_compression_picks_the_weakest_device(stack, device):
    print(f"onset with the gate of {stack} {device} following least")
    follow = stacks(0.47, 0.43)
    follow[stack][device]["k_gate"] = 0.40
    result = figures.compression(synthetic_level(follow, vneg=0.0))
    vpk = 0.6 / (0.60 + 0.3 * 0.57) / 0.5
    assert result["device"] == f"{stack} {device}"
    assert result["onset_vpk"] == pytest.approx(vpk, abs=1e-6)
    assert result["onset_dbm"] == pytest.approx(figures.input_dbm(vpk, 0.5), abs=1e-4)


@pytest.mark.parametrize("share_bot,device,share", [(0.4, "top", 0.6), (0.6, "bot", 0.6)])
def test_compression_follows_the_shares(share_bot, device, share):
    print(f"onset with {share_bot} of the swing on the bottom device, so that {device} holds {share}")
    result = figures.compression(synthetic_level(stacks(0.47, 0.43, share_bot), vneg=0.0))
    vpk = 0.6 / (0.53 + 0.3 * 0.57) / share
    assert result["device"].split()[1] == device
    assert result["onset_vpk"] == pytest.approx(vpk, abs=1e-6)


# Parameters from the block decks

def test_switch_elements_recover_a_pi():
    print("branches of a known three-port admittance")
    g = {"com": 1e-4, "tx": 2e-3, "rx": 3e-5}
    c = {"com": 190e-15, "tx": 80e-15, "rx": 40e-15}
    branch = {(0, 1): 1 / 2.7 + 1j * W0 * 5e-15, (0, 2): 1j * W0 * 158e-15, (1, 2): 1j * W0 * 1e-15}
    y = np.zeros((3, 3), dtype=complex)
    for i, port in enumerate(extract.SWITCH_PORTS):
        y[i, i] += g[port] + 1j * W0 * c[port]
    for (i, j), value in branch.items():
        y[i, i] += value
        y[j, j] += value
        y[i, j] -= value
        y[j, i] -= value
    s = skrf.network.y2s(y[None], z0=Z0)[0]
    out = extract.switch_elements(s, F0)
    assert 1 / out["series_tx"]["g_s"] == pytest.approx(2.7, rel=1e-9)
    assert out["series_rx"]["c_f"] == pytest.approx(158e-15, rel=1e-9)
    assert out["at_com"]["c_f"] == pytest.approx(190e-15, rel=1e-9)
    assert out["at_tx"]["g_s"] == pytest.approx(2e-3, rel=1e-9)
    assert out["at_rx"]["c_f"] == pytest.approx(40e-15, rel=1e-9)


def test_follow_ratio():
    print("follow ratios against the drain, with and without a moving source")
    assert extract.follow_ratio(0.5, 1.0, 0.0) == pytest.approx(0.5)
    assert extract.follow_ratio(0.3, 1.0, 0.0) == pytest.approx(0.3)
    assert extract.follow_ratio(0.6, 1.0, 0.2) == pytest.approx(0.5)
    assert extract.follow_ratio(0.5j, 1j, 0) == pytest.approx(0.5)


# Parameter file

def test_parameter_file_reads():
    model = params.load(CASES / "model_params_tt.json")
    assert model["corner"] == "tt"
    level = params.rail(model, -0.8)
    assert level["vneg"] == -0.8
    with pytest.raises(params.ParameterError):
        params.rail(model, -0.5)


def test_parameter_file_missing(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "params.json")


def test_parameter_file_garbled():
    with pytest.raises(params.ParameterError):
        params.load(CASES / "model_params_truncated.json")


@pytest.mark.parametrize("cut", ["coil", "esd", "rails", "temp_c", "switch", "follow", "turnon", "g_s"])
def test_parameter_file_incomplete(tmp_path, cut):
    data = json.loads((CASES / "model_params_tt.json").read_text())
    if cut in data:
        del data[cut]
    elif cut in data["rails"][2]:
        del data["rails"][2][cut]
    else:
        del data["rails"][2]["switch"]["receive"]["series_rx"][cut]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.load(path)


@pytest.mark.parametrize("value", ["2.7", None, float("nan"), True])
def test_parameter_file_bad_value(tmp_path, value):
    data = json.loads((CASES / "model_params_tt.json").read_text())
    data["rails"][0]["switch"]["receive"]["series_rx"]["g_s"] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.load(path)


def test_model_from_tt_parameters():
    print("model receive loss from the tt parameter file of the stacked switch")
    model = params.load(CASES / "model_params_tt.json")
    band = figures.band_figures(params.rail(model, 0.0), np.linspace(2.36e9, 2.48e9, 25))
    # the transistor figure of the same run is 0.571 dB
    assert np.max(band["rx_loss_db"]) == pytest.approx(0.571, abs=0.01)
    assert np.min(band["iso_ant_tx_db"]) > 30
    assert np.all(band["nf_rx_db"] > band["rx_loss_db"])


@pytest.mark.parametrize("share", ["0.5", None, 0.0, 1.0, 1.3])
def test_parameter_file_bad_share(tmp_path, share):
    data = json.loads((CASES / "model_params_tt.json").read_text())
    if share is None:
        del data["rails"][1]["follow"]["rx_series"]["share_bot"]
    else:
        data["rails"][1]["follow"]["rx_series"]["share_bot"] = share
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.load(path)


def test_parameter_file_needs_both_devices(tmp_path):
    data = json.loads((CASES / "model_params_tt.json").read_text())
    del data["rails"][3]["follow"]["tx_shunt"]["bot"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError):
        params.load(path)


def test_model_follows_a_slower_series_device():
    print("a doubled RX series resistance raises the model's receive loss")
    model = params.load(CASES / "model_params_tt.json")
    level = copy.deepcopy(params.rail(model, 0.0))
    freq = [F0]
    before = figures.band_figures(level, freq)["rx_loss_db"][0]
    level["switch"]["receive"]["series_rx"]["g_s"] /= 2
    after = figures.band_figures(level, freq)["rx_loss_db"][0]
    ron = 1 / model["rails"][0]["switch"]["receive"]["series_rx"]["g_s"]
    assert after - before == pytest.approx(20 * math.log10(1 + ron / (2 * Z0)), rel=0.2)


# ngspice output

@pytest.mark.parametrize("text,value", [("100f", 1e-13), ("1.6n", 1.6e-9), ("2.42e9", 2.42e9),
                                        ("1meg", 1e6), ("-0.8", -0.8), ("3.51947E-12", 3.51947e-12)])
def test_number(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "nan"])
def test_number_garbled(text):
    with pytest.raises(spice.SpiceError):
        spice.number(text)


def test_render_needs_every_field():
    assert spice.render("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(spice.SpiceError):
        spice.render("a @X@ @Y@", {"X": 1})


def test_parse_sparam():
    text = (CASES / "model_switch_output.txt").read_text()
    matrices = spice.parse_sparam(text, (0.0, -1.2))
    s = matrices[("receive", 0.0)]
    assert s[2, 0] == pytest.approx(complex(0.942644, -0.157457))
    assert matrices[("transmit", -1.2)][1, 0] != pytest.approx(matrices[("receive", -1.2)][1, 0], rel=0.5)
    with pytest.raises(spice.SpiceError):
        spice.parse_sparam(text, (0.0, -0.8))


def test_parse_sparam_incomplete_and_garbled():
    lines = (CASES / "model_switch_output.txt").read_text().splitlines()
    short = "\n".join(line for line in lines if "receive 0 s_2_3" not in line)
    with pytest.raises(spice.SpiceError):
        spice.parse_sparam(short, (0.0,))
    garbled = "\n".join(lines + ["sparam receive 0 s_1_1 0.5"])
    with pytest.raises(spice.SpiceError):
        spice.parse_sparam(garbled, (0.0,))
    wrong = "\n".join(lines + ["sparam receive 0 s_4_1 0.5 0.1"])
    with pytest.raises(spice.SpiceError):
        spice.parse_sparam(wrong, (0.0,))


def test_stack_follow():
    print("shares and own-terminal follow ratios of a known stack")
    volts = {"tx": 1.0, "com": 0.9, "rx": 0.1,
             "xsw.tx_shunt_mid": 0.45, "xsw.rx_series_mid": 0.1 + 0.56 * 0.8}
    for stack, top, middle, quiet, ratios in (
            ("tx_shunt", 1.0, 0.45, 0.0, {"top": (0.46, 0.41), "bot": (0.50, 0.53)}),
            ("rx_series", 0.9, volts["xsw.rx_series_mid"], 0.1, {"top": (0.47, 0.43), "bot": (0.52, 0.49)})):
        for device, drain, source in (("top", top, middle), ("bot", middle, quiet)):
            gate, well = ratios[device]
            volts[f"xsw.{stack}_{device}_gate"] = source + gate * (drain - source)
            volts[f"xsw.{stack}_{device}_well"] = source + well * (drain - source)
    out = extract.follow_ratios(volts)
    assert out["tx_shunt"]["share_bot"] == pytest.approx(0.45)
    assert out["rx_series"]["share_bot"] == pytest.approx(0.56)
    assert out["tx_shunt"]["top"]["k_gate"] == pytest.approx(0.46)
    assert out["tx_shunt"]["top"]["k_body"] == pytest.approx(0.41)
    assert out["tx_shunt"]["bot"]["k_body"] == pytest.approx(0.53)
    assert out["rx_series"]["top"]["k_body"] == pytest.approx(0.43)
    assert out["rx_series"]["bot"]["k_gate"] == pytest.approx(0.52)
    assert out["rx_series"]["bot"]["k_body"] == pytest.approx(0.49)


def test_parse_follow():
    text = (CASES / "model_follow_output.txt").read_text()
    volts = spice.parse_follow(text, (0.0,), extract.FOLLOW_NODES)
    ratios = extract.follow_ratios(volts[0.0])
    assert 0.5 < ratios["tx_shunt"]["share_bot"] < 0.6
    assert 0.5 < ratios["rx_series"]["share_bot"] < 0.6
    for stack in ("tx_shunt", "rx_series"):
        for device in ("top", "bot"):
            assert 0.35 < ratios[stack][device]["k_gate"] < 0.55
            assert 0.35 < ratios[stack][device]["k_body"] < 0.55
    short = "\n".join(line for line in text.splitlines() if "tx_shunt_mid" not in line)
    with pytest.raises(spice.SpiceError):
        spice.parse_follow(short, (0.0,), extract.FOLLOW_NODES)


def test_parse_esd_and_front():
    assert spice.parse_esd("esd y_ant 3.5e-12 0.00436866\n") == complex(3.5e-12, 0.00436866)
    with pytest.raises(spice.SpiceError):
        spice.parse_esd("no line here\n")
    text = "\n".join(f"front receive -0.8 {f:.6g} 0.94 -0.15" for f in np.linspace(2.36e9, 2.48e9, 25))
    bands = spice.parse_front(text, (-0.8,), 25)
    assert len(bands[-0.8][0]) == 25
    with pytest.raises(spice.SpiceError):
        spice.parse_front(text, (-0.8,), 26)
    with pytest.raises(spice.SpiceError):
        spice.parse_front(text, (0.0,), 25)


def write_sweeps(path, blocks):
    with open(path, "w") as handle:
        for gate, offset, current in blocks:
            handle.write(" v-sweep drain current gate_level port_offset well_offset\n")
            for drain in np.arange(0, -2.0, -0.01):
                handle.write(f" {drain:.6e} {drain:.6e} {current(drain):.6e} {gate:.6e} {offset:.6e} {offset:.6e}\n")


def test_turn_on_crossing(tmp_path):
    print("turn-on of a linear current ramp")
    path = tmp_path / "turnon.txt"
    # 1 mA per volt beyond 0.5 V below the gate
    write_sweeps(path, [(0.0, 0.0, lambda d: max(0.0, -0.5 - d) * 1e-3),
                        (-0.8, 0.0, lambda d: max(0.0, -0.8 - 0.7 - d) * 1e-3)])
    table = spice.parse_wrdata(path)
    vth, bias = spice.turn_on(table, 0.0, 0.0, 100e-6)
    assert vth == pytest.approx(0.6, abs=1e-6)
    assert bias == pytest.approx(0.0)
    vth, _ = spice.turn_on(table, -0.8, 0.0, 100e-6)
    assert vth == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(spice.SpiceError):
        spice.turn_on(table, 0.0, 0.0, 1.0)
    with pytest.raises(spice.SpiceError):
        spice.turn_on(table, -0.4, 0.0, 100e-6)


def test_parse_wrdata_garbled(tmp_path):
    path = tmp_path / "turnon.txt"
    path.write_text(" v-sweep drain current\n 0 0 1e-9\n 0.1 0.1\n")
    with pytest.raises(spice.SpiceError):
        spice.parse_wrdata(path)
    path.write_text("")
    with pytest.raises(spice.SpiceError):
        spice.parse_wrdata(path)


def test_front_values(tmp_path):
    values = spice.front_values(ROOT / "spice" / "rf_front.spice", ROOT / "spice" / "coil.spice")
    assert values["pad_f"] == pytest.approx(100e-15)
    assert values["l_h"] == pytest.approx(1.6e-9)
    assert values["centre_hz"] == pytest.approx(2.42e9)
    assert values["quality"] == pytest.approx(15)
    other = tmp_path / "coil.spice"
    other.write_text(".subckt coil A B l=1.6n\nlseries A mid {l}\nrseries mid B 1.6\n.ends coil\n")
    with pytest.raises(spice.SpiceError):
        spice.front_values(ROOT / "spice" / "rf_front.spice", other)


def test_front_end_states_differ():
    model = params.load(CASES / "model_params_tt.json")
    level = params.rail(model, 0.0)
    receive = front_end(level, "receive", [F0]).network().s[0]
    transmit = front_end(level, "transmit", [F0]).network().s[0]
    assert abs(receive[2, 0]) > 0.9 and abs(receive[1, 0]) < 0.05
    assert abs(transmit[1, 0]) > 0.9 and abs(transmit[2, 0]) < 0.05


# Sweeps

def runs_folder(tmp_path, corners):
    for corner in corners:
        folder = tmp_path / "runs" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        data = json.loads((CASES / "model_params_tt.json").read_text())
        data["corner"] = corner
        (folder / "params.json").write_text(json.dumps(data))
    return tmp_path / "runs"


def test_sweeps_write_the_tables(tmp_path):
    from model import sweeps
    runs = runs_folder(tmp_path, ["tt", "ff_hot"])
    assert sweeps.main([str(runs), "--doc", str(tmp_path / "doc"), "--corners", "tt,ff_hot"]) == 0
    band = (tmp_path / "doc" / "model" / "band.csv").read_text().splitlines()
    assert band[0].startswith("# generated by python3 -m model.sweeps")
    assert band[1] == "corner,vneg,freq_ghz,rx_loss_db,tx_loss_db,iso_ant_tx_db,iso_ant_rx_db,s11_rx_db,s11_tx_db,nf_rx_db"
    assert len(band) == 2 + 2 * 2 * 91
    assert band[2].startswith("tt,0,2.00,")
    compression = (tmp_path / "doc" / "model" / "compression.csv").read_text().splitlines()
    assert compression[1] == "corner,vneg,onset_vpk,onset_dbm"
    assert len(compression) == 2 + 2 * 6
    rating = (tmp_path / "doc" / "model" / "rating.csv").read_text().splitlines()
    assert rating[1] == "corner,vneg,max_tx_dbm,binding_pair"
    assert rating[-1].startswith("ff_hot,-1.2,")
    assert (tmp_path / "doc" / "model_band.png").stat().st_size > 1000


def test_sweeps_fail_on_a_missing_corner(tmp_path):
    from model import sweeps
    runs = runs_folder(tmp_path, ["tt"])
    assert sweeps.main([str(runs), "--doc", str(tmp_path / "doc"), "--corners", "tt,ss_hot"]) == 1


def test_sweeps_fail_on_a_wrong_corner(tmp_path):
    from model import sweeps
    runs = runs_folder(tmp_path, ["tt"])
    (runs / "spec" / "model" / "ss_hot").mkdir()
    (runs / "spec" / "model" / "tt" / "params.json").rename(runs / "spec" / "model" / "ss_hot" / "params.json")
    assert sweeps.main([str(runs), "--doc", str(tmp_path / "doc"), "--corners", "ss_hot"]) == 1
