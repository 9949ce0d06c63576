Design failures
===============

Each failure met while designing DOMAS, with its cause and fix.

Negative rail
-------------

Pump plates driven from a sensed non-overlap
   One bottom plate fell before the other rose, so its transfer device stayed off and the top plate dropped 0.4 to 0.9 V below its well. Both plates are now driven on the same edge, with a strong pull-up and a weak pull-down so that the rising plate leads.

Well diodes on floating transfer wells
   The PDK's p-well-to-deep-n-well diode on the switched transfer wells broke charge conservation in ngspice, and the rail ran away to -4 V and then -10 V with no supply current. The diodes are left out of ``cp_neg``, and ``bench/cp_neg_junction.sp`` measures the well-to-deep-n-well bias from node voltages instead.

Reservoir as one multiplied MIM
   The 50 pF reservoir written as one MIM with m=10 was suspected of being cut to 5 pF. A later check showed the values were right and the runaway above was the cause. Ten 5 pF MIMs are kept, so that each copy has its own mismatch draw.

Comparator kickback
   About 30 fC of input-pair channel charge moved TAP by 40 mV at the decision, so the comparator always asked for charge. The reference input now goes through a copy of the TAP source impedance (125 kohm and 0.3 pF), so the kick is common mode.

Slow reset-delay chain
   With L = 4 um and 0.1 pF loads the reset delay never settled within a 100 ns half-period, so one plate never reset. The chain now uses L = 2 um with 36 fF loads, about 20 ns.

Reset node pulled below VNEG
   A node between the two series NMOS of the reset logic in the VNEG p-well was pulled 0.28 V below VNEG when the phase fell. The fast input now drives the bottom device and the slow one the top.

Clock detector at power-up
   The Schmitt output followed VDD too slowly during the supply ramp, so CLK_OK rose to 0.84 V at power-up, and its strong feedback set the falling threshold under 0.4 V, so the drop never came. A small MIM from the Schmitt output to VDD, another on the next stage to VSS, and weak feedback devices (L = 2 um) fixed both.

Drivers and control
-------------------

Kit diodes on resistor-fed nodes
   A reverse-biased PDK diode (pw2dn, pw2nd_05v5, ps2dn or pd2nw_05v5) on a node fed through 20 kohm from -1.2 V settled at -1.31 V in ngspice, drawing 5.5 uA that did not come out of its cathode, a false operating point. The p-well-to-deep-n-well junctions are left out of ``ls_neg`` and ``body_drv``, with a note on each schematic.

Case-blind net names in the control netlist
   SPICE ignores case, so the internal net ``txen`` was the same node as the port ``TXEN`` and the synchroniser was bypassed. The RTL signals were renamed, and the netlist step now fails on any such clash.

Body-driver leakage read from a transient
   A transient average read tens of nA into VNEG because the 20 kohm feeds were still settling after 2 us. The static currents in ``bench/arm_drv_dc.sp`` come from an operating point, and the printed levels confirm the latch state.

Rail counter wrapped from a random start
   ``rail_count`` in ``rtl/ctrl.sv`` stopped only on 16, so a random register state of 17 to 31 counted on through 31 and wrapped before READY rose in the normal range. Three of the logic bench's random starts missed the READY bound with it. The counter now saturates at 16.

Arm change under drive in the boosted range
   With the series gates and bodies at VNEG through the cycle in which both arms are off, COM was open and its swing nearly doubled under a drive at ANT: in copies of ``stress`` with 16 dBm throughout and the sequence emulated, a TX series device went 0.49 V over its drain-to-source rating at tt (0.51 V at ss_cold), and in transmit the TX shunt's bottom device went 0.17 V over as it turned off. The same open COM followed EN falling or a clock loss. Each arm driver now has a PARK input (``park_sw``) that ties its buffers' low rail to VSS, and ``ctrl`` parks both series stacks for the all-off cycle and while disabled, and releases the off arm one cycle after the new arm is on. The ``stress_hot`` deck judges the real sequence.

PA drive into the on TX shunt across a change
   In receive and in the all-off cycle the TX shunt is on, so a drive at TX held across a change meets a short for a cycle, and parking does not change that. The on shunt's bottom device goes 0.010 V over its gate-to-drain rating at 15 dBm at tt. The hot-switching rating at TX is therefore set below the steady rating, and the datasheet asks the user to wait for READY before driving TX above it.

