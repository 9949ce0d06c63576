# DOMAS RF model

The model is a lumped network of the front end, ANT to COM to the two arms, built on numpy and scikit-rf. It gives the 3-port S-parameters (ANT = 1, TX = 2, RX = 3, 50 ohm) in receive and transmit, and from them the receive and transmit loss (-dB|S31|, -dB|S21|), the isolations (ANT to TX in receive, ANT to RX in transmit), both S11 and the receive noise figure. It also estimates the compression onset of the off stacks and the TX input at which their devices reach their rating. Every parameter comes from block decks simulated at the same corner, on the extracted `rf_switch` and `ant_esd`.

## Network

| Node or branch | Element | Source |
|---|---|---|
| ANT to VSS | `ant_esd` (C1, diodes and wiring) as G + jwC, and the 100 fF pad estimate | `bench/model_esd.sp`, `cpad` in `spice/rf_front.spice` |
| ANT to COM | L = 1.6 nH in series with R = 2 pi f0 L / 15, f0 = 2.42 GHz | `xcoil` in `spice/rf_front.spice`, `spice/coil.spice` |
| COM, TX, RX to VSS | row sums of the switch's admittance matrix (C2, the shunt devices, the wells and wiring) as G + jwC | `bench/model_switch.sp` |
| COM to TX, COM to RX, TX to RX | -Y_ij of the same matrix as G + jwC | `bench/model_switch.sp` |

The switch deck runs `rf_switch` with both `arm_drv` at each VNEG in both states, with ports on COM, TX and RX, at 2.42 GHz, and converts S to Y. An on series device is then a conductance 1/Ron with a small parallel capacitance, and an off one a capacitance Coff with a small conductance, so each branch follows the state that its drivers actually set. The elements are held constant over frequency, with the capacitances scaled by frequency, so figures far outside 2.36 to 2.48 GHz (the 2.0 to 2.9 GHz of `doc/model/band.csv`) carry no frequency dependence of the devices themselves. The model reproduces the transistor receive loss of `rf_front` to within a few thousandths of a dB, because the decks and `rf_front` share the netlists and the only approximation is that frequency scaling.

The noise figure of the receive path is that of a passive network at the corner's physical temperature T, NF = 10 log10(1 + (L - 1) T / 290 K), with L the available-gain loss from ANT to RX and TX terminated in 50 ohm. It equals the loss only at 290 K, so it lies under the loss at ss_cold (0 C) and above it at 70 C.

## Compression and rating

The devices that are off in transmit form two stacks, the RX series stack from COM to RX and the TX shunt stack from TX to VSS. Each stack has a top device at its swinging end (COM or TX) and a bottom device at its quiet end (RX or VSS), joined at a middle node (`rx_series_mid`, `tx_shunt_mid`). For a stack swing Vpk each device holds s Vpk, with the shares

s_bot = |V(mid) - V(quiet end)| / |V(swinging end) - V(quiet end)|, s_top = 1 - s_bot.

The split of a stack is the smaller of its two shares, as `stress` and `compress` print it. The unequal sizing was meant to bring it near 0.49. On the extracted switch the top device holds the smaller share, and the split is 0.45 to 0.46.

Each device's gate and body are AC-floating behind their feeds and follow the device's own drain-to-source swing by k_gate and k_body. At the negative peak of its own swing the device's drain acts as its source, so the device conducts when

s Vpk = (Vth(Vbs) - VNEG) / (1 - k_gate), with Vbs = VNEG + (1 - k_body) s Vpk.

The model solves this for each of the four devices in transmit, divides each solution by the device's share to get the stack swing, and turns that into the available TX power that puts the swing on the stack in the model network. The lowest of the four is the printed compression figure (`onset_dbm`, with the stack swing `onset_vpk`).

The ratios and shares come from `bench/model_follow.sp`, a small-signal run of the switch in transmit. Each k is taken against the device's own drain and source so that (1 - k) s Vpk is the exact amplitude of its gate-to-drain or body-to-drain voltage. The bottom share is taken from the same phasors, and 1 - s_bot agrees with the top device's own share to within 0.001 at tt.

Vth(Vbs) comes from `bench/model_turnon.sp`, a DC sweep of TX below VSS with both TX shunt gates at the off level (VNEG) and both wells at a fixed offset from TX. The top device has the larger gate drive and the larger width, so it conducts with a drop of 35 to 90 mV at tt, the middle node follows TX, and the bottom device sets the current. The threshold is the gate level less the middle-node voltage at which 170 uA flows (1 uA per um of the 170 um bottom device), and the table is indexed by the bottom well's bias to the middle node. Every switch device has L 0.15 um and 10 um fingers, so the same table serves the top devices and the RX series stack.

The equation leaves out the following, so its figure is the onset of conduction in the off stacks:

- the growth of the conduction with drive beyond onset, which compresses the gain by 1 dB only some way above it;
- the body junction, which clamps a forward-biased body near 0.65 V (the turn-on table stops there);
- the change of k_gate, k_body and the shares with amplitude, and their settling through the feeds and the 60 kohm across each device;
- the drain-to-source voltage at onset, which differs from that of the DC sweep;
- the ESD diodes at ANT, D1 and the rest of the large-signal behaviour of the on devices.

The onset bounds the transistor 1-dB point only where the off stacks set it. In the boosted range the `compress` point does not move with VNEG, so something the model leaves out (the ESD diodes at ANT or the on devices) compresses first, and the onset there can lie above the transistor point.

The rating limit uses the same shares and ratios. A device holding s Vpk reaches

- gate to drain |VNEG| + (1 - k_gate) s Vpk,
- drain to body |VNEG| + (1 - k_body) s Vpk,
- drain to source s Vpk,

each against the 1.95 V nfet_01v8 rating of `tools/measure/stress.py`. The lowest TX input over the four devices and three pairs is the printed limit, with the device and pair in `binding_pair` of `doc/model/rating.csv`. Drain to source binds while |VNEG| is small, and drain to body at the far end of the rail window.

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
| `ron_series_ohm`, `coff_series_ff`, `ron_shunt_ohm`, `c_off_shunt_side_ff`, `c_com_ff`, `c_esd_ff`, `c_pad_ff`, `l_coil_nh`, `r_coil_ohm` | Parameters, worst over the three levels |
| `split_STACK`, `share_STACK_bot`, `k_gate_STACK_DEVICE`, `k_body_STACK_DEVICE` | Split, share of the bottom device and follow ratios at VNEG 0, STACK `tx_shunt` or `rx_series`, DEVICE `top` or `bot` |
| `vth_v` | Threshold of the bottom TX shunt device at zero well bias, VNEG 0 |

## Model fault

`tests/faults/ls_neg_output_swap.patch` swaps the output labels of the two buffers in `cells/ls_neg.sch`, so each arm takes the opposite state to its control. The block decks and `rf_front` both simulate `ls_neg`, so the model's receive loss moves with the transistors' and `model_agreement` still holds, while `model_rx_loss` misses.
