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

The core (`rf_switch`, `ant_esd` and `rail_clamp`) is drawn in Magic, every position of the switch is a stack of two devices so that the boosted range carries as much power as the normal range, and every bench simulates its extracted netlist, `ant_esd` with two changes to the kit's diode models (see Layout). The other blocks are schematics.

## Results

The figures below come from one `signoff run signoff/domas.toml` on a clean clone of commit 723a29a with an empty HOME (`spec/values.csv` keeps its figures, and `spec/run.txt` names the run), which differs from this version only in the documents, the generated datasheet, the pending list and helpers shared by the measurements of `modes`, `system` and `startup` (the same checks, moved into `tools/measure/waveform.py`), on the extracted core (`rf_switch`, `ant_esd` and `rail_clamp` from their layouts, the other blocks from their schematics). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high resistors and capacitors), ss_hot (1.62 V, 70 C, high), ff_hot (1.98 V, 70 C, low) and fs_cold (fs, 1.62 V, 0 C, high resistors and low capacitors). The RF rows give the worst of VNEG at 0, -0.8 and -1.2 V over 2.36 to 2.48 GHz.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_cold | Bench |
|---|---|---|---|---|---|---|---|
| rx_loss, receive insertion loss (dB) | at most 1.5 | 0.534 | 0.575 | 0.633 | 0.541 | 0.530 | sparam |
| s11_rx, antenna S11 in receive (dB) | at most -10 | -21.2 | -19.3 | -18.9 | -23.3 | -21.9 | sparam |
| s11_tx, antenna S11 in transmit (dB) | at most -10 | -21.2 | -19.3 | -18.9 | -23.3 | -21.9 | sparam |
| iso_ant_tx, ANT to TX isolation in receive (dB) | at least 20 | 35.7 | 34.5 | 32.9 | 35.7 | 34.7 | sparam |
| ip1db_boost, VNEG -0.8 V (dBm) | at least 10 | 22.3 | 22.2 | 21.6 | 22.3 | 22.1 | compress |
| ip1db_boost_stretch (dBm) | at least 13, stretch | 22.3 | 22.2 | 21.6 | 22.3 | 22.1 | compress |
| ip1db_normal, VNEG 0 (dBm) | at least 5, tt only | 20.4 | | | | | compress |
| vneg_high, highest rail from 10 us after EN (V) | -1.2 to -0.8 | -0.950 | -0.963 | -0.954 | -0.952 | -0.955 | boost |
| vneg_low, lowest rail from 10 us after EN (V) | -1.2 to -0.8 | -1.017 | -1.018 | -1.011 | -1.027 | -1.008 | boost |
| vneg_settle, EN to rail in window (us) | at most 10 | 3.67 | 4.38 | 4.26 | 3.46 | 4.77 | boost |
| idd_boost, boosted supply current (uA) | at most 80, tt only; the standard cells of ctrl are simulated without junction areas or wiring, so the logic's share reads low | 15.4 | | | | | boost |
| function, whole-circuit receive loss with the rail regulating (dB) | at most 1.5 | 0.532 | 0.570 | 0.624 | 0.542 | 0.527 | boost |
| function_tt, failed steps of the mode sequence | 0, tt only | 0 | | | | | system |
| modes, failed steps of the control sequence without RF, own row | 0 | 0 | 0 | 0 | 0 | 0 | modes |
| startup, failed power-up checks | 0 | 0 | 0 | 0 | 0 | 0 | startup |
| stress_rf, excess over a device rating added by the RF drive up to 16 dBm (V), own row | at most 0 | 0 | 0 | 0 | 0.050 | 0 | stress |
| hot_switch, excess over a device rating added by an arm change or a disable under 14 dBm at TX or 17 dBm at ANT, boosted (V), own row | at most 0 | 0 | 0 | 0 | 0.181 | 0 | stress_hot |
| model_agreement, model against transistors, receive loss (dB) | at most 0.3 | 0.0009 | 0.0008 | 0.0019 | 0.0012 | 0.0006 | model |
| model_rx_loss, model receive loss (dB), own row | at most 1.5 | 0.533 | 0.574 | 0.631 | 0.540 | 0.530 | model |
| logic_bench, failed checks of the RTL bench | 0 | 0 | | | | | logic |
| logic_reset, unknown outputs of the gate netlist after reset | 0 | 0 | | | | | logic |
| flow_setup, worst setup slack, slow Liberty, 5% derate (ns) | at least 0 | 27.311 | | | | | flow |
| flow_hold, worst hold slack, fast Liberty, 5% derate (ns) | at least 0 | 0.476 | | | | | flow |
| flow_route, routing violations | 0 | 0 | | | | | flow |

The stress_rf and hot_switch rows are missed at ff_hot only and stay in `signoff/pending` (see Device ratings and Hot switching); stress_rf is printed as out of reach with its three records. Every other row is met.

The mismatch rows come from the 16 fixed-seed samples of the tt `boost` run in the same sign-off run. Over the samples the rail's highest level lies between -0.971 and -0.938 V (vneg_high_mismatch, limit -1.2 to -0.8 V) and its lowest between -1.035 and -1.006 V (vneg_low_mismatch). In the `modes` runs of the same sign-off run, at the five corners, READY fell 1050 to 1750 ns after VREF was lost, with the rail at -0.978 to -0.988 V, and 450 to 551 ns after VREF stepped to 1.8 V, with the rail at -1.023 to -1.050 V.

Every compression point is found within the 24 dBm of the bench. Figures outside a row's corners are printed for information. The logic and flow rows have no process corner, so they stand under tt. The model rows come from the model on parameters simulated on the extracted core, the logic rows from the RTL and its gate netlist, and the flow rows from the routed database.

The drawn blocks have their own rows, each in a configuration of kind analog (`signoff/CELL.toml`) with the same corners, judged on the extracted layout after DRC (the kit's KLayout deck and Magic's full rules) and LVS.

| Block | Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_cold |
|---|---|---|---|---|---|---|---|
| `rf_switch` | series_ron, on-resistance of the worse series stack (ohm) | at most 4.5 | 2.69 | 2.99 | 3.64 | 2.86 | 2.80 |
| `ant_esd` | ant_leak, leakage at ANT for +1.6 and -1.6 V (uA) | at most 1 | 0.022 | 0.002 | 0.52 | 0.52 | 0.002 |
| `rail_clamp` | hbm_vdd_peak, VDD peak during a 1.33 A HBM pulse (V) | at most 3.6 | 2.23 | 2.33 | 2.27 | 2.33 | 2.15 |

The 3.6 V limit of hbm_vdd_peak is twice the nominal supply, well under the drain snapback and short-pulse oxide limits of the 1.8 V devices on VDD.

![Rail from enable at tt](doc/rail_boost_tt.png)

![Compression at tt](doc/compress_tt.png)

The plots are written by `make plots` (`tools/plot_datasheet.py`) from the tt runs of `boost` and `compress` and from the Touchstone files, all with the extracted core. `doc/datasheet.rst` is the datasheet, with every figure's source and run.

## Getting started

You need the tools of this machine image on the PATH (ngspice, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD, Icarus Verilog and `signoff`) and the SKY130 PDK under `$PDK_ROOT`. Two commands do everything:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, netlists every cell, draws the core, synthesises `ctrl`, and runs the whole circuit in the `boost` bench at tt, printing its figures |
| `make test` | Installs the Python packages and runs the measurement tests |

`.ci/run` is the whole CI job: build, tests, then `signoff run` on each configuration in `signoff/`, then the pending list. The runs outside CI are `make blocks` (block decks), `make crossings` (the crossings of the ranges), `make esd-bipolar` (the ESD string's parasitic bipolars), `make layout-png` (the layout pictures in `doc/`), `make model-sweeps` (the model's sweeps in `doc/model/`), `make touchstone` (the Touchstone files in `doc/touchstone/`), `make plots` and `make datasheet` (the datasheet from the last `signoff run`), `make logic` and `make flow` (the logic bench and the flow, outside `signoff`), `make logic-corners` (one flop and the synthesised counter at the skewed corners), and `make modes-vref` (the `modes` bench at tt with its last VREF step at 0.7 and 1.25 V, `doc/modes_vref.txt`).

## Sign-off

