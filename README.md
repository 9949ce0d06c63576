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

RESULTS_TABLE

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
```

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
| `startup` | Whole `domas`, VDD ramped from 0 in 20 us with EN and BOOST high, both arms' level shifters forced on by .ic | errors: arms joined, rail out of its window 10 us after VDD reaches 1.62 V, READY high in a wrong state, READY low at the end |
| `system` | Whole `domas` through normal and boosted receive and transmit, a 10 dBm transmit burst, BOOST 1 to 0 to 1 and a 30 us stop of CLK, with tones | errors, one for each failed step |

A figure that a run leaves out fails its row. The compression script prints the largest step with `ip1db_lower_bound = 1` when the gain stays within 1 dB up to it, so such a figure is a lower bound.

## Block decks

BLOCK_DECKS

## Run time

RUN_TIME

## Documents

- `doc/design_review.rst` keeps the review of the plan, each case with its fix and the run that covers it.
- `doc/failures.rst` keeps each design failure met, with its cause and fix.
- `signoff/pending` lists every row and part that is not met or not built yet, with its reason.