Comparator input-pair drains below VSS
   In every cycle, as the tail of ``comp`` rose, the input pair (8 um, L 1.5 um) drew its added channel charge from its drains x1 and x2, which carried only 1 fF of wire once their resets let go. They fell to -0.72 V, forward-biasing the drains of the reset NMOS MR1 and MR2 (``stress_rail`` at tt, ff_hot and ss_cold). A 5 x 5 um MIM (about 55 fF) on each drain holds the dip to -0.10 V at tt, -0.14 V at ff_hot and -0.07 V at ss_cold in ``stress_rail``, and delays the decision by about 2.5 ns of the 50 ns half-cycle.

Rail lost with READY high
   Once READY was high in the boosted range, it needed only a valid decision and an earlier request to stay high. With VREF at 0 V, TAP sits at VNEG/2, the comparator never asks for charge, and the rail decays through the divider past -0.8 V with READY high; with VREF above its range the pump runs flat out past -1.2 V. ``ctrl`` now counts runs of one decision from READY's rise and clears READY when a request run passes 4 or an at-target run passes 16. After such a stall only a request that follows an at-target decision counts towards READY, because in the logic bench READY otherwise rose at once with the rail at -1.3 V when VREF came back from 1.8 V.

Fast TXEN changes outran the pump
   With TXEN toggled every two cycles in the boosted range, each arm change dumped 50 to 93 mV into the rail before the pump had recovered the last, and the rail rose to -0.71 V. The logic bench's rail model, given 5.5 pC per change, took the rail past -0.8 V in 29 changes in 60 cycles. A boosted arm change now waits, before the old arm turns off, for an at-target decision taken after the last move of the arms, or for 4 cycles.

Hold counter wrapped from a random start
   The first hold counter, a register of its own, counted up to its limit with ``!=``, so a random start at 5 to 7 counted on through 7 and wrapped, and three of the logic bench's random starts missed the arm bound. It saturated with ``<`` after that, and the hold now shares the counter of the rail switch and the watchdog. Sharing it first let a hold count carry into the normal range, where READY then rose after 13 to 15 cycles of the rail switch in the logic bench; the counter now clears while the pump is stopped.

Counter miscounts at skewed corners
   At fs and sf, cold and hot, at both supply ends, the synthesised ``ctrl`` alone with ideal inputs (``bench/logic_corners.toml``) counted 0, 1, 2, 3, 5 or restarted from 0, and at sf, 0 C, 1.98 V its pump started on its own, while a single dfrtp_1 toggling through an inverter kept every count. The time points at a failing edge at fs, 70 C, 1.98 V showed the cause: the first step after the clock edge was 0.54 ns, across the whole 200 ps clock ramp and the flops' switching, and bit 0 fell to 0.04 V and came back to 1.95 V in the next step. The cells' inner nodes move 1 to 5 fC, below ngspice's default charge tolerance (chgtol) of 10 fC, so the truncation-error control never sees them and the step is set by the larger analog nodes, up to the 10 ns limit. Gear integration failed the same way. A 0.2 ns step limit, chgtol 1e-16 and chgtol 1e-15 each gave every count right at the eight corners, before and after the flops of the watchdog and the hold were added. Every deck that holds ``ctrl`` now sets chgtol to 1e-15, below the smallest inner-node charge. The same cause flipped ``charge_seen`` and ``pump_phase`` in the tt ``system`` run (below), which now runs with the trapezoidal rule again. It costs about 1.5 times the steps. The whole-circuit decks also run with ngspice's device bypass, which saves about a quarter of the time with the same steps, and with it the counter and the flop keep every count at the eight corners (``make logic-corners``, ``doc/logic_corners.txt``), while with the default charge tolerance the counter still misses 1 to 6 counts at six of them.

Counter check out of date with the shared hold
   After the hold came to share the counter of the rail switch, ``tools/measure/counter.py`` still expected the count to stay at 0 with the rail switch off, so it reported 12 misses at every skewed corner even with chgtol 1e-15, where the counts were right: the boosted stretch counts 1 to 4 and holds, and the count is 0 during the reset synchroniser. The check now takes the pump enable from the deck and follows ctrl's rules (rail switch on: up to 16; pump stopped: 0; otherwise up to 4; 0 before the logic's release), with a hand-written known count sequence in its tests, and reads 0 misses at the eight corners with the whole-circuit decks' settings.

RF path
-------

Symbol and schematic pin directions
   xschem wrote the netlist but returned exit code 10, because a symbol declared the gate and body pins as inputs while the schematic used bidirectional pins. The schematic pins are now inputs, and the build fails on any such mismatch.