The project needs the `signoff` command, which judges each locked row of the specification over the corners tt, ss_cold, ss_hot, ff_hot and fs_cold and a 16-sample fixed-seed mismatch run. Only `SIGNOFF PASS`, its last line, is signed off. While any row or part stands in `signoff/pending`, the verdict is `SIGNOFF OPEN`. The locked limits are in `signoff/domas.limits.toml`, and `signoff/domas.toml` lists the leaf cells, their layouts and the benches. `signoff/rf_switch.toml`, `signoff/ant_esd.toml` and `signoff/rail_clamp.toml` sign off the drawn blocks.

To run one bench at one corner while you work:

```
make netlist layout ctrl
signoff sim signoff/domas.toml sparam --corner tt
signoff sim signoff/domas.toml boost --corner tt --samples 0
signoff extract bench/extract.toml rf_switch
```

Without `--samples 0`, `boost` also runs its 16 mismatch samples. `signoff extract` matches one drawn block in seconds and writes `build/extracted/CELL.spice`.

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
| Arm change, boosted range | VDD | VSS | Off series stacks parked at VSS, the new arm's shunt stack at VNEG | As the gates | Regulated |
| Disabled (EN low, no clock, power-up) | Both series stacks off and parked at VSS, both shunt stacks on | | | | Held at VSS |

An arm change passes through one cycle with both arms off. Each arm driver has a PARK input from `ctrl` that ties the low rail of its gate and body buffers to VSS in place of VNEG. `ctrl` parks both arms for the cycle with both off and while disabled, and releases the off arm to VNEG one cycle after the new arm is on. With both series stacks off, COM is open and its swing nearly doubles for a drive at ANT, so series gates at VNEG would leave the off series devices over their ratings. Parked at VSS they hold the normal-range bias, which holds every rating at the drive levels of the hot-switching rating. READY rises at the earliest one whole cycle after the release.

## Blocks

Leaf cells are xschem schematics in `cells/`, netlisted by the Makefile into `build/spice/`. The levels above them are hand-written SPICE in `spice/`, and the control logic is SystemVerilog in `rtl/`. The drawn blocks are Magic Tcl scripts in `layout/`, built into `build/layout/CELL.mag` by `make layout`.

| Block | Form | Contents |
|---|---|---|
| `rf_switch` | xschem, drawn | Four stacks of two nfet_01v8 at L 0.15 um, each device in its own p-well inside one deep n-well tied to VDD through 75 kohm. Series stacks 680 um at COM and 480 um at the port (Ron 2.7 ohm at tt and 3.6 ohm at ss_hot, extracted), shunt stacks 240 um at the port and 170 um at VSS. Each gate fed through its own res_high_po (8 kohm on the 680 um devices, 10 kohm on the 480 um devices, 20 kohm on the shunts), each body through 20 kohm, and 60 kohm across each device for the middle node's DC level. C2 (8.5 um MIM) at COM and 60 kohm DC returns on COM, TX and RX |
| `ant_esd` | xschem, drawn | D1 (pd2nw_05v5) from ANT to VDD, four pw2nd_05v5 in series from VSS to ANT, each in its own p-well inside a deep n-well at VDD, and C1 (9 um MIM) at ANT |
| `rail_clamp` | xschem, drawn | RC trigger (250 kohm and 2 pF), three inverters and a 2000 um nfet_01v8 clamp |
| `coil` | SPICE | 1.6 nH with the series resistance of a Q of 15 at 2.42 GHz |
| `rf_front` | SPICE | `ant_esd`, `coil`, `rf_switch` and a 100 fF estimate of the ANT pad |
| `ls_neg` | xschem | Cross-coupled g5v0d10v5 level shifter with buffered outputs GS and GH swinging from VDD to VLOW (VNEG, or VSS while the arm is parked) |
| `body_drv` | xschem | Two g5v0d10v5 NMOS for each body net in the VNEG p-well, gated from GS and GH, pulling down to VLOW |
| `park_sw` | xschem | Two g5v0d10v5 NMOS in the VNEG p-well that switch an arm driver's VLOW to VSS (20 um, parked) or to VNEG (10 um, released), each gated from its own `ls_neg` copy of PARK |
| `arm_drv` | SPICE | `ls_neg`, `body_drv` and `park_sw` for one arm, and a second `ls_neg` for PARK |
| `cp_neg` | xschem | Cross-coupled inverting charge pump with 3 pF flying capacitors (MIMs on metal3 and metal4 stacked), NMOS resets and switched transfer p-wells, the 100 pF reservoir (ten 5 pF MIMs on metal4 over ten on metal3) and the rail switch |
| `pump` | SPICE | `cp_neg` with one `ls_neg` for the pump phase and one for the rail switch |
| `vdiv` | xschem | Two interleaved 250 kohm res_high_po strings from VREF to TAP to VNEG, and a MIM on TAP |
| `comp` | xschem | StrongARM latch with a PMOS input pair, then an SR latch with a set input. DEC = 1 asks for charge |
| `clk_det` | xschem | Missing-clock detector. CLK_OK is low at power-up and after about 1 to 2 us without CLK |
| `ctrl` | SystemVerilog | Sequencing, synthesised by Yosys to 68 sky130_fd_sc_hd cells and written as a transistor netlist |
| `domas` | SPICE | The whole IP |

The blocks that are still schematics carry estimated wire loads (capacitors named `Cw`). The p-well-to-deep-n-well junctions of the level shifters and body drivers are left out, and those of the pump are read from node voltages, because the PDK diode gives a false operating point on such nodes in ngspice (see `doc/failures.rst`).

The control logic runs on CLK. EN low or CLK_OK low resets it at once, and a two-flop synchroniser releases the reset. TXEN and BOOST pass through two-flop synchronisers. The arm state is one 2-bit register (off, transmit, receive), so both arms are never on together, and a change of TXEN passes through off for one cycle. BOOST high releases RAIL_GND and enables the pump one cycle later. The comparator clock is CLK gated by an enable that changes on the falling edge, and COMP_SET holds the comparator latch set while the clock is gated. DEC is sampled on the falling CLK edge, the first two decisions after ungating are ignored, and PUMP_PH toggles only on a valid request for charge. READY needs the arm at its wanted state and, in the normal range, the rail switch on for 16 cycles, or in the boosted range a fresh "at target" decision after a request for charge. In the boosted range an arm change waits, before the old arm turns off, for READY, for an "at target" decision taken after the arms last moved, or for 4 cycles, so that fast TXEN changes cannot dump charge faster than the pump recovers it; READY itself rises only on a decision taken after the arms last moved. One counter serves three purposes: it counts the rail switch's cycles in the normal range, the cycles since the arms last moved while READY is low in the boosted range, and runs of one decision while READY is high, where a run of more than 4 requests or 16 "at target" decisions clears READY: a stalled loop (VREF lost, VREF beyond the pump's reach, a stopped pump). A planted fault removes each of the two.

## Layout

Each drawn block is one Magic Tcl script that places the kit's device generators and wires them by hand. Ports are labelled on metal5, and the inner nets that benches probe or set keep their schematic names as labels. The drawn blocks' schematics hold only kit devices, with the models that Magic extracts.

| Block | Size | Layout |
|---|---|---|
| `rf_switch` | 147.0 x 84.2 um | The eight devices in their own p-wells inside one deep n-well with its n-well ring, the arms mirrored about COM. Each stack stands as a column of two rows, top device above bottom device, joined by one short wide middle strap on metal2 to metal5. COM runs on metal5 over both series tops and up through C2, TX and RX on metal5 bands under their series bottoms and shunt tops. Each shunt bottom and C2 return to a VSS pin on its own side on metal5. The finger straps carry separate via squares, because Magic's resistance extraction joins a solid via area to its metals at one point. The gate and well lines run down to the feed bank below the deep n-well, and the 60 kohm resistors stand in columns beside each arm |
| `ant_esd` | 54.8 x 43 um | Each diode two 1 x 25 um stripes (area 50 um2, perimeter 104 um). The four string p-wells in one deep n-well at VDD, D1 in its n-well, beside the ANT pin. C1 over bare substrate. ANT, VDD and VSS stacked to wide metal5 |
| `rail_clamp` | 62 x 60.6 um | M7 as 100 fingers of 20 um in its tap ring, VDD and VSS plates over it on metal2 to metal5 (150 and 210 via4 cuts). The inverters beside the clamp gate, R1 a 10-segment serpentine, C1 over no active device |

![rf_switch](doc/rf_switch_layout.png)

![ant_esd](doc/ant_esd_layout.png)

![rail_clamp](doc/rail_clamp_layout.png)

