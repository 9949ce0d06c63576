# DOMAS RF model

The model is a lumped network of the front end, ANT to COM to the two arms, built on numpy and scikit-rf. It gives the 3-port S-parameters (ANT = 1, TX = 2, RX = 3, 50 ohm) in receive and transmit, and from them the receive and transmit loss (-dB|S31|, -dB|S21|), the isolations (ANT to TX in receive, ANT to RX in transmit), both S11 and the receive noise figure. It also estimates the compression onset of the off devices and the TX input at which they reach their rating. Every parameter comes from block decks simulated at the same corner, on the extracted `rf_switch` and `ant_esd`.

## Network

| Node or branch | Element | Source |
|---|---|---|
| ANT to VSS | `ant_esd` (C1, diodes and wiring) as G + jwC, and the 100 fF pad estimate | `bench/model_esd.sp`, `cpad` in `spice/rf_front.spice` |
| ANT to COM | L = 1.6 nH in series with R = 2 pi f0 L / 15, f0 = 2.42 GHz | `xcoil` in `spice/rf_front.spice`, `spice/coil.spice` |
| COM, TX, RX to VSS | row sums of the switch's admittance matrix (C2, the shunt devices, the wells and wiring) as G + jwC | `bench/model_switch.sp` |
| COM to TX, COM to RX, TX to RX | -Y_ij of the same matrix as G + jwC | `bench/model_switch.sp` |

The switch deck runs `rf_switch` with both `arm_drv` at each VNEG in both states, with ports on COM, TX and RX, at 2.42 GHz, and converts S to Y. An on series device is then a conductance 1/Ron with a small parallel capacitance, and an off one a capacitance Coff with a small conductance, so each branch follows the state that its drivers actually set. The elements are held constant over frequency, with the capacitances scaled by frequency, so figures far outside 2.36 to 2.48 GHz (the 2.0 to 2.9 GHz of `doc/model/band.csv`) carry no frequency dependence of the devices themselves. The model reproduces the transistor receive loss of `rf_front` to within 0.001 dB, because the decks and `rf_front` share the netlists and the only approximation is that frequency scaling.

The noise figure of the receive path is that of a passive network at the corner's physical temperature T, NF = 10 log10(1 + (L - 1) T / 290 K), with L the available-gain loss from ANT to RX and TX terminated in 50 ohm. It equals the loss only at 290 K, so it lies under the loss at ss_cold (0 C) and above it at 70 C.

## Compression and rating

An off device with its gate and body AC-floating behind the 20 kohm feeds follows its drain by k_gate on its gate and k_body on its body. At the negative drain peak the drain acts as the source, so the device conducts when

Vpk = (Vth(Vbs) - VNEG) / (1 - k_gate), with Vbs = VNEG + (1 - k_body) Vpk.

The model solves this for Vpk for the TX shunt device and for the RX series device, in transmit, and turns each into the available TX power that puts that swing on the device in the model network. The lower of the two is the printed compression figure (`onset_dbm`, with `onset_vpk`). The ratios come from `bench/model_follow.sp`, a small-signal run of the switch in transmit, and are taken so that (1 - k) Vpk is the exact amplitude of the gate-to-drain or body-to-drain voltage. Vth(Vbs) comes from `bench/model_turnon.sp`, a DC sweep of the TX shunt device's drain below its source with the gate at its off level (VNEG) and the well held at a fixed offset from the drain. The threshold is the drain voltage at which 100 uA flows (1 uA per um of width), and the table is indexed by the well-to-drain bias that the well node actually reaches.

The equation leaves out the following, so its figure is the onset of conduction and a lower bound of the transistor 1-dB point:

- the growth of the conduction with drive beyond onset, which compresses the gain by 1 dB only some way above it;
- the body junction, which clamps a forward-biased body near 0.65 V (the turn-on table stops there);
- the change of k_gate and k_body with amplitude, and their settling through the feeds;
- the drain-to-source voltage at onset, which is about twice that of the DC sweep;
- the ESD diodes at ANT, D1 and the rest of the large-signal behaviour of the on devices.

The rating limit uses the same ratios. The gate-to-drain voltage of an off device reaches |VNEG| + (1 - k_gate) Vpk and its drain-to-body voltage |VNEG| + (1 - k_body) Vpk, each against the 1.95 V nfet_01v8 rating of `tools/measure/stress.py`. Because k_body is the smaller ratio, drain to body binds, as the `stress` bench finds.

## Running it

The `model` bench of `signoff/domas.toml` runs `python3 -m model.bench` once per corner. It writes the five decks into the run folder, runs ngspice on each, writes `params.json`, reads it back through `model.params.load` (a missing, incomplete or garbled file raises), and prints the figures. It also simulates `rf_front` with both arm drivers in receive at VNEG 0, -0.8 and -1.2 V and prints `rx_loss_error_db`, the worst absolute difference between model and transistor receive loss over the 25 band points and the three levels. The rows are `model_agreement` (locked, at most 0.3 dB) and `model_rx_loss` (the project's own, at most 1.5 dB). One corner takes about 80 s on one core.

```
signoff sim signoff/domas.toml model --corner tt --out build/model_tt
make model-sweeps
python3 -m pytest -q tests/test_model.py
```

`make model-sweeps` runs the bench at the four corners into `build/model` and writes `doc/model/band.csv`, `doc/model/compression.csv`, `doc/model/rating.csv`, `doc/model_band.png` and `doc/model_compression.png` from their parameter files. A figure that cannot be computed is written as nan, and the target then fails.

| Printed figure | Meaning |
|---|---|
| `rx_loss_error_db` | Worst absolute model-to-transistor difference of receive loss, band and VNEG 0, -0.8, -1.2 V |
| `transistor_rx_loss_db` | Transistor receive loss of the same run, worst |
| `model_rx_loss_db`, `model_tx_loss_db`, `model_nf_db` | Model, worst over the band and the three levels |
| `model_iso_ant_tx_db`, `model_iso_ant_rx_db` | Model isolations, least |
| `model_s11_rx_db`, `model_s11_tx_db` | Model antenna match, worst |
| `model_onset_normal_dbm`, `model_onset_normal_vpk` | Conduction onset at VNEG 0 |
| `model_onset_boost_dbm`, `model_onset_boost_vpk` | Conduction onset at VNEG -0.8 V |
| `model_max_tx_normal_dbm`, `model_max_tx_boost_dbm` | TX input at the rating, VNEG 0 and -1.2 V |
| `model_compression_errors` | Compression or rating figures that the equation could not give (0 when all are printed) |
| `ron_series_ohm`, `coff_series_ff`, `ron_shunt_ohm`, `c_off_shunt_side_ff`, `c_com_ff`, `c_esd_ff`, `c_pad_ff`, `l_coil_nh`, `r_coil_ohm`, `k_gate`, `k_body`, `vth_v` | Parameters (worst over the three levels; follow ratios of the TX shunt device and threshold at zero body bias, VNEG 0) |

## Model fault

`tests/faults/ls_neg_output_swap.patch` swaps the output labels of the two buffers in `cells/ls_neg.sch`, so each arm takes the opposite state to its control. The block decks and `rf_front` both simulate `ls_neg`, so the model's receive loss moves with the transistors' and `model_agreement` still holds, while `model_rx_loss` misses.