Plain diode models on the ESD string
   The operating point went singular with the four-diode string, whose inner nodes float at DC. The string and D1 use the PDK's ``_esd`` diode models, which add a series resistance.

Diode sidewall on floating string nodes
   The transient stopped with "timestep too small" on the string diodes. The pw2nd_05v5 sidewall term was the cause, so the string diodes are given no perimeter. This drops about 4 fF and a third of the reverse current.

D1 forward-biased hard
   The transient failed when D1 conducted hard (17 dBm at tt, 15 dBm at ss_hot). D1 now uses the ``_esd`` model as well.

P-well to deep n-well diodes in the switch
   The operating point hung at ff_hot with VNEG below zero. The four p-well-to-deep-n-well junctions of ``rf_switch`` became estimated capacitors (80 fF for each series well, 44 fF for each shunt well). Now that the switch is drawn, the estimates and the deep-n-well-to-substrate diode are gone, and the extraction carries the well capacitances (24 fF to the deep n-well for each series well, 11 fF for each shunt well).

Series Ron at ss_hot
   The 240 um series devices gave 4.83 ohm at ss_hot, over the 4.5 ohm budget. Both series devices are 280 um (28 fingers), 4.14 ohm at ss_hot.

Repeated time points in the compression table
   The compression measurement rejected the repeated time points that ngspice writes at breakpoints. It now keeps the last of each repeated point and fails only if time runs backwards.

Off devices past their rating at 13 dBm in the boosted range
   With VNEG at -1.2 V and 13 dBm at TX, the off TX shunt's drain-to-body reverse bias reached 2.10 V at tt on the schematic, 0.15 V over the 1.95 V rating, because the body follows only about 0.4 of the drain swing at that level. The small drawn p-wells raise the follow ratio and bring the excess to 0.11 V on the extracted switch. Even a body that follows exactly half the swing leaves only 45 mV of margin at 13 dBm. Every switch position is now a stack of two devices, which holds every rating to 17 dBm in boosted transmit at every corner but ff_hot.

Single TX series and RX shunt devices in receive at 16 dBm
   With the drive raised to 16 dBm, the single off TX series device in receive reached 0.39 V over its rating at tt with VNEG at -1.2 V on the extracted switch, because COM swings 2 V peak in receive as TX does in transmit. Only the two devices that are off in transmit were to be stacked, so all four devices are now stacks of two.

Equal stack devices
   A stack of two equal devices (560 and 200 um) on the stacked schematic left the wider share of the swing on one device and held every rating only up to 16 dBm in the boosted range at tt. The device at the swinging end is now 1.2 times and the other 0.85 times the width (680 and 480 um, 240 and 170 um), which holds 17 dBm.

On devices at 1.98 V
   At ff_hot the supply puts 1.98 V on the gate oxide of every on device, and the gate follows the mean of drain and source, so the RF current's drop across the channel adds 17 mV at 4 dBm and 48 mV at 16 dBm on the stacked schematic. Gate feeds of 20 and 40 kohm in place of 8 and 10 kohm raised the excess to 52 and 72 mV. The case stays in ``signoff/pending``.

Rail step of the stacked switch
   A receive-to-transmit change of the stacked switch raised VNEG by 126 mV at tt on 50 pF, to -0.873 V, because it turns off about 1,570 um of gate and its bodies. The reservoir is now 100 pF, ten MIMs on metal4 over the ten on metal3, and the flying capacitors grew from 2 to 3 pF to keep the settling time (and the rail switch from 4 to 8 um).

Compression steps of 4 ns with the stacks
   With the stacks, 4 ns steps put the normal-range compression point 0.19 dB above a 12 ns-step run at tt, because the stacks' middle nodes settle through their 60 kohm. The steps are now 6 ns (0.09 dB).

Braced parameters in a B source
   The receive drive of the stress deck was written as ``{1-mode}*v(level)*sin(...)`` and sat at -1 V DC, because ngspice pasted the braced expression into the B source as text. The drive gains are now ``.param`` values, used as ``{drive_tx}`` and ``{drive_ant}``.

Layout
------

Stale layout reloaded
   A rebuild read the previous ``rf_switch.mag`` through ``load``, so the instances were duplicated and four resistors were misplaced. DRC failed and LVS saw TX shorted to VSS. The script now runs ``cellname create`` before ``load``.

First device in the wrong cell
   With no box set, the first generated device went into Magic's startup cell, and M2 was missing from the layout. The script sets ``box 0 0 0 0`` first.