The pictures are written by `make layout-png` (`tools/plot_layout.py`, KLayout's Python module) from the GDS of the built layouts.

Magic extracts the well capacitances but no well diodes, so the estimated well capacitors and the kit's well diodes are gone from the drawn schematics. The extraction of `rf_switch` gives 55 and 38 fF from the p-wells of the 680 and 480 um series devices to the deep n-well, 21 and 17 fF from those of the 240 and 170 um shunt devices, and 439 fF from the deep n-well to VSS. Each string p-well of `ant_esd` has 16 fF of well area capacitance against VDD (22 fF with its wiring), and its deep n-well 148 fF to the substrate.

Magic writes each finger of a drawn device as its own transistor, 314 in `rf_switch` and 113 in `rail_clamp`. ngspice would then evaluate the same model once for each finger, so the netlists that `signoff/domas.toml` simulates are the extractions of `signoff extract` with the parallel fingers of each device written once for each orientation, with `m` and `mult` set to their count (`tools/merge_fingers.py`, 16 and 11 devices). Fingers drawn the other way round stay apart, because BSIM4 splits the gate charge by the sign of Vds: with all of them merged one way, the model deck's follow ratios at VNEG 0, where the off devices sit at Vds = 0, moved by up to 0.06 at ss_hot. The fingers share every node in a capacitance-only extraction, so the merge is exact: `sparam` at tt gives the same rx_loss to 0.0001 dB, `compress` the same normal-range point to 0.01 dB, and `stress` the same excess to 0.1 mV. `mult` keeps the kit's mismatch of the whole device. The analog configurations still run DRC and LVS on the layouts and simulate their own extractions.

`ant_esd` needs two changes to the kit's plain diodes before it simulates, both made on its extraction by the Makefile (`build/esd/`). The plain pw2nd_05v5 and pd2nw_05v5 carry a series resistance of almost zero ohms, which makes the operating point singular, so the simulated netlists set it to zero, as the kit's own `_esd` models do. The pw2nd_05v5 sidewall stops every transient with "timestep too small" at the first drive step, so the netlist that `signoff/domas.toml` simulates leaves the string diodes' perimeter out (about 2 fF a diode and a third of the string's reverse current). That netlist serves every bench of `signoff/domas.toml`, the small-signal ones too. The `ant_leak` row keeps the perimeter, because its operating point runs. Each configuration names its netlist with `extracted` beside the `layout` key, so signoff matches it against the schematic and against Magic's capacitance. `rf_switch` and `rail_clamp` reach `signoff/domas.toml` the same way, with their merged extractions as `extracted`. The missing sidewall stands in `signoff/pending`.

The stacks cost receive loss and match. On the extracted core the single-device switch gave rx_loss 0.440, 0.478, 0.537 and 0.449 dB, s11_rx -24.7, -22.2, -21.5 and -26.9 dB and iso_ant_tx 35.7, 34.5, 32.8 and 35.6 dB at tt, ss_cold, ss_hot and ff_hot. The stacked switch gives 0.535, 0.575, 0.633 and 0.542 dB, -21.2, -19.3, -18.9 and -23.3 dB and 35.7, 34.5, 32.9 and 35.6 dB (Results). The extra loss comes from the wider devices' capacitance at COM, TX and RX and from the gate and body feeds of two on devices in each path. C2 is still 8.5 um. On a copy of the extraction with C2 at 4.5 um, outside the project, S11 at tt came to -24.7 dB and the loss fell by 0.03 dB, because the stacks now carry much of the COM-end capacitance of the pi match. The drawn series stacks have a lower on-resistance than their schematic, because the schematic symbol's source and drain resistance (nrd, nrs) adds resistance that Magic does not write. COM no longer couples to TX and RX through interleaved finger metal, but each middle node couples to its stack's ends (139 fF to COM and 98 fF to TX for the TX series stack).

`make sparam-rc` runs `sparam` and the series on-resistance on the switch's extraction with contact and wire resistance as well (`parasitics = "rc"`, `bench/rc.toml`), at every corner. The rows stay on the capacitance-only extraction. The figures are the worst over VNEG 0, -0.8 and -1.2 V, from one run of this version:

| Figure | tt | ss_cold | ss_hot | ff_hot | fs_cold |
|---|---|---|---|---|---|
| rx_loss, resistance extraction (dB) | 0.659 | 0.701 | 0.759 | 0.665 | 0.655 |
| s11_rx, resistance extraction (dB) | -20.8 | -19.0 | -18.6 | -22.7 | -21.5 |
| iso_ant_tx, resistance extraction (dB) | 32.6 | 31.7 | 30.6 | 32.8 | 31.8 |
| series Ron, resistance extraction (ohm) | 4.01 | 4.32 | 4.96 | 4.19 | 4.12 |

On the switch with single devices the same run gave 0.60 and 0.70 dB of receive loss and 28.6 and 27.1 dB of isolation at tt and ss_hot, with 4.23 and 5.19 ohm. The metal5 returns on each side raise the isolation by 4 dB. The stacks add about 0.06 dB of loss, and the Ron with contacts still misses the 4.5 ohm budget at ss_hot, because about 1.2 ohm sits in the contacts inside the generated fingers (one contact every 0.34 um along each 10 um stripe) and scales only with the total width. About 10% more series width would meet it. The case stands in `signoff/pending`, and the aim of 0.5 dB at tt and 0.6 dB at ss_hot on this extraction is not reached.

## Device ratings

The `stress` bench starts with the arms in the other state, changes them at 2 ns, and judges from 120 ns on, once the stacks' middle nodes have settled through their 60 kohm. It then drives `rf_front` with both arm drivers in steps of 6 ns from 4 to 18 dBm at 2.42 GHz, after 10 ns with no drive. In transmit (mode 1) the drive comes into TX, and in receive (mode 0) into ANT, each through 50 ohm, in the normal range (VNEG 0) and in the boosted range with VNEG at -1.2 V, the far end of the rail window. `tools/measure/stress.py` reads the deck's netlist, finds every kit device under it, and judges each terminal pair against the kit's rating, from the SKY130 PDK documentation, Device Details, "Operating Voltages where SPICE models are valid" of each device. The forward bias of a body junction is printed, not judged by a row: its column is the range where the kit's models hold, not a damage limit, and a forward-biased n+ to p-well junction under the deep n-well is also the emitter of a vertical npn that the models leave out.

| Class | Gate to source and drain | Drain to source | Body junctions, reversed | Body forward (model range) |
|---|---|---|---|---|
| nfet_01v8, pfet_01v8 (1.8V NMOS FET, 1.8V PMOS FET) | 1.95 V | 1.95 V | 1.95 V | 0.3 V (n), 0.1 V (p) |
| nfet_g5v0d10v5, pfet_g5v0d10v5 (5.0V/10.5V NMOS FET, PMOS FET) | 5.5 V | 11.0 V | 5.5 V | 0 V |
| cap_mim_m3_1 (MiM Capacitor) | | | | 5.0 V across the plates |
| pw2nd_05v5, pd2nw_05v5 | | | 5.0 V | |

