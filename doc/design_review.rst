Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the locked limits, working concrete cases in numbers from the PDK model files. No simulation was run for the review itself. The table keeps each failing case with its fix and the run that now covers it. A second review of the plan added case S1.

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
     - ``system`` (BOOST 1 to 0 to 1, READY checked against the rail at every point)
   * - R5
     - Power-up with EN high leaves the flops at random, and a stopped clock leaves the rail released with both arms possibly on.
     - Serious
     - ``clk_det`` resets ``ctrl`` at power-up and whenever CLK stops for about 1 us. The arm state is one register decoded so that both arms are never on.
     - ``startup`` (bad level-shifter states forced by .ic) and ``system`` (30 us clock stop)
   * - R6
     - An arm change dumps about 3 pC into VNEG before the comparator answers, about 85 mV on 40 pF, and no bench at every corner saw it.
     - Serious
     - Reservoir raised to about 50 pF. The ``boost`` bench toggles TXEN after the rail settles.
     - ``boost`` (vneg_high, vneg_low and their mismatch rows)
   * - R7
     - The CPU budget counted one whole-circuit run where the locked rows need about 25.
     - Serious
     - ``boost`` ends at 14 us and RF windows stay short.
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