Finger pitch assumed wrongly
   The straps were placed at a finger pitch of L + 0.33 um, but the generator steps fingers at max(L + 0.29, 0.48) um, so the straps of the long-channel fault device missed its fingers. The script uses the generator's pitch.

Contact resistance left out of the on-resistance
   The capacitance-only extraction leaves out about 1.5 ohm of contact and wiring resistance in each series path. With resistance extracted, the series on-resistance is 4.23 ohm at tt and 5.19 ohm at ss_hot, over the 4.5 ohm budget. This is not fixed (``signoff/pending``).

Plain diode models of the drawn ESD
   Magic extracts the plain ``diode_pw2nd_05v5`` and ``diode_pd2nw_05v5``, whose internal series resistance is close to zero, so the operating point of the leakage deck was singular at every corner. On the schematic the failed operating point fell back silently to a transient one and printed 22 mA for 1.6 V on ANT. The simulated netlists of ``ant_esd`` are its extraction with that resistance set to zero, as the kit's own ``_esd`` models do (``build/esd`` in the Makefile).

String diode sidewall with the drawn perimeter
   With the drawn perimeter on the string diodes every transient bench stopped with "timestep too small" at the first drive step, and neither Gear integration nor a looser truncation tolerance helped. The transient netlist of ``ant_esd`` leaves the string diodes' perimeter out, which drops about 2 fF a diode and a third of the string's reverse current. The leakage row keeps the perimeter, because its operating point runs.

Via4 over the MIM contact
   Magic refused via4 over the ESD MIM's top-plate contact across the subcell boundary. The via4 sits on a metal4 extension of the top plate.

Diode ring corners
   The diode guard-ring corners broke the metal1 minimum-area rule with 0.03 um of metal1. They carry 0.06 um now.

Clamp layout painted over its last result
   ``load rail_clamp`` reopened the ``.mag`` saved by the previous run, so a stale metal4 strip shorted the trigger to the MIM bottom plate and the MIM mirroring flipped between runs. The script deletes the old cell before it loads.

MIM generator cut the trigger capacitor
   The kit's MIM generator caps w and l at 30 um by default, so the 31.5 um trigger capacitor came out as 1.8 pF. The script passes wmax and lmax.

Serpentine trigger resistor extracted short
   Ten 25 um segments extracted as L = 247.01 um, a 1.2% LVS mismatch against 250 um. Segments of 25.3 um extract as 250.01 um.

Via enclosures on the clamp fingers
   Single-cut via1s over the 0.23 um finger metal broke Magic's via.5a rule, and stacked vias broke m2.5 and m3.4. The finger band carries 0.26 um metal1, and the metal between stacked vias is 0.07 um wider.

HBM network peak
   A 2 kV charge on the 100 pF, 1.5 kohm and 7.5 uH network peaks at 1.22 A because of the 10 ns rise, so the HBM deck charges it to 2.18 kV to reach the 1.33 A peak.

Whole circuit
-------------

Operating point of the whole circuit
   The operating point of the whole circuit failed through gmin and source stepping, and the transient operating point that ngspice falls back to ran for over ten minutes. The whole-circuit benches start from initial conditions (``uic``) with the supply present and the clamp trigger charged, so no operating point is needed. The control logic is reset by EN low and the clock detector at the start of each run.

Flops flipped by a long trapezoidal step
   In one sign-off run the ``system`` deck failed "boosted receive" at tt: READY fell 1.25 us after the change to receive and stayed low for 0.75 us with no pin change. Saving ctrl's registers in the same run showed ``charge_seen`` and ``pump_phase`` falling in single 2 to 3 ns steps in the middle of a clock half-cycle, with no clock edge, while DEC and the registers rang by 0.03 V from step to step, the trapezoidal rule's ringing. ngspice with the same deck gave another trajectory in a plain shell, so the flip depends on rounding. The ``system`` deck first ran with Gear integration, which damped the tones by about 0.17 dB; the cause was the charge tolerance of "Counter miscounts at skewed corners", and with chgtol 1e-15 the deck runs with the trapezoidal rule again. ``stress_rail`` runs at reltol 1e-4 for the same kind of flip in comp's SR latch.

Planted fault out of the model range
   The first planted fault gave the RX series device its per-finger width as the total width. Its fingers then fell under the smallest width that the PDK models bin, so ngspice stopped with no model instead of showing a loss, and the fault was not caught. The planted slip is now a channel length of 1.5 um for 0.15 um, which simulates and misses rx_loss (1.78 dB at ss_cold).