The kit gives no gate-to-body rating, so gate to body is held to the gate-to-source rating in accumulation, where the oxide takes all of it. Resistors are not judged. The bench prints the excess at zero input (`zero_excess_CLASS_v`), the excess during the arm change (`switch_excess_v`), the excess that the drive adds beyond the larger of the rating and the zero-input level (`rf_excess_CLASS_v` up to the rated input of 16 dBm, and `rf_excess_NNdbm_v` at each step), the largest forward bias of any body junction (`body_forward_v`) and the highest step with every body junction within the model range (`body_forward_safe_dbm`), the highest step at which nothing is added (`safe_input_dbm`), the supply current, and for each off stack its split (`split_MIDDLE`, the smaller share of the stack's swing that one device holds at 16 dBm) with each device's gate-to-source, gate-to-drain, drain-to-source and junction peaks. The row `stress_rf` holds `rf_excess_v` at 0 V at every corner.

Every switch position is a stack of two devices, the one at the swinging end 1.2 times and the other 0.85 times twice the width of a single device, so each holds about half of the swing that a single device held. The same `signoff run` gives, on the extracted core:

| Corner | Normal, transmit | Normal, receive | Boosted, transmit | Boosted, receive | Highest step within every rating, boosted transmit |
|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 17 dBm |
| ss_cold | 0 | 0 | 0 | 0 | 17 dBm |
| ss_hot | 0 | 0 | 0 | 0 | 17 dBm |
| ff_hot | 0.032 (on TX series device, gate to source) | 0.030 | 0.050 | 0.048 | under 4 dBm |
| fs_cold | 0 | 0 | 0 | 0 | 17 dBm |

Figures are rf_excess_v in volts up to 16 dBm. In the normal range and in boosted receive every device stays within its rating up to the 18 dBm top step at every corner but ff_hot. The splits of the off stacks lie between 0.448 and 0.480, and the device at the quiet end holds the larger share, so the 1.2 to 0.85 sizing slightly overshoots an even split.

The body junctions stay within the 0.3 V of the models' range up to 10 dBm in the normal range at every corner, and up to 13 dBm in the boosted range (14 dBm at tt and ss_cold, 15 dBm at fs_cold), from `body_forward_safe_dbm` in the same run. Above that the switch devices' bodies forward-bias on the RF peaks, 0.47 to 0.50 V by 16 dBm in the normal range and 0.33 to 0.41 V in the boosted range (`body_forward_v`). No row judges this: 0.3 V is where the kit's models stop being valid, not a damage limit, and the forward-biased n+ to p-well junction under the deep n-well is the emitter of a vertical npn that the models leave out. The datasheet gives these levels beside the voltage ratings as the limit of the models' validity, so the voltage ratings above 10 and 13 dBm rest on the models outside that range.

At ff_hot the specification's supply of 1.98 V already puts 0.03 V over the 1.95 V rating on the gate oxide of every on switch device and every 1.8 V device across the supply, with no RF at all. The gate of an on device follows the mean of its drain and source, so the RF current's drop across the channel adds to its gate-to-source voltage on one half-cycle: 0.017 V at 4 dBm and 0.050 V at 16 dBm. The specification keeps the on gates at VDD, and only a gate level below VDD near the top of the supply would meet the row, so it stays open there, printed as unmet and out of reach. `make stress-rf-attempts` runs each of three attempts at ff_hot in a scratch copy of a committed tree and writes its record:

| Attempt | Largest rf_excess_v at ff_hot, both ranges and modes | Record |
|---|---|---|
| Equal stacks (560 and 200 um) with 10 and 20 kohm gate feeds, schematic | 0.034 V | `records/stress_rf/attempt1.txt` |
| Unequal stacks as drawn (680 and 480 um, 240 and 170 um) | 0.039 V on the schematic, 0.050 V extracted | `records/stress_rf/attempt2.txt` |
| Gate feeds of 20 and 40 kohm on every device, schematic | 0.044 and 0.063 V | `records/stress_rf/attempt3.txt` |

A larger feed resistance makes it worse, because the cause is the channel drop and not the feed. The highest TX input at which every device stays within its rating is 18 dBm in the normal range and 17 dBm in the boosted range at tt, ss_cold, ss_hot and fs_cold, with VNEG at its -1.2 V limit, and 18 dBm at ANT in receive in both ranges. These are the absolute maximum inputs of the datasheet. Before the stacks, the boosted range held only 12 dBm, and the single off device in receive went 0.39 V over its rating at 16 dBm at tt.

The RF inputs are rated against the supply by `make rated-supply`, outside CI: `stress` at ff and ss at 70 C (`bench/rated.toml`, the core extracted as in the sign-off) with VDD stepped from 1.80 to 1.98 V in 0.02 V steps, in both ranges and both modes. `doc/rated_supply.csv` (generated, from commit 4e7389b) gives each case's zero-input excess and the excess at 16 dBm. 16 dBm holds every rating up to 1.90 V in every case, and in the normal range at ff to 1.92 V; at 1.92 V the boosted range at ff is 0.020 V over, and at 1.98 V every case 0.030 to 0.050 V over. The datasheet therefore rates the RF inputs for VDD up to 1.90 V, and the ff_hot rows at 1.98 V are measured at a supply where the RF inputs are not rated.

A second deck, `bench/stress_rail.sp` (`make blocks`), judges the whole circuit from 4.6 to 6.4 us of a boosted run with the rail regulating and an arm change each way, with no RF, at reltol 1e-4: at the default 1e-3 a long step flipped the SR latch of `comp` at ff_hot and left its stack node 1 V above VDD, which the tighter run does not show. One run of it at tt, ff_hot and ss_cold on commit 8edd50e (the core extracted, the rest from schematics) gave, from the `block` lines of its logs:

| Figure | tt | ff_hot | ss_cold |
|---|---|---|---|
| Excess of any g5v0d10v5 device (pump, level shifters, body drivers, park switches) (V) | 0 | 0 | 0 |
| Largest junction forward bias outside the logic (V) | 0.253 | 0.290 | 0.207 |
| Excess of any 1.8 V device outside the logic and `comp` (V) | 0 | 0.072 (clock detector); 0.033 and 0.030 in the switch and the clamp, from the supply | 0 |
| Excess in `comp`, the SR latch's lower NMOS, drain to source (V) | 0.096 | 0.301 | 0 |
| Excess in the synthesised logic (V) | 0.319 | 0.444 | 0.121 |
| Junction forward bias in the synthesised logic (V) | 0.487 | 0.410 | 0.464 |

The largest forward bias outside the logic is a drain of the pump-phase level shifter. Before the 55 fF MIMs on the drains of its input pair, `comp` took those drains to -0.72 V every cycle (`doc/failures.rst`). The logic's figures come from internal nodes of the standard cells, which float from the run's `uic` start, and the SR latch's lower stack node dips to -0.25 V at ff_hot, so the case stands in `signoff/pending`.

## Hot switching

`bench/stress_hot.sp` keeps a constant 2.42 GHz drive on through the control's sequence: at TX from transmit (mode 1) or at ANT from receive (mode 0), through 50 ohm from 5 ns, on `rf_front` with both arm drivers. The arm drivers' ON and PARK inputs step at the control's clock edges, 100 ns apart, as `ctrl` makes them (`tb/ctrl_tb.sv` checks that sequence on the RTL; the deck does not run the synthesised netlist): the home arm off and both parked at 200 ns, the other arm on at 300 ns, the home arm released at 400 ns, the same back from 600 ns, and at 900 ns a disable, which turns the arm off and parks both at once. EN falling and the clock detector's reset after a clock stop both reset `ctrl` in that way. VNEG stays at its level after the disable, the worst case for the drivers' wells. `tools/measure/stress.py --hot` judges every terminal pair of every kit device in four windows: the steady home state with the drive on (120 to 195 ns), each change from its first edge to 100 ns after the release, the other state, and the disabled state. It prints the largest excess that the change adds over the larger of the pair's rating and its own peak in the steady state (`hot_excess_v`, with its parts for the changes, the other state and the disabled state), the steady state's own excess (`steady_excess_v`), the time after each arm's command at which every device is back within that floor (`hot_recover_ns`, 0 when nothing is added), and the largest forward bias of a body junction (`hot_body_forward_v`). Each level is its own run.

`make hot-rating`, outside CI, steps each case down 1 dB from its steady rating until the change adds nothing, at the five corners. `doc/hot_rating.csv` (generated, from commit ec8b150, the core extracted) records every run; the highest level at which the change adds nothing, in dBm:

| Case | tt | ss_cold | ss_hot | ff_hot | fs_cold |
|---|---|---|---|---|---|
| Normal range, TX driven | 14 | 18 | 18 | under 14 (0.178 V at 14) | 18 |
| Boosted range, TX driven | 14 | 17 | 17 | under 14 (0.181 V at 14) | 17 |
| Normal range, ANT driven | 18 | 18 | 18 | under 14 (0.053 V at 14) | 18 |
| Boosted range, ANT driven | 18 | 17 | 18 | under 14 (0.067 V at 14) | 17 |

With the series stacks parked at VSS while both arms are off, a drive at ANT adds nothing up to 18 dBm in the normal range and 17 dBm in the boosted range at every corner but ff_hot. Above that, at 18 dBm in the boosted range, ss_cold and fs_cold add 0.008 and 0.013 V for a moment after the new arm's command, and every device is back within its floor 116.4 and 117.6 ns after it. In transmit the cause is a state, not an edge: the TX shunt is on in receive, in the all-off cycle and while disabled, so a PA held on across a change drives into it, and its bottom device's gate at VDD meets the swing of its drain. At tt that is within the rating to 14 dBm (0.008 V over at 15 dBm), at the 1.62 V corners to 18 dBm. At ff_hot the supply alone puts the on gates 0.03 V over, and the PA's swing adds 0.15 V at 14 dBm at TX; at ANT the on devices' channel drop adds 0.02 to 0.05 V.

The datasheet gives 14 dBm at TX and 17 dBm at ANT as the hot-switching rating, and asks the user to hold TX at or below 14 dBm from a change of TXEN, EN or BOOST until READY. READY rises at the earliest one whole cycle after the release, 200 ns after the new arm's command at 10 MHz; at the rating no device leaves its floor at all at tt, ss_cold, ss_hot and fs_cold, and above it at ANT the last device is back 82 ns before READY can rise. The row `hot_switch`, of the project's own, runs `stress_hot` at the rating in the boosted range, where the parking acts, at every corner in CI, and holds `hot_excess_v` at 0 V. It is missed at ff_hot and stands in `signoff/pending`.

The rating falls as VDD rises, because the on TX shunt's gate sits at VDD. `make hot-rating-rated` runs the same search at ff and ss at 70 C on the rated supply of 1.90 V (`bench/rated.toml`), TX from 12 dBm in 2 dB steps. `doc/hot_rating_rated.csv` (generated, from commit 7da19f7) gives 4 dBm at TX in both ranges at ff and in the normal range at ss, and 2 dBm in the boosted range at ss (0.0002 V over at 4 dBm); at ANT, 18 dBm in the normal range and 16 dBm in the boosted range at both. So the 14 dBm at TX holds for VDD up to 1.8 V; up to the rated 1.90 V the PA must be at or below 2 dBm, in practice off, across a change.

## Rail budget of an arm change

An arm change passes through "both arms off" for one cycle. Before the parking, receive to transmit turned off the RX series stack in the first cycle and the TX shunt stack in the next, and transmit to receive did the mirror, so both directions dumped the same charge into VNEG before the pump's first transfer. The table below is that budget, from before the parking. The charge below was measured with current monitors on the stacked schematic, outside the project, and the rise is that charge with two cycles of divider current over the rail's whole capacitance.

| Corner | Series stack off (pC) | Shunt stack off (pC) | Rise on 50 pF | Rise on 100 pF |
|---|---|---|---|---|
| tt | 4.05 | 1.58 | 118 mV | 61 mV |
| ss_cold | 3.71 | 1.46 | 97 mV | 50 mV |
| ss_hot | 3.77 | 1.49 | 98 mV | 51 mV |
| ff_hot | 4.37 | 1.71 | 142 mV | 75 mV |
| fs_cold | 3.75 | 1.48 | 121 mV | 64 mV |

The reservoir is therefore 100 pF, and the flying capacitors grew from 2 to 3 pF to keep the settling time. `boost` prints the measured rise of each change (`rail_step_rx_tx_mv`, `rail_step_tx_rx_mv`). On the stacked schematic the receive-to-transmit rise fell from 130 to 75 mV at tt and from 163 to 93 mV at ff_hot.

With the parking, the off-going series stack's gates and bodies go to VSS, not to VNEG, so only the new arm's shunt stack dumps its charge into the rail, and the off arm's stack draws its own from the rail one cycle after the new arm is on, when it is released. The sign-off run of Results (commit 389701a, extracted core) gives a receive-to-transmit rise of 42.6 mV at tt, 35.5 at ss_cold, 46.6 at ss_hot, 65.0 at ff_hot and 51.0 at fs_cold, against 75 and 93 mV at tt and ff_hot before the parking, and 22 to 65 mV over the 16 tt samples; the transmit-to-receive rise is 26 to 42 mV at the five corners and 10 to 59 mV over the samples. The transmit-to-receive figure reads lower, because the rail has not recovered from the first change by then. Over 16 mismatch samples at ff_hot, run once outside CI on the stacked schematic, vneg_high lay between -0.957 and -0.910 V and vneg_low between -1.065 and -1.013 V.

## RF model

`model/` is a lumped network of the front end on numpy and scikit-rf (`model/README.md` gives its equations). At ANT it holds `ant_esd` (C1, the diodes and their wiring) and the 100 fF pad estimate, then the 1.6 nH coil with the series resistance of a Q of 15 at 2.42 GHz, then the switch as the branches of its three-port admittance at 2.42 GHz: each series device is 1/Ron when on and Coff when off, and each shunt device, C2 and the wells the same way. It gives the 3-port S-parameters in both states, and from them both losses, both isolations, both S11 and the receive noise figure, NF = 10 log10(1 + (L - 1) T / 290 K) at the corner's physical temperature. The compression figure is the conduction onset of the weaker off device, Vpk = (Vth(Vbs) - VNEG) / (1 - k_gate) with Vbs = VNEG + (1 - k_body) Vpk, so it is a lower bound of the 1-dB point. The same follow ratios give the TX input at which an off device reaches the 1.95 V rating from gate or body to drain (the model leaves out the body forward bias, which the `stress` bench prints).

The `model` bench simulates the block decks `bench/model_switch.sp`, `model_follow.sp`, `model_esd.sp` and `model_turnon.sp` at the corner on the extracted `rf_switch` and `ant_esd` with the schematic arm drivers, writes their parameters to `params.json` in its run folder, runs the model on them, and simulates `rf_front` with both arm drivers (`bench/model_front.sp`) for the transistor receive loss. Figures from the same `signoff run`, on parameters from the extracted core:

| Figure | tt | ss_cold | ss_hot | ff_hot | fs_cold |
|---|---|---|---|---|---|
| rx_loss_error_db, model against transistors (dB) | 0.0009 | 0.0008 | 0.0019 | 0.0012 | 0.0006 |
| Model receive loss (dB) | 0.533 | 0.574 | 0.631 | 0.540 | 0.530 |
| Model receive noise figure (dB) | 0.507 | 0.489 | 0.670 | 0.596 | 0.462 |
| Series Ron (ohm) and Coff (fF) | 2.69, 156 | 2.99, 163 | 3.63, 167 | 2.86, 148 | 2.79, 169 |
| TX shunt stack split | 0.459 | 0.459 | 0.459 | 0.460 | 0.455 |
| TX shunt top device k_gate, k_body | 0.423, 0.388 | 0.427, 0.398 | 0.405, 0.383 | 0.416, 0.372 | 0.434, 0.404 |
| Conduction onset, VNEG 0 (dBm) | 15.0 | 15.8 | 14.9 | 14.1 | 15.7 |
| Conduction onset, VNEG -0.8 V (dBm) | 23.0 | 23.4 | 23.1 | 22.5 | 23.5 |
| TX input at the rating, VNEG -1.2 V (dBm) | 17.8 | 18.0 | 18.0 | 17.6 | 18.1 |

The agreement is close because the decks and `rf_front` share their netlists, and the model's only approximation is to hold the branch elements constant over the band. Each device of an off stack holds its share of the stack's swing, and the onset and rating limit are the lowest over the four devices (`model/README.md`). In the normal range the onset lies 5.4 dB under the transistor 1-dB point at tt (15.0 against 20.4 dBm). In the boosted range the transistor point (21.6 to 22.3 dBm) does not move with VNEG, so something that the model leaves out (the ESD diodes at ANT or the on devices) compresses first, and the onset lies above it. The rating limit at VNEG -1.2 V, 17.6 to 18.1 dBm, agrees with the `stress` bench, whose highest step within every rating in boosted transmit is 17 dBm. `make model-sweeps` writes the loss, isolation and noise figure from 2.0 to 2.9 GHz at every corner, the onset against VNEG from -0.8 to -1.2 V and the rating-limited TX input into `doc/model/`, with `doc/model_band.png` and `doc/model_compression.png`. Those files were written before the stacks and are not yet regenerated.

## Control logic checks

`tb/ctrl_tb.sv` is a self-checking Icarus bench of `rtl/ctrl.sv` around a model of the rail: each pump transfer lowers VNEG by (VDD + VNEG) Cf / (Cf + Cout) with 3 pF and 100 pF, the divider and leakage raise it every cycle, each arm change dumps 4 pC as the new arm turns on and 1.5 pC as the old one is released, RAIL_GND pulls it to 0 V, and the comparator decides on each COMP_CLK edge with a 15 mV offset, held set by COMP_SET. It enables every mode, runs all twelve transitions, holds DEC at "at target" across the BOOST rise for 0 to 40 cycles, toggles TXEN every two cycles for 60 cycles in the boosted range, stalls the loop with READY high in four ways (VREF lost, VREF at 1.8 V beyond the pump's reach, a stopped pump, and the rail held at -1.3 V), prints what READY does with VREF at 0.7 and 1.25 V, disables the logic 60 times by EN, CLK_OK or a stopped clock at random points, and starts from 500 fixed-seed random register states, the illegal arm code and counts of 17 to 31 among them. From READY's first rise in the boosted range the rail must stay in its window whether READY is high or not, until BOOST falls, the logic is disabled or a stall is applied. A stall must clear READY within 24 cycles, before the rail leaves its window where the loop moves it, READY must stay low while the stall lasts, and rise again once the loop regulates. It checks at every edge that TX_ON and RX_ON are never both high, that an arm change passes through a whole cycle with both arms off, that READY is high only with the arm reached and the modelled rail in its window or the rail switch on for 16 cycles, that a disable reaches the safe state at once, and that the arms, RAIL_GND and the pump enable are right within four cycles of a change in the normal range, eight in the boosted range (the hold), and twelve from a random start, whose random synchroniser state can ask for a change of its own, with READY within the rail count plus five (21 cycles in the normal range). `tb/ctrl_reset_tb.sv` runs two copies of the synthesised gate netlist on the kit's cell models with every flop unknown, one held in reset by EN and one by CLK_OK, and counts any output that is X or Z after reset and after release.

`tools/flow/run_flow.py` runs the kit's OpenROAD flow (`$FLOW_HOME`, sky130hd) on the same RTL with `tools/flow/config.mk` and `ctrl.sdc` (10 MHz CLK, 20 ns of input and output delay on the ports, EN and CLK_OK as asynchronous resets), repairing at the slow and fast Liberty corners with a 0.5 ns hold margin. It then times the routed database with OpenSTA at ss_100C_1v60 and ss_n40C_1v60 for setup and at ff_n40C_1v95 and ff_100C_1v95 for hold, each with a 5% derate, and counts the detailed router's violations. Its work folder is the run folder, so nothing is written under `$FLOW_HOME`.

The watchdog sees a stalled loop, not a wrong VREF that the loop still follows: with VREF at 0.7 or 1.25 V the loop regulates to -VREF with ordinary runs and READY stays high with the rail outside its window (printed by the logic bench, and listed, not judged). No window derived from VDD could do better over 1.62 to 1.98 V, so VREF is specified at 1.0 V. `make modes-vref` runs the transistor-level `modes` deck at tt with its last VREF step at 0.7 and 1.25 V in place of 1.8 V (`doc/modes_vref.txt`, commit 3f8970c, listed cases that gate nothing): at 0.7 V READY stays high as the rail decays toward -0.7 V (its check "VREF high clears READY" fails, with the rail at -0.991 V 0.7 us after the step), and at 1.25 V READY falls 550 ns after the step, on the run of requests that takes the rail toward -1.25 V, with the rail at -1.055 V; EN falls 0.8 us after the step, so the deck does not show what READY does once the loop regulates at -1.25 V. Every other step passes in both runs. From a random register state that already reads "boosted and ready" with the rail at 0 V, READY stays high until the first run passes its limit; the clock detector resets the logic at power-up, so normal operation does not reach that state.

`make logic-corners` runs one dfrtp_1 toggling through an inverter and the synthesised `ctrl` alone with ideal inputs (`bench/ctrl_flop.sp`, `bench/ctrl_counter.sp`) at fs and sf, 0 and 70 C, 1.62 and 1.98 V, once with ngspice's default charge tolerance (`bench/logic_corners.toml`) and once with the charge tolerance of 1e-15 and the device bypass of the whole-circuit decks (`bench/logic_corners_chgtol.toml`), and writes `doc/logic_corners.txt`. `tools/measure/counter.py` counts the cycles where the count is not the one that ctrl's rules give from the last cycle: with the rail switch on, the last count plus one up to 16; with it off, where the same register holds the arm-change hold, 0 while the pump is stopped or READY is high, otherwise the last count plus one up to 4. It also counts the edges where the flop does not toggle.

## Datasheet and Touchstone files

`doc/datasheet.rst` is generated by `make datasheet` (`tools/datasheet.py`) from `doc/datasheet.rst.in`, the figures of the last `signoff run` (`spec/values.csv`, with `spec/run.txt`), the limits, the pending list, the model's sweeps and the Touchstone files. Each figure's source comes from the layout keys of `signoff/domas.toml` and the cells that each deck instantiates, because `signoff`'s values file reads "schematic" for any bench that also holds a schematic cell. A test checks that the committed datasheet is what the generator makes from the committed inputs.

`make touchstone` writes `doc/touchstone/domas_CORNER_STATE.s3p`, the 3-port S-parameters of the extracted `rf_front` with both arm drivers (port 1 ANT, 2 TX, 3 RX, 50 ohm) from 1 to 5 GHz, in receive and transmit in the normal range (VNEG 0) and the boosted range (VNEG -1.0 V), at the four corners, through the `touchstone` bench of `bench/blocks.toml` and scikit-rf.

## Benches

Every bench is a plain ngspice deck in `bench/` that prints the figure names of the locked limits. Clocks and controls come through 200 ohm with 200 ps edges. The whole-circuit benches start from initial conditions with the supply present, because the whole circuit has no operating point that ngspice finds (see `doc/failures.rst`), and their figures are computed by the measurement scripts in `tools/measure/`. `signoff/domas.toml` selects ngspice's KLU solver (no deck runs `.noise`, which KLU breaks).

| Bench | What it runs | Figures |
|---|---|---|
| `sparam` | `rf_front` with both arm drivers, VNEG from the row, S-parameters over 2.36 to 2.48 GHz in both states | rx_loss_db, s11_rx_db, s11_tx_db, iso_ant_tx_db |
| `compress` | Same circuit in transmit, TX driven through 50 ohm at 2.42 GHz in 20 amplitude steps from -4 to 24 dBm, 6 ns a step after 8 ns (parameters `first` and `step`) | ip1db_dbm and the gate and body follow ratios of both off devices |
| `stress` | Same circuit, an arm change at 2 ns, then TX (mode 1) or ANT (mode 0) driven in steps from 4 to 18 dBm after 130 ns with no drive | the rating figures of Device ratings |
| `boost` | Whole `domas`, EN rising at 0.2 us in boosted receive, current averaged from 8.0 to 10.0 us (3 us after the rail settles at the slowest corner, before any TXEN change), TXEN to transmit at 10.2 us and back at 11.0 us, a -10 dBm tone from ANT to RX from 11.85 us to the end at 11.91 us, measured over its last 40 ns (97 periods) | settle_us, vneg_high_v, vneg_low_v (from 10 us after EN), idd_ua, rx_loss_db, rail_step_rx_tx_mv and rail_step_tx_rx_mv (the rail's rise within 0.7 us of each TXEN edge over its mean in the cycle before), and the longest runs of one comparator decision while READY is high (settled_request_run, settled_target_run) and from each TXEN edge until READY returns (change_request_run, change_target_run) |
| `startup` | Whole `domas`, VDD ramped from 0 in 20 us with EN and BOOST high, and .ic setting both arms' level-shifter latches toward "on" at the start of the ramp | errors: arms joined, rail out of its window 10 us after VDD reaches 1.62 V, READY high in a wrong state, READY low at the end |
| `system` | Whole `domas` at tt through normal and boosted receive and transmit, a 10 dBm transmit burst and BOOST 1 to 0 to 1, with a tone in each state | errors, one for each failed step |
| `modes` | Whole `domas` without RF at every corner, 32.2 us: EN rising in boosted transmit, the change to receive, TXEN toggled every two cycles (twelve changes), VREF lost through its 1 kohm to 0 V for 1.9 us and restored, BOOST 1 to 0 to 1 with normal receive and transmit between, VREF stepped to 1.8 V, EN falling and rising again in the boosted range, and a 2.5 us stop of CLK (judged from 2 us into it). Each boosted entry is given 7.0 us from BOOST (7.2 us from EN), each boosted arm change 1.5 us, the normal range's READY 2.4 us and its arm change 0.8 us; the tt and ss_cold runs of the 37.3 us deck of commit d5878c1 (extracted core, the rest schematic) took at most 5.45, 0.95, 2.05 and 0.55 us for them, and the `boost` rows put fs_cold's settling 0.39 us behind ss_cold's. Each step is checked for READY, the arms, the parking (the off series gate and body at VNEG when released, at VSS when parked) and the rail | errors, one for each failed step; vref_lost_ready_fall_ns and vref_high_ready_fall_ns with the rail at READY's fall |
| `stress_hot` | `rf_front` with both arm drivers, a constant drive at TX from transmit (mode 1) or at ANT from receive (mode 0) at `hot_dbm` from 5 ns, through an arm change and back and a disable, with the arm drivers' ON and PARK inputs stepped at the control's clock edges | hot_excess_v and its parts, steady_excess_v, hot_recover_ns, hot_body_forward_v (see Hot switching) |
| `rf_switch_ron` | `rf_switch` alone, 1 mA from COM into each grounded arm with its series gate at VDD | ron_tx_ohm, ron_rx_ohm, ron_ohm |
| `ant_esd_leak` | `ant_esd` alone, ANT at -1.6 and +1.6 V DC | leak_neg_ua, leak_pos_ua, leak_ua |
| `model` | Command (`python3 -m model.bench`): block decks of `rf_switch`, `arm_drv` and `ant_esd` at the corner, the RF model from their parameters, and the transistor receive loss of `rf_front` | rx_loss_error_db, model_rx_loss_db and the model's figures and parameters |
| `logic` | Command (`tools/logic_bench.py`): `tb/ctrl_tb.sv` on the RTL and `tb/ctrl_reset_tb.sv` on the gate netlist, in Icarus | failures, unknown_outputs |
| `flow` | Command (`tools/flow/run_flow.py`): the kit's OpenROAD flow of `ctrl` on sky130hd, then OpenSTA at each slow and fast Liberty corner with a 5% derate | setup_slack_ns, hold_slack_ns, route_violations |
| `hbm` | `rail_clamp` alone, unpowered, with 10 pF on VDD, struck by a 100 pF, 1.5 kohm, 7.5 uH network charged to 2.18 kV (1.33 A peak) | vdd_peak |

A figure that a run leaves out fails its row. The compression script prints the largest step with `ip1db_lower_bound = 1` when the gain stays within 1 dB up to it, so such a figure is a lower bound. Steps of 12 ns (`--at step=12n`) put the normal-range point at tt 0.09 dB lower than the 6 ns steps on the stacked schematic, and the boosted point 0.002 dB lower, so the 6 ns figure is within 0.1 dB of a settled one. With the stacks, 4 ns steps were 0.19 dB off.

The circuit fault of `signoff/domas.toml` (`tests/faults/ls_neg_shunt_buffer_swap.patch`) makes the shunt-gate buffer of `ls_neg` read the wrong latch node, so both devices of an arm switch together. It misses rx_loss (11.4 to 13.3 dB over the corners and VNEG levels). The model fault (`tests/faults/ls_neg_output_swap.patch`) swaps the output labels of the two buffers of `ls_neg`, so each arm takes the opposite state to its control. The block decks and the transistors both see it, so model_agreement still holds, and the model's own row model_rx_loss misses (33.3 to 36.1 dB). Three logic faults each miss logic_bench: `tests/faults/ctrl_arm_skips_off.patch` lets an arm change skip the off cycle (514 failed checks), `tests/faults/ctrl_no_hold.patch` lets a boosted arm change go without waiting for the rail (2), and `tests/faults/ctrl_no_watchdog.patch` removes the watchdog, so a stalled loop leaves READY high (1556). The figures are from the faults of the sign-off run named under Results. The layout fault of `signoff/rf_switch.toml` (`tests/faults/rf_switch_long_channel.patch`) draws the RX series device with a 1.5 um channel for 0.15 um in `layout/rf_switch.tcl`. It misses series_ron (19.5 to 27.1 ohm), and LVS fails with it too.

## Block decks

`make blocks` runs the block decks of `bench/blocks.toml`. They are not rows. The figures of `arm_drv_dc` below are from the schematic, before the core was drawn, and those of `cp_neg_junction` from the pump with the 100 pF reservoir and 3 pF flying capacitors.

| Deck | Corner | Figure | Value | Budget |
|---|---|---|---|---|
| `bench/arm_drv_dc.sp`, VNEG -1.2 V | ff_hot | Current into VNEG, series body net (nA) | 0.103 | under 10 |
| | ff_hot | Current into VNEG, shunt body net (nA) | 0.094 | under 10 |
| | tt | Current into VNEG, each body net (nA) | 0.006 | under 10 |
| `bench/cp_neg_junction.sp`, pump with its level shifters and the divider | ss_cold | Largest junction forward bias (mV) | 219 | under 300 |
| | ss_cold | Time from 0 to -0.8 V (us) | 2.93 | under 5 |
| | ss_cold | Rail step of one transfer near -1.0 V (mV) | 11.4 | under 40 |
| | ff_hot | Largest junction forward bias (mV) | 195 | under 300 |
| | ff_hot | Time from 0 to -0.8 V (us) | 2.21 | under 5 |
| | ff_hot | Rail step of one transfer near -1.0 V (mV) | 19.2 | under 40 |

The junction figure covers every n+-to-p-well junction of the pump and its level shifters and each well against the deep n-well, from the first phase edge on. The p-well-to-deep-n-well diodes are read from node voltages, because the PDK diode model breaks charge conservation on the switched wells (see `doc/failures.rst`).

`bench/stress_rail.sp` is the whole-circuit part of the rating check (see Device ratings).

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges, outside CI, through `bench/crossings.toml` with the core simulated from its layout as in `signoff/domas.toml`. The crossings are slow and cold (ss_cold as locked), fast and hot at low supply (ff_hot_1v62: ff, 70 C, 1.62 V, low resistors and capacitors), passives against transistors (ss_cold_lowrc: ss, 0 C, 1.62 V, low; ff_hot_highrc: ff, 70 C, 1.98 V, high), and the skewed corners, where the transistor-level control once failed: fs (high resistors, low capacitors) and sf (low resistors, high capacitors), at 0 and 70 C and at 1.62 and 1.98 V. The table is one `make -j6 crossings` of commit 3f8970c (the extracted core, the rest schematic). Every block works at every crossing and every figure is within its row or budget, so no case is added to the locked corners.

| Bench | Figure | ss_cold | ff_hot_1v62 | ss_cold_lowrc | ff_hot_highrc | fs_cold_1v62 | fs_cold_1v98 | fs_hot_1v62 | fs_hot_1v98 | sf_cold_1v62 | sf_cold_1v98 | sf_hot_1v62 | sf_hot_1v98 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `sparam` | rx_loss, worst VNEG (dB) | 0.575 | 0.566 | 0.572 | 0.542 | 0.530 | 0.499 | 0.588 | 0.546 | 0.539 | 0.514 | 0.592 | 0.558 |
|  | s11_rx, worst VNEG (dB) | -19.3 | -23.0 | -22.0 | -20.2 | -21.9 | -22.1 | -21.4 | -21.6 | -20.6 | -20.8 | -20.1 | -20.4 |
|  | iso_ant_tx, worst VNEG (dB) | 34.5 | 34.9 | 34.5 | 35.7 | 34.7 | 35.8 | 32.9 | 34.1 | 37.0 | 38.0 | 35.2 | 36.2 |
| `compress` | ip1db, VNEG 0 (dBm) | 20.5 | 19.6 | 20.2 | 20.3 | 20.4 | 21.0 | 20.2 | 20.9 | 19.9 | 20.2 | 19.6 | 20.2 |
|  | ip1db, VNEG -0.8 V (dBm) | 22.2 | 21.5 | 22.1 | 22.3 | 22.1 | 22.8 | 21.6 | 22.3 | 22.1 | 22.8 | 21.6 | 22.3 |
| `arm_drv_dc` | current into VNEG, worst body net (nA) | 0.004 | 0.103 | 0.004 | 0.103 | 0.004 | 0.005 | 0.025 | 0.025 | 0.008 | 0.007 | 0.226 | 0.226 |
| `cp_neg_junction` | largest junction forward bias (mV) | 219 | 170 | 215 | 192 | 263 | 247 | 232 | 252 | 241 | 205 | 187 | 199 |
|  | time from 0 to -0.8 V (us) | 2.92 | 3.11 | 3.22 | 2.01 | 3.31 | 2.21 | 3.12 | 2.21 | 2.91 | 2.02 | 2.91 | 2.02 |
|  | rail step of one transfer (mV) | 11.4 | 9.7 | 9.8 | 19.9 | 10.5 | 20.3 | 10.1 | 19.3 | 10.8 | 20.5 | 10.5 | 19.9 |
| `boost` | settle (us) | 4.38 | 4.46 | 4.87 | 3.16 | 4.77 | 3.47 | 4.48 | 3.46 | 4.46 | 3.26 | 4.26 | 3.26 |
|  | vneg_high, vneg_low (V) | -0.956, -1.010 | -0.944, -1.007 | -0.940, -0.997 | -0.964, -1.030 | -0.955, -1.009 | -0.952, -1.031 | -0.951, -1.009 | -0.942, -1.023 | -0.956, -1.003 | -0.949, -1.030 | -0.956, -1.008 | -0.953, -1.032 |
|  | rail rise at receive to transmit, transmit to receive (mV) | 33, 36 | 58, 10 | 57, 7 | 39, 47 | 35, 38 | 43, 43 | 39, 28 | 24, 79 | 39, 32 | 66, 31 | 50, 29 | 44, 35 |
|  | longest settled request and at-target runs | 3, 9 | 4, 5 | 3, 4 | 2, 16 | 3, 6 | 2, 9 | 3, 8 | 2, 11 | 3, 7 | 2, 8 | 2, 5 | 2, 9 |
|  | longest post-change request and at-target runs | 4, 2 | 13, 4 | 12, 2 | 3, 2 | 7, 2 | 4, 4 | 7, 3 | 5, 6 | 6, 3 | 4, 5 | 6, 4 | 4, 4 |
|  | idd (uA) | 13.3 | 17.8 | 17.3 | 16.8 | 13.8 | 14.5 | 14.5 | 15.4 | 17.7 | 18.6 | 18.0 | 17.2 |
|  | rx_loss (dB) | 0.570 | 0.569 | 0.572 | 0.545 | 0.527 | 0.500 | 0.581 | 0.536 | 0.543 | 0.521 | 0.591 | 0.558 |
| `rf_switch_ron` | series Ron (ohm) | 2.99 | 3.16 | 2.99 | 2.86 | 2.80 | 2.44 | 3.46 | 2.98 | 2.55 | 2.26 | 3.16 | 2.76 |
| `ant_esd_leak` | leakage at 1.6 V (uA) | 0.002 | 0.522 | 0.002 | 0.522 | 0.002 | 0.002 | 0.522 | 0.522 | 0.002 | 0.002 | 0.522 | 0.522 |
| `hbm` | VDD peak (V) | 2.33 | 2.32 | 2.88 | 2.08 | 2.15 | 2.15 | 2.23 | 2.23 | 2.29 | 2.29 | 2.37 | 2.37 |

The clamp's trigger time constant is shortest at ss_cold_lowrc, so the clamp lets go earlier in the pulse and VDD peaks 0.5 V higher, still under the 3.6 V limit. At 1.98 V each pump transfer is about twice as large as at 1.62 V, so the rail settles faster and sits lower.

The runs of `boost` are the watchdog's margins. The longest settled request run reaches the limit of 4 at ff_hot_1v62, where a transfer at 1.62 V is small and the leakage large, and the longest settled at-target run reaches the limit of 16 at ff_hot_highrc, where the high-resistance divider lets the rail decay slowly after a 20 mV transfer; a fifth request or a seventeenth at-target decision would clear READY, and neither run cleared it, but neither limit has a decision to spare there (pending, `watchdog-margin`). After an arm change the request run lasts 12 to 13 cycles at ff_hot_1v62 and ss_cold_lowrc against 3 to 7 elsewhere, so READY returns later there: at ff_hot_1v62 it had not risen again 0.8 us after the first TXEN edge, when the second came, nor 0.9 us after the second, at the end of the run, with the rail at -0.95 V or below throughout.

## ESD string bipolars

Each string diode of `ant_esd` is n+ in a p-well inside the deep n-well at VDD, which is also the kit's npn_05v5 with its collector on VDD, and the four stages form a Darlington. Neither the diode models nor Magic's extraction show it. `make esd-bipolar` places one 1 x 1 um npn_05v5 for each um2 of string diode (200 in all) from VDD across each diode of the simulated extraction (`tools/esd_npn.awk`), and runs the leakage deck, `sparam`, `compress` and `stress` through `bench/esd_bipolar.toml`.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ant_leak with the bipolars, 1.6 V on ANT (uA) | 0.023 | 0.003 | 0.57 | 0.59 |
| ant_leak without (uA) | 0.022 | 0.002 | 0.52 | 0.52 |
| ip1db, VNEG 0, with the bipolars (dBm) | | | 17.2 | 15.2 |
| ip1db, VNEG 0, without (dBm) | | | 16.2 | 14.5 |
| ip1db, VNEG -0.8 V, with the bipolars (dBm) | | | 18 or more | 18 or more |
| supply current at 13 dBm, boosted transmit, VNEG -1.2 V, with the bipolars (uA) | -81 | | -100 | -66 |
| same, without (uA) | -28 | | -29 | -26 |

Negative supply currents flow back into VDD. The leakage stays under 1 uA at every corner, so the budget holds and the string is kept as specified. The npn models carry their own junction capacitances, which count the string's junctions a second time, so the small-signal figures with the bipolars are pessimistic: S11 rises to -14.4 dB and the receive loss to 0.68 dB at ss_hot, and the lower small-signal gain moves the normal-range compression point up by 0.6 to 0.9 dB.

## Run time

CI takes about 41 to 43 minutes, over the 30 minutes that it must stay under (pending, `ci-time`): one `.ci/run` on a clean clone of commit ac21025 with an empty HOME exited 0 after 2556 s, 2461 s of it for `signoff/domas.toml`. On a clean clone of commit 723a29a with an empty HOME, `signoff run signoff/domas.toml` took 2373 s on 8 cores, the configurations of the three drawn blocks 28, 8 and 13 s, and the install, build and tests of `.ci/run` 52 s before them. The time of each bench below comes from the file times of its run folders in that run (from the start of each ngspice run to its measurement log, counted from the start of `signoff run`); the commands `model`, `logic` and `flow` and the five faults (72 s) are not timed this way.

| Bench | Runs | Longest run (s) | Sum of runs (s) | Started (s) | Ended (s) |
|---|---|---|---|---|---|
| `sparam` | 15 | 1 | 8 | 8 | 9 |
| `compress` | 6 | 6 | 34 | 9 | 15 |
| `boost` (5 corners and 16 tt samples) | 21 | 390 | 7580 | 12 | 1095 |
| `system` (tt) | 1 | 711 | 711 | 747 | 1458 |
| `startup` | 5 | 620 | 3050 | 762 | 1706 |
| `modes` | 5 | 845 | 4149 | 1128 | 2301 |
| `stress_hot` | 10 | 65 | 599 | 1669 | 1894 |
| `stress` | 20 | 17 | 271 | 1892 | 1978 |

The runs take 16402 s together, so even with all 8 cores busy from start to end they need 2050 s, 34 minutes. The whole-circuit decks simulate `ctrl` at transistor level, 1201 of their about 1450 MOS devices, with the charge tolerance of 1e-15 that keeps its flops right (`doc/failures.rst`); in the same 3 us copy of the tt `boost` run that takes 3574 time points against 2223 with ngspice's default. `signoff` starts the runs in the order of the rows that need them, locked rows first, and has no key to start the longest first (pending, as a tool limit), so the `modes` runs start only after the `boost` runs, at 1128 s, and end the run.

What shortened the runs: `[spice] options = "klu"` ran the tt `boost` deck in 206 s against 320 s with ngspice's default solver, with the same figures to four digits; the merged fingers of the drawn switch and clamp, the 60 ns tone at the end of `boost`, a `system` deck of 24.7 us and a `modes` deck of 32.2 us in place of 37.3 us; and ngspice's device bypass in the four whole-circuit decks, which reuses a device's last evaluation while its voltages stay within the tolerances. In a copy of the tt `boost` run of commit a3769a7 cut to 3 us (outside the committed benches), the bypass took 75 s against 97 s with the same time points, and moved the rail by 0.6 mV and the supply current by 0.01 uA; with it the flop and the counter keep every count at the eight skewed corners (`doc/logic_corners.txt`). The same run without it, on commit a3769a7, took 2699 s for `signoff/domas.toml`, with 19574 s of runs.

Two other changes were tried and dropped. A clock stop made of two counted pulse trains, which leaves the solver free to take long steps in the clock stop of `system`, made that run slower. Extra breakpoints on the clock 0.1 to 2 ns after each edge, with the default charge tolerance, in a copy of `bench/ctrl_counter.sp` of commit a3769a7 with the clock written as a repeated PWL, gave the same counts as the charge tolerance at the eight skewed corners but took more time points (4980 to 5260 against 4310 to 4570), so they are not used.

## Documents

- `doc/datasheet.rst` is the datasheet, written for a user of the IP.
- `model/README.md` describes the RF model and its equations.
- `doc/design_review.rst` keeps the review of the plan, each case with its fix and the run that covers it.
- `doc/failures.rst` keeps each design failure met, with its cause and fix.
- `signoff/pending` lists every row and part that is not met or not built yet, with its reason.
