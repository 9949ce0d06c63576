Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the locked limits, working concrete cases in numbers from the PDK model files. No simulation was run for the review itself. The table keeps each failing case with its fix and the run that now covers it. A second review of the plan added case S1, the reviews of the first landing and of the next work added F1 to F4 and G1 to G9, the review of the drawn core and of the changed plan added H1, H5, H6, H10 and J1 to J3 and J6, the reviews of the stacked core and of the changed plan added K1 to K3, K5, L1, L3 and L4, and the work on READY added H3, H4, J4, K6, K7 and L2 below (H2, H7 to H9, J5, K4 and L5 are still open).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Body-driver NMOS gated from 0-to-VDD logic sit at Vgs = -VNEG = 1.0 V when off and leak 12 to 34 uA from four body nets, more than the pump delivers, so the rail stalls near -0.9 V.
     - Serious
     - Both body-driver NMOS take their gates from the ``ls_neg`` outputs, which swing from VDD to VNEG, so the off device sits at Vgs = 0.
     - ``make blocks`` (``bench/arm_drv_dc.sp`` at ff_hot, VNEG -1.2 V) and the ``boost`` bench
   * - R2
     - Normal-range compression was estimated without the floating body. With gate and body following 0.48 and 0.42 of the drain swing, conduction starts near 0.57 V peak, so the 1-dB point is near 8 dBm, not 11 to 12 dBm.
     - Serious
     - The estimate uses both follow ratios. Small p-wells and a resistor-tied deep n-well raise the body follow ratio. Stacking is the fallback below 7 dBm at tt.
     - ``compress`` at tt with VNEG 0, which prints the follow ratios
   * - R3
     - PMOS resets in an n-well at VSS and transfer NMOS with a fixed p-well forward-bias their drain junctions on every transfer (parasitic bipolars that BSIM4 shows only as diodes).
     - Serious
     - NMOS resets in the VNEG p-well gated by a VDD-to-VNEG copy of the pump phase, and transfer-NMOS p-wells switched to the lower of plate and VNEG.
     - ``make blocks`` (``bench/cp_neg_junction.sp`` at ss_cold and ff_hot, largest forward bias)
   * - R4
     - With the comparator clock gated, its latch keeps a stale decision that reads "at target" most of the time, so READY rose with VNEG still near 0 V after a BOOST rise.
     - Serious
     - ``ctrl`` holds the latch set while gated, ignores DEC for two cycles after ungating, needs a request for charge before a fresh "at target", and clears READY on any input change.
     - ``system`` (BOOST 1 to 0 to 1, READY checked against the rail at every point) and the ``logic`` bench (``tb/ctrl_tb.sv``: DEC held at "at target" across the BOOST rise for 0 to 40 cycles, READY checked against the modelled rail at every edge)
   * - R5
     - Power-up with EN high leaves the flops at random, and a stopped clock leaves the rail released with both arms possibly on.
     - Serious
     - ``clk_det`` resets ``ctrl`` at power-up and whenever CLK stops for about 1 us. The arm state is one register decoded so that both arms are never on.
     - ``startup`` (bad level-shifter states forced by .ic), ``system`` (30 us clock stop) and the ``logic`` bench (500 fixed-seed random register states, with the outputs held to four cycles and READY to the rail count plus five, and 60 disables by EN, CLK_OK or a stopped clock at random points)
   * - R6
     - An arm change dumps about 3 pC into VNEG before the comparator answers, about 85 mV on 40 pF, and no bench at every corner saw it.
     - Serious
     - Reservoir raised to about 50 pF. The ``boost`` bench toggles TXEN after the rail settles.
     - ``boost`` (vneg_high, vneg_low and their mismatch rows)
   * - R7
     - The CPU budget counted one whole-circuit run where the locked rows need about 25.
     - Serious
     - ``boost`` ends at 13.91 us, after a 60 ns tone, and RF windows stay short. The drawn switch and clamp are simulated with the parallel fingers of each device merged, so the whole circuit carries 170 fewer transistor instances.
     - Timing of the tt ``boost`` run and of CI, in the README
   * - R8
     - The divider draws 4 uA, not 2 uA (4.6 uA at ff_hot).
     - Minor
     - Supply budget corrected, still far under 80 uA.
     - ``boost`` (idd_boost)
   * - R9
     - The coil loss rule was missing. A 50-to-50 ohm pi loses about 2 omega Z0 C / Q, about 0.44 dB per pF of end capacitance at Q 15.
     - Minor
     - The ANT end capacitance is capped near 0.3 pF.
     - ``sparam`` at tt and ss_hot
   * - R10
     - The four-diode string conducts near -1.8 V at 70 C, not beyond -2 V.
     - Minor
     - None needed, because 13 dBm puts about 1.3 V at ANT.
     - ``compress`` at ff_hot and ss_hot
   * - R11
     - At VNEG -0.8 V and 1.98 V one transfer steps the rail 56 mV on 40 pF.
     - Minor
     - Covered by the 50 pF reservoir (under 45 mV).
     - ``boost`` at ff_hot
   * - S1
     - In normal-range transmit the RX shunt is on, so the off RX series device carries the whole COM swing and conducts at the same level as the off TX shunt. Stacking only the shunt devices would leave the compression row missed.
     - Serious
     - The case holds for the plan's fallback. Any stacking fallback must cover the series devices too, widened to keep Ron. None is needed, because ``compress`` at tt with VNEG 0 gives 15.1 dBm on the schematic. The TX shunt conducts first (0.49 V peak gate drive at 10 dBm) and the RX series device just after (0.46 V), with follow ratios of 0.47 and 0.48 on the gates and 0.43 and 0.46 on the bodies.
     - ``compress`` at tt with VNEG 0, which prints both devices' follow ratios
   * - F1
     - Nothing checked that a device stays within its rated voltage. With VNEG at -1.2 V and the gate following about half of the drain swing, an off switch device reaches about 1.95 V from gate to drain near 13 dBm.
     - Serious
     - The ``stress`` bench drives TX (transmit) or ANT (receive) in steps to 16 dBm in both ranges and judges every terminal pair of every kit device against its documented rating. The row ``stress_rf`` holds the excess that the drive adds, up to 13 dBm, at 0 V. It is missed in the boosted range at VNEG -1.2 V (see ``signoff/pending``), and the highest input within every rating is given in the README.
     - ``stress`` at every corner (row ``stress_rf``)
   * - F2
     - The README gave run times about three times longer than a clean clone measured.
     - Minor
     - Run times are measured again and name their run. ``[spice] options = "klu"`` runs the whole-circuit decks about 1.5 times faster with the same figures.
     - The run-time section of the README
   * - F3
     - The plan's ESD budget (no conduction at +2.2 V on ANT at 70 C) needs 0.58 V of forward drop on D1 at 1.62 V, and D1 carried 31 uA at ss_hot.
     - Minor
     - The budget is leakage under 1 uA for ANT swings up to 1.6 V peak at every corner.
     - Row ``ant_leak`` of ``signoff/ant_esd.toml``, on the extracted layout
   * - F4
     - The 4 ns compression steps are about one time constant of the 20 kohm feeds, so a settled figure was never shown.
     - Minor
     - The step length is a deck parameter. Steps of 12 ns put the normal-range point at tt 0.14 dB lower than the 4 ns steps (14.98 against 15.12 dBm on the schematic), far above the 5 dBm row.
     - ``signoff sim signoff/domas.toml compress --corner tt --at vneg=0 --at step=12n``, recorded in the README
   * - G1
     - Once ``rf_switch`` is simulated from its layout, the circuit fault in its schematic no longer moves any figure.
     - Serious
     - The circuit fault moves to ``ls_neg``, which stays a schematic: its shunt-gate buffer reads the wrong latch node, so both devices of an arm switch together (rx_loss 11.0 to 13.3 dB in the faults check). The slipped channel length returns as the layout fault in ``layout/rf_switch.tcl``, caught by ``series_ron`` (19.5 to 27.1 ohm).
     - The faults check of ``signoff/domas.toml`` and ``signoff/rf_switch.toml`` in CI
   * - G2
     - The kit documents 1.95 V for the 1.8 V devices, while ff_hot runs VDD at 1.98 V, so the on switch devices and every 1.8 V device across the supply exceed the rating with no RF at all.
     - Serious
     - ``stress`` prints the zero-input excess (0.03 V at ff_hot, set by the specification's supply range and written down as an exception) apart from the excess that the drive adds beyond the larger of the rating and the zero-input level, which the row judges.
     - ``stress`` (figures ``zero_excess_*`` and ``rf_excess_*``)
   * - G3
     - The rating check would have missed the body junctions. In boosted transmit at VNEG -1.2 V and 13 dBm the off TX shunt's drain-to-body reverse bias is the largest stress.
     - Serious
     - Every pair is judged in both orientations: gate to source and drain, gate to body in accumulation, drain to source, and each body junction reversed. The largest forward bias of every body junction is printed apart (``body_forward_v``).
     - ``stress`` at every corner
   * - G4
     - Each string diode is also an npn_05v5 with its collector on the deep n-well at VDD, and the four stages form a Darlington that neither the diode models nor Magic's extraction show.
     - Serious
     - One run outside CI places an npn_05v5 across each string diode and records leakage, VDD current at 13 dBm and compression (README).
     - ``make esd-bipolar``
   * - G5
     - ``model_agreement`` compares the model with the transistors on the same netlists in the same run, so a slip that moves Ron or Coff moves both, and the agreement row cannot catch it.
     - Serious
     - A row of the project's own holds the model's receive loss to 1.5 dB at every corner (``model_rx_loss``). The model fault swaps the output labels of the two buffers in ``ls_neg``, a schematic block that the block decks and the transistors both simulate, so each arm takes the opposite state to its control (model receive loss 35.2 to 37.7 dB in the faults check, and agreement still 0.017 dB in a tt run with the patch applied).
     - The faults check of ``signoff/domas.toml`` in CI (``tests/faults/ls_neg_output_swap.patch``, ``fails = "spec:model_rx_loss"``)
   * - G6
     - Magic extracts the p-well and n-well to deep n-well capacitance (120 aF/um2) but no well diode, so the estimated capacitors would have been counted twice.
     - Minor
     - The estimates and the kit well diodes leave the drawn schematics, and the extracted netlist carries the well capacitance.
     - ``sparam`` at tt on the schematic and on the extraction, recorded in the README
   * - G7
     - ``rail_count`` stopped only on 16, so a start state of 17 to 31 wrapped and took up to 31 cycles to raise READY in the normal range.
     - Minor
     - The counter saturates at 16. With the old counter three of the logic bench's random starts missed the READY bound.
     - The ``logic`` bench (random starts that include counts of 17 to 31)
   * - G8
     - ``signoff``'s values file reads "schematic" for any bench that holds a schematic cell, so it cannot tell the figures of the extracted core.
     - Minor
     - The datasheet generator (``tools/datasheet.py``) names each figure's source from the layout keys of ``signoff/domas.toml`` and the cells that each deck instantiates. The tool's wording stays in ``signoff/pending`` as a ``tool:`` row.
     - ``doc/datasheet.rst`` and ``tests/test_datasheet.py``
   * - G9
     - The noise figure of a passive network equals its loss only at 290 K. At 70 C a 1.5 dB loss gives 1.72 dB.
     - Minor
     - The model gives NF = 10 log10(1 + (L - 1) T / 290 K) at the corner's physical temperature.
     - ``tests/test_model.py`` (290 K and 343 K cases) and the ``model`` bench at every corner
   * - H1
     - In boosted transmit at VNEG -1.2 V and 13 dBm the off TX shunt's drain-to-body bias reached 2.04 V and its gate-to-drain 1.99 V, over the 1.95 V rating, so the boosted range was rated to 12 dBm against 16 dBm in the normal range. In receive at 16 dBm the single off TX series device reached 0.39 V over its rating too.
     - Serious
     - Every switch device is a stack of two devices of about twice the width, each in its own p-well with its own gate and body feeds. The TX series and RX shunt are stacked too, because receive at 16 dBm puts the same swing on them. Every device holds its rating to 16 dBm in both ranges at tt, ss_cold, ss_hot and fs_cold. At ff_hot the on devices' gates sit at the 1.98 V supply and the channel drop adds 0.03 to 0.05 V, so the row stays open there.
     - ``stress`` to 18 dBm in both ranges and both states at every corner (row ``stress_rf`` up to 16 dBm), and ``compress`` to 24 dBm
   * - H3
     - Once set, READY needed only a valid decision and an earlier request to stay high. With VREF at 0 V the comparator never asks for charge and the rail decays past -0.8 V about 4 us later, READY high; with VREF too high the rail runs past -1.2 V, READY high.
     - Serious
     - ``ctrl`` counts runs of one valid decision from READY's rise, restarting on any change, and clears READY when a request run passes 4 or an at-target run passes 16 (J4, L2). After such a stall only a request that follows an at-target decision counts towards READY again. A planted fault without the watchdog is caught by the logic bench.
     - The logic bench (VREF lost, VREF at 1.8 V, a stopped pump, the rail held at -1.3 V) and ``modes`` at every corner (VREF lost through its 1 kohm and restored, VREF at 1.8 V)
   * - H4
     - The synthesised counter missed counts at fs, 0 C, 1.62 V in the whole-circuit run, and the normal-range READY never returned.
     - Serious
     - The cause is ngspice's charge tolerance, not the cells or the netlist: the cells' inner nodes move 1 to 5 fC, below the default chgtol of 10 fC, so the step passed over the flops' transitions. ``ctrl`` alone with ideal inputs missed counts at five of the eight fs and sf corners (cold and hot, 1.62 and 1.98 V), one dfrtp_1 toggling alone did not, and a 0.2 ns step limit, chgtol 1e-16 or chgtol 1e-15 each mended every corner, before and after the flops of H3 and K6 were added; with those flops the default tolerance misses counts at six of the eight (``doc/logic_corners.txt``). Every deck that holds ``ctrl`` now runs at chgtol 1e-15 (``doc/failures.rst``), and ``system`` runs with the trapezoidal rule again.
     - ``make logic-corners`` (``doc/logic_corners.txt``) and ``modes`` at every corner
   * - H5
     - ``signoff/domas.toml`` included the merged and edited extractions as ``netlist``, so nothing tied the simulated netlists to the checked layouts.
     - Serious
     - ``rf_switch``, ``ant_esd`` and ``rail_clamp`` have ``layout`` and ``extracted`` keys, and signoff matches each extracted form against the schematic and Magic's capacitance.
     - LVS and pex of the three blocks in every ``signoff run signoff/domas.toml``
   * - H6
     - The shunt and C2 returns ran through a 1.6 um metal1 tap ring to one corner pin, and the series Ron with contact and wire resistance was 4.23 ohm at tt and 5.19 ohm at ss_hot.
     - Serious
     - The shunt returns and C2 go to a VSS pin on each side on metal5, the finger straps carry separate via squares, and ``make sparam-rc`` records the RF figures on the resistance extraction. Isolation there rose from 28.6 to 32.6 dB at tt. The Ron is 4.01 and 4.96 ohm, because 1.2 ohm sits in the contacts inside the generated fingers, so the budget stays open in ``signoff/pending``.
     - ``make sparam-rc``, recorded in the README
   * - H10
     - The Touchstone headers did not say that the extraction holds no wire resistance, and the comment on ``ant_esd_tran.spice`` claimed it served only the transient benches.
     - Minor
     - The Makefile and the domas configuration state that the netlist without string perimeter serves every bench. The Touchstone headers are still to be regenerated.
     - ``signoff/domas.toml`` and the Makefile
   * - J1
     - An equal stack holds about 0.42 to 0.44 of the swing on its quiet device, so it would pass 1.95 V near 15.7 dBm at ff_hot.
     - Serious
     - The device at the swinging end is 1.2 times and the other 0.85 times the width (680 and 480 um, 240 and 170 um). On the extraction the quiet device now holds the larger share (splits 0.45 to 0.48), and every device stays within its rating to 17 dBm at tt in the boosted range.
     - ``stress`` and ``compress``, which print each stack's split and each device's terminal differences
   * - J2
     - A stack's middle node has no DC path, so the falling gates leave it 0.7 to 0.8 V below ground after the stack turns off.
     - Serious
     - A 60 kohm res_high_po across each device. On the stacked schematic the middle node dips to -0.89 V at the arm change and is back within 40 mV 80 ns later.
     - ``stress``, which starts with a transient arm change and judges from 120 ns on, printing the arm change's own excess
   * - J3
     - A receive-to-transmit change turns off about 1,570 um of gate, so the rail would rise by about 113 mV at tt and 145 mV at ff_hot.
     - Serious
     - The reservoir is 100 pF (MIMs on metal4 over those on metal3) and the flying capacitors 3 pF. The rail step fell from 130 to 75 mV at tt and from 163 to 93 mV at ff_hot on the stacked schematic.
     - ``boost`` at every corner and its 16 samples (``rail_step_rx_tx_mv``, ``rail_step_tx_rx_mv``), and 16 samples at ff_hot outside CI
   * - J4
     - A run-length watchdog cannot see a VREF that the loop still regulates: at 1.25 V or 0.7 V the loop regulates to -VREF with ordinary runs, READY high with the rail outside its window, and no window derived from VDD does better over 1.62 to 1.98 V.
     - Serious
     - VREF is specified at 1.0 V, where every rail row is signed off: at 0.8 or 1.2 V part of the rail lies outside its window, and at 1.2 V the pump cannot reach the target at sf, 1.62 V and 70 C. READY's promise is narrowed to a stalled loop (VREF at 0 V or open, beyond the pump's reach, a stopped pump). The logic bench prints what READY does at 0.7 and 1.25 V (high, the rail at -0.70 and -1.23 V), a listed case that is not judged.
     - The logic bench, and ``modes`` (VREF at 0 V through its 1 kohm, and at 1.8 V)
   * - J6
     - A 560 um gate at 20 kohm has a time constant near 19 ns.
     - Minor
     - 8 kohm on the 680 um devices and 10 kohm on the 480 um devices. The gate reaches 1.0 V about 9 ns after its driver at tt.
     - An arm-change run on the stacked schematic outside the project, and the arm changes of ``system``
   * - K1
     - An arm change under drive overstressed the stacks in the boosted range: with 16 dBm at ANT and the sequence emulated at tt, VNEG -1.2 V, a TX series device went 0.49 V over its drain-to-source rating in the all-off cycle, with COM open, and the TX shunt's bottom device went 0.17 V over as it turned off in a receive-to-transmit change.
     - Serious
     - The off-going series stacks are parked at VSS for the all-off cycle and while disabled (L1). ``stress_hot`` holds a constant drive through the control's sequence, both directions, both ranges and a disable, and judges what the change adds over steady state. ``make hot-rating`` records the highest level at which nothing is added (``doc/hot_rating.csv``): 14 dBm at TX and 18 dBm at ANT at tt, 17 to 18 dBm at the 1.62 V corners, none at ff_hot. The datasheet gives 14 dBm at TX and 17 dBm at ANT as the hot-switching rating and asks for READY before TX is driven above it. At those levels nothing is added at tt, ss_cold, ss_hot and fs_cold, and READY rises at the earliest 200 ns after the command; above them (18 dBm at ANT, boosted) every device is back within its floor 116 to 118 ns after the command.
     - Row ``hot_switch`` (``stress_hot`` at every corner, boosted range, missed at ff_hot and pending) and ``make hot-rating``
   * - K2
     - Body forward bias was printed but judged nowhere, while the documents said that the stress bench judged it.
     - Serious
     - The documents now say that the forward bias is printed and not judged, and that 0.3 V is the range where the kit's models are valid, not a damage limit. ``stress`` prints ``body_forward_safe_dbm``, the highest step with every body junction within 0.3 V, and the datasheet gives it beside the voltage ratings as the limit of the models' validity.
     - ``stress`` at every corner, in the sign-off run
   * - K3
     - The rating row at ff_hot was called out of reach on attempts recorded only as a README table, and the datasheet gave ff_hot no rated input.
     - Serious
     - The gates stay at VDD as specified. ``make stress-rf-attempts`` runs each of the three attempts in a scratch copy of a committed tree, and ``records/stress_rf/attempt1.txt`` to ``attempt3.txt`` keep their runs. The row names them in ``out_of_reach``, and its pending reason gives the analysis. ``make rated-supply`` rates the RF inputs against VDD (L3).
     - ``stress`` at every corner, and the three records
   * - K6
     - Fast TXEN changes took the rail out of its window: changes every 200 ns at ff_hot took it to -0.705 V while READY was low, because each change dumps 50 to 93 mV and the pump recovers one change in about four cycles.
     - Serious
     - In the boosted range an arm change waits, before the old arm turns off, for an at-target decision taken after the last move of the arms or for 4 cycles. The datasheet states the hold, the latency (at most 8 cycles from the TXEN edge) and that a shorter TXEN pulse is not seen. The logic bench's rail model dumps 5.5 pC per change and holds the rail window whether READY is high or not; without the hold (a planted fault) the rail passes -0.8 V.
     - ``modes`` (twelve changes every two cycles) at every corner and the logic bench
   * - K7
     - The normal-range READY failed at a skewed corner outside the locked set, with the symptom of H4.
     - Serious
     - As H4, at its cause.
     - ``make logic-corners`` at fs and sf, cold and hot, 1.62 and 1.98 V
   * - K5
     - The whole-circuit runs waited behind each other, and ``system`` set the critical path.
     - Minor
     - ``signoff`` starts the runs in the order of the rows and has no key to change it (pending, as a tool limit). The clock stop of ``system`` is 4 us instead of 30 us, judged from 2 us into it, so its deck runs 49 us instead of 75 us. Gear integration, which the deck now needs, made the run 772 s against 677 s before.
     - CI's own time: 1334 s (22.2 minutes) on a clean clone of commit 389701a, ``system`` ending last at 1208 s of the rows
   * - L1
     - A READY rule cannot guard a drive at ANT, and the boosted all-off state with the series gates at VNEG held only about 14 dBm there. The same open COM follows EN falling or a clock loss.
     - Serious
     - Each ``arm_drv`` has a PARK input (``park_sw``: two g5v0d10v5 NMOS in the VNEG p-well that switch the buffers' low rail to VSS or VNEG). ``ctrl`` parks both series stacks for the all-off cycle and while disabled, and releases the off arm one cycle after the new arm is on; ``tb/ctrl_tb.sv`` checks PARK in the all-off cycle and in reset, never with an arm on. ``stress_hot`` now adds nothing at 18 dBm at ANT in the normal range at every corner but ff_hot, and at 17 dBm in the boosted range. The receive-to-transmit rail step of ``boost`` fell from 75 to 43 mV at tt and from 93 to 65 mV at ff_hot. ``stress_rail`` and ``cp_neg_junction`` keep every g5v0d10v5 device within its rating and every junction outside the logic within 0.3 V forward.
     - ``stress_hot``, ``boost``, the logic bench and ``make blocks``
   * - L2
     - A run-length watchdog set above every run seen in regulation could not act in time, because after an arm change the request runs last 4 to 7 cycles while a pump running flat out passes -1.2 V after 7 to 12 transfers from -1.065 V.
     - Serious
     - The watchdog counts only while READY is high, from its rise, and restarts on any change of decision, so the post-change runs, which end before READY rises, are not counted. The request limit (4) lets a pump running flat out with 24 mV transfers take the rail from -1.065 V to at most -1.161 V before READY falls. ``boost`` prints the longest settled runs and the post-change runs apart.
     - ``boost`` at every corner and over its 16 samples, and ``modes``
   * - L3
     - "Rated for supplies up to 1.95 V" was untrue at 1.95 V, where an on gate already sits at its rating with no drive.
     - Serious
     - ``make rated-supply`` steps VDD from 1.80 to 1.98 V in ``stress`` at ff and ss at 70 C (``bench/rated.toml``), and ``doc/rated_supply.csv`` records it: 16 dBm holds to 1.90 V in every range, state and corner. The datasheet rates the RF inputs up to 1.90 V and says that the ff_hot rows are measured at a supply where the RF inputs are not rated. ``make hot-rating-rated`` gives the hot-switching levels at 1.90 V.
     - ``make rated-supply`` and ``make hot-rating-rated``, recorded
   * - L4
     - CI under 20 minutes could not hold with everything added.
     - Serious
     - CI runs one hot-switching case per corner at the stated rating (row ``hot_switch``); the level searches, the rated supply and the stress_rf attempts are recorded make targets. The ``system`` deck is shorter (K5), ``modes`` is 32.2 us, and the whole-circuit decks run with device bypass. The README gives each bench's measured time. Not fixed: the charge tolerance that keeps the transistor-level flops right (H4) takes 1.6 times the time points, and with ``modes`` at five corners the runs take 16402 s, more than 30 minutes of 8 cores (pending, ``ci-time``).
     - CI's own time: ``signoff/domas.toml`` took 2373 s on a clean clone of commit 723a29a, about 41 minutes of CI with the rest, over the 30-minute limit; 1334 s on commit 389701a, before H4's fix and ``modes``
