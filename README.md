# DOMAS

DOMAS is a 2.4 GHz antenna transmit/receive switch with pad ESD for the body-area-network radio of a wearable patch chip, built at transistor level in SKY130. A series-shunt SPDT of nfet_01v8 devices connects the antenna (ANT) to the power amplifier (TX) or to the low-noise amplifier (RX). In the boosted range an on-chip negative rail (VNEG) pulls the gates and bodies of the off devices below ground, while the on devices keep their gates at VDD and bodies at ground. This is the positive/negative gate bias and negative body bias of "High Linearity DC-38 GHz CMOS SPDT Switch", section 2 (Circuit Design): an off device then holds a larger swing before it conducts, and its junction capacitance drops. Receive insertion loss is the main figure, because it adds directly to the receiver's noise figure.

```
 ANT ─┬──────── coil ──────── COM ─┬──────────── TX arm ── TX
      ├ ant_esd  (model, Q 15)     ├──────────── RX arm ── RX
      └ C1 to VSS                  └ C2 to VSS   ▲ gates and bodies
 TXEN, BOOST, EN ──► ctrl ── TX_ON, RX_ON ──► arm_drv ×2
 CLK ──┬───────────► │  ▲                        ▲
       └─ clk_det ───┘  │ DEC                    │ VNEG
                        │                        │
        PUMP_PH, RAIL_GND ──► pump ──── VNEG ────┴── vdiv ── comp ──► DEC
 VREF ─────────────────────────────────────────────┘
 VDD ── rail_clamp ── VSS
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from `signoff sim` runs of `signoff/domas.toml` at each corner. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistors and capacitors), ss_hot (1.62 V, 70 C, high) and ff_hot (1.98 V, 70 C, low). The RF rows give the worst of VNEG at 0, -0.8 and -1.2 V over 2.36 to 2.48 GHz.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| rx_loss, receive insertion loss (dB) | at most 1.5 | 0.472 | 0.503 | 0.559 | 0.486 | sparam |
| s11_rx, antenna S11 in receive (dB) | at most -10 | -26.7 | -25.9 | -24.9 | -25.3 | sparam |
| s11_tx, antenna S11 in transmit (dB) | at most -10 | -26.7 | -25.9 | -24.9 | -25.3 | sparam |
| iso_ant_tx, ANT to TX isolation in receive (dB) | at least 20 | 38.9 | 37.7 | 36.2 | 39.1 | sparam |
| ip1db_boost, VNEG -0.8 V (dBm) | at least 10 | 18 or more | 18 or more | 18 or more | 18 or more | compress |
| ip1db_boost_stretch (dBm) | at least 13, stretch | 18 or more | 18 or more | 18 or more | 18 or more | compress |
| ip1db_normal, VNEG 0 (dBm) | at least 5, tt only | 15.1 | 15.8 | 16.2 | 14.4 | compress |
| vneg_high, highest rail from 10 us after EN (V) | -1.2 to -0.8 | -0.940 | -0.967 | -0.949 | -0.944 | boost |
| vneg_low, lowest rail from 10 us after EN (V) | -1.2 to -0.8 | -1.022 | -1.018 | -1.012 | -1.032 | boost |
| vneg_settle, EN to rail in window (us) | at most 10 | 3.26 | 3.87 | 3.76 | 3.06 | boost |
| idd_boost, boosted supply current (uA) | at most 80, tt only | 14.5 | 12.5 | 12.1 | 18.8 | boost |
| function, whole-circuit receive loss with the rail regulating (dB) | at most 1.5 | 0.481 | 0.510 | 0.562 | 0.498 | boost |
| function_tt, failed steps of the mode sequence | 0, tt only | 0 | | | | system |
| startup, failed power-up checks | 0 | 0 | 0 | 0 | 0 | startup |

The mismatch rows come from the tt `boost` run with its 16 fixed-seed mismatch samples (`signoff sim signoff/domas.toml boost --corner tt`, schematic). Over the samples the rail's highest level lies between -0.982 and -0.922 V (vneg_high_mismatch, limit -1.2 to -0.8 V) and its lowest between -1.041 and -0.994 V (vneg_low_mismatch). The settling time lies between 3.26 and 3.36 us and the supply current between 12.1 and 15.3 uA.

The boosted compression point lies beyond the largest step of the bench (18 dBm), so it is printed as that step, a lower bound. Figures outside a row's corners (ip1db_normal and idd_boost away from tt) are printed for information. The model agreement, logic bench, reset test and flow rows are not built yet and stand in `signoff/pending`.

![Rail from enable at tt](doc/rail_boost_tt.png)

![Compression at tt](doc/compress_tt.png)

The two plots are written by `make plots` (`tools/plot_datasheet.py`) from the tt runs of `boost` and `compress` on the schematic.

## Getting started

You need the tools of this machine image on the PATH (ngspice, xschem, Yosys, OpenROAD, Icarus Verilog and `signoff`) and the SKY130 PDK under `$PDK_ROOT`. Two commands do everything:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, netlists every cell, synthesises `ctrl`, and runs the whole circuit in the `boost` bench at tt, printing its figures |
| `make test` | Installs the Python packages and runs the measurement tests |

`make blocks` runs the two block decks below, and `.ci/run` is the whole CI job: build, tests, then `signoff run` on each configuration in `signoff/`, then the pending list.

## Sign-off

The project needs the `signoff` command, which judges each locked row of the specification over the corners tt, ss_cold, ss_hot and ff_hot and a 16-sample fixed-seed mismatch run. Only `SIGNOFF PASS`, its last line, is signed off. While any row or part stands in `signoff/pending`, the verdict is `SIGNOFF OPEN`. The locked limits are in `signoff/domas.limits.toml`, and `signoff/domas.toml` lists the leaf cells and benches. Every block is still a schematic, so every figure in this file comes from the schematic.

To run one bench at one corner while you work:

```
make netlist ctrl
signoff sim signoff/domas.toml sparam --corner tt
signoff sim signoff/domas.toml boost --corner tt --samples 0
```

Without `--samples 0`, `boost` also runs its 16 mismatch samples.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| ANT | RF | 0 V DC | Antenna, 50 ohm |
| TX | RF in | 0 V DC | From the power amplifier, 50 ohm |
| RX | RF out | 0 V DC | To the low-noise amplifier, 50 ohm |
| VDD | supply | 1.62 to 1.98 V | Only supply |
| VSS | ground | 0 V | Substrate and ground |
| CLK | in | VDD logic | 10 MHz pump clock |
| VREF | in | 1.0 V | Reference, sets VNEG = -VREF |
| EN | in | VDD logic | Enable. Low resets the control and isolates both paths |
| TXEN | in | VDD logic | 1 transmits (TX to ANT), 0 receives (ANT to RX) |
| BOOST | in | VDD logic | Range select, 1 is the boosted range |
| READY | out | VDD logic | The selected range and state are reached |

The RF ports must be AC-coupled or held at 0 V outside. COM, TX and RX each have a DC return to VSS inside.

## Bias states

| State | On gate | On body | Off gate | Off body | VNEG |
|---|---|---|---|---|---|
| Normal range | VDD | VSS | VSS | VSS | Held at VSS by the rail switch |
| Boosted range | VDD | VSS | VNEG | VNEG | -0.8 to -1.2 V, regulated to -VREF |
| Disabled (EN low, no clock, power-up) | Both series devices off, both shunt devices on | | | | Held at VSS |

## Blocks

Leaf cells are xschem schematics in `cells/`, netlisted by the Makefile into `build/spice/`. The levels above them are hand-written SPICE in `spice/`, and the control logic is SystemVerilog in `rtl/`.

| Block | Form | Contents |
|---|---|---|
| `rf_switch` | xschem | Four nfet_01v8 at L 0.15 um, each in its own p-well inside one deep n-well tied to VDD through a res_high_po. Series devices 280 um (Ron 3.2 ohm at tt, 4.1 ohm at ss_hot), shunt devices 100 um. Gate and body fed through 20 kohm res_high_po. C2 (0.15 pF MIM) at COM and DC returns on COM, TX and RX |
| `ant_esd` | xschem | D1 from ANT to VDD, four diodes in series from VSS to ANT in isolated p-wells, C1 (0.17 pF MIM) and a 100 fF pad estimate |
| `rail_clamp` | xschem | RC trigger, three inverters and a 2000 um nfet_01v8 clamp |
| `coil` | SPICE | 1.6 nH with the series resistance of a Q of 15 at 2.42 GHz |
| `rf_front` | SPICE | `ant_esd`, `coil` and `rf_switch` |
| `ls_neg` | xschem | Cross-coupled g5v0d10v5 level shifter with buffered outputs GS and GH swinging from VDD to VNEG |
| `body_drv` | xschem | Two g5v0d10v5 NMOS for each body net in the VNEG p-well, gated from GS and GH |
| `arm_drv` | SPICE | `ls_neg` and `body_drv` for one arm |
| `cp_neg` | xschem | Cross-coupled inverting charge pump with 2 pF flying MIMs, NMOS resets and switched transfer p-wells, the 50 pF reservoir and the rail switch |
| `pump` | SPICE | `cp_neg` with one `ls_neg` for the pump phase and one for the rail switch |
| `vdiv` | xschem | Two interleaved 250 kohm res_high_po strings from VREF to TAP to VNEG, and a MIM on TAP |
| `comp` | xschem | StrongARM latch with a PMOS input pair, then an SR latch with a set input. DEC = 1 asks for charge |
| `clk_det` | xschem | Missing-clock detector. CLK_OK is low at power-up and after about 1 to 2 us without CLK |
| `ctrl` | SystemVerilog | Sequencing, synthesised by Yosys to 67 sky130_fd_sc_hd cells and written as a transistor netlist |
| `domas` | SPICE | The whole IP |

Until a block is drawn it carries estimated wire loads (capacitors named `Cw`). The p-well-to-deep-n-well junctions of the switch and the ESD string are estimated capacitors, because the PDK diode gives a false operating point on such nodes in ngspice (see `doc/failures.rst`).

The control logic runs on CLK. EN low or CLK_OK low resets it at once, and a two-flop synchroniser releases the reset. TXEN and BOOST pass through two-flop synchronisers. The arm state is one 2-bit register (off, transmit, receive), so both arms are never on together, and a change of TXEN passes through off for one cycle. BOOST high releases RAIL_GND and enables the pump one cycle later. The comparator clock is CLK gated by an enable that changes on the falling edge, and COMP_SET holds the comparator latch set while the clock is gated. DEC is sampled on the falling CLK edge, the first two decisions after ungating are ignored, and PUMP_PH toggles only on a valid request for charge. READY needs the arm at its wanted state and, in the normal range, the rail switch on for 16 cycles, or in the boosted range a fresh "at target" decision after a request for charge.

## Benches

Every bench is a plain ngspice deck in `bench/` that prints the figure names of the locked limits. Clocks and controls come through 200 ohm with 200 ps edges. The whole-circuit benches start from initial conditions with the supply present, because the whole circuit has no operating point that ngspice finds (see `doc/failures.rst`), and their figures are computed by the measurement scripts in `tools/measure/`.

| Bench | What it runs | Figures |
|---|---|---|
| `sparam` | `rf_front` with both arm drivers, VNEG from the row, S-parameters over 2.36 to 2.48 GHz in both states | rx_loss_db, s11_rx_db, s11_tx_db, iso_ant_tx_db |
| `compress` | Same circuit in transmit, TX driven through 50 ohm at 2.42 GHz in 14 amplitude steps from -4 to 18 dBm | ip1db_dbm and the gate and body follow ratios of both off devices |
| `boost` | Whole `domas`, EN rising at 0.2 us in boosted receive, TXEN to transmit at 10.2 us and back at 11.0 us, current averaged from 11.8 to 13.8 us, a -10 dBm tone from ANT to RX from 13.85 us to the end at 14 us | settle_us, vneg_high_v, vneg_low_v (from 10 us after EN), idd_ua, rx_loss_db |
| `startup` | Whole `domas`, VDD ramped from 0 in 20 us with EN and BOOST high, and .ic setting both arms' level-shifter latches toward "on" at the start of the ramp | errors: arms joined, rail out of its window 10 us after VDD reaches 1.62 V, READY high in a wrong state, READY low at the end |
| `system` | Whole `domas` through normal and boosted receive and transmit, a 10 dBm transmit burst, BOOST 1 to 0 to 1 and a 30 us stop of CLK, with tones | errors, one for each failed step |

A figure that a run leaves out fails its row. The compression script prints the largest step with `ip1db_lower_bound = 1` when the gain stays within 1 dB up to it, so such a figure is a lower bound.

## Block decks

`make blocks` runs two block decks through `bench/blocks.toml`. They are not rows. Figures are from the schematic.

| Deck | Corner | Figure | Value | Budget |
|---|---|---|---|---|
| `bench/arm_drv_dc.sp`, VNEG -1.2 V | ff_hot | Current into VNEG, series body net (nA) | 0.103 | under 10 |
| | ff_hot | Current into VNEG, shunt body net (nA) | 0.094 | under 10 |
| | tt | Current into VNEG, each body net (nA) | 0.006 | under 10 |
| `bench/cp_neg_junction.sp`, pump with its level shifters and the divider | ss_cold | Largest junction forward bias (mV) | 235 | under 300 |
| | ss_cold | Time from 0 to -0.8 V (us) | 2.51 | under 5 |
| | ss_cold | Rail step of one transfer near -1.0 V (mV) | 11.6 | under 40 |
| | ff_hot | Largest junction forward bias (mV) | 181 | under 300 |
| | ff_hot | Time from 0 to -0.8 V (us) | 1.82 | under 5 |
| | ff_hot | Rail step of one transfer near -1.0 V (mV) | 21.8 | under 40 |

The junction figure covers every n+-to-p-well junction of the pump and its level shifters and each well against the deep n-well, from the first phase edge on. The p-well-to-deep-n-well diodes are read from node voltages, because the PDK diode model breaks charge conservation on the switched wells (see `doc/failures.rst`).

## Run time

One tt `boost` run (14 us of the whole circuit) took 11 minutes 51 seconds of wall time on one core, a tt `startup` run (31 us) 16 minutes 55 seconds and the tt `system` run (75 us) 36 minutes 54 seconds. The logic and the RF front end together make about 5,800 circuit equations, and ngspice spends about 12 ms on each Newton iteration. The locked rows need 20 `boost` runs, four `startup` runs and one `system` run. The tt `boost` run with its 16 mismatch samples alone took 40 minutes of wall time on 8 cores, so the whole CI run is over its 30-minute aim.

## Documents

- `doc/design_review.rst` keeps the review of the plan, each case with its fix and the run that covers it.
- `doc/failures.rst` keeps each design failure met, with its cause and fix.
- `signoff/pending` lists every row and part that is not met or not built yet, with its reason.
