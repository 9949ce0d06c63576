// Control logic testbench

`timescale 1ns / 1ps

module ctrl_tb;

    // Clock and bounds, in cycles of CLK
    localparam real PERIOD              = 100.0;
    localparam int  ARM_CYCLES          = 4;
    localparam int  HOLD_CYCLES         = 4;
    localparam int  RELEASE_CYCLES      = 5;
    localparam int  NORMAL_READY_CYCLES = 21;
    localparam int  FALLING_READY_CYCLES = 12;
    localparam int  RISING_READY_CYCLES = 40;
    localparam int  RESTORED_READY_CYCLES = 70;
    localparam int  BOOSTED_LIMIT_CYCLES = 150;
    localparam int  STEADY_CYCLES       = 10;
    localparam int  RANDOM_STARTS       = 500;
    localparam int  DISABLE_TESTS       = 60;
    localparam int  MAX_PRINTED         = 40;
    localparam int  TOGGLE_CYCLES       = 60;
    localparam int  STALL_CYCLES        = 24;

    // Rail model
    localparam real VDD          = 1.8;
    localparam real VREF         = 1.0;
    localparam real ARM_ON_DUMP  = 4.0e-12;
    localparam real RELEASE_DUMP = 1.5e-12;
    localparam real HELD_LEVEL   = -1.3;
    localparam real FLY_CAP      = 3.0e-12;
    localparam real RAIL_CAP     = 100.0e-12;
    localparam real DIVIDER_OHMS = 500.0e3;
    localparam real LEAK_AMPS    = 1.0e-6;
    localparam real SWITCH_OHMS  = 1.0e3;
    localparam real COMP_OFFSET  = 0.015;
    localparam real COMP_DELAY   = 5.0;
    localparam real RAIL_TICK    = 10.0;
    localparam real WINDOW_LOW   = -1.2;
    localparam real WINDOW_HIGH  = -0.8;

    logic CLK = 1'b0;
    logic EN = 1'b0;
    logic CLK_OK = 1'b1;
    logic TXEN = 1'b0;
    logic BOOST = 1'b0;
    wire  DEC;
    wire  TX_ON, RX_ON, TX_PARK, RX_PARK, PUMP_PH, RAIL_GND, COMP_CLK, COMP_SET, READY;

    ctrl dut (.*);

    int   failures = 0;
    int   seed = 20240611;
    int   cycle = 0;
    logic clock_run = 1'b1;

    // Bench state
    real        vneg = 0.0;
    real        vref_pin = VREF;
    logic       pump_stopped = 1'b0;
    logic       rail_held = 1'b0;
    logic       rail_watch = 1'b0;
    logic       fault_active = 1'b0;
    int         hold_bound = 0;
    int         rising_bound = RISING_READY_CYCLES;
    int         arm_changes = 0;
    logic       ready_judged = 1'b1;
    real        vneg_change_high = -10.0;
    real        vneg_low = 10.0;
    real        vneg_high = -10.0;
    logic       comp_latch = 1'b1;
    logic       dec_stale = 1'b0;
    logic       garbled_start = 1'b0;
    int         decisions = 0;
    logic       depositing = 1'b0;
    logic       settled = 1'b1;
    logic       disabled = 1'b1;
    real        disabled_at = 0.0;
    logic [2:0] txen_pipe = 3'b000;
    logic [2:0] boost_pipe = 3'b000;
    int         grounded_cycles = 0;
    int         toggles = 0;
    logic       pump_known = 1'b0;
    logic       arms_off = 1'b1;
    real        arms_off_since = 0.0;
    logic       last_arm_transmit = 1'b0;
    int         on_cycles = 0;
    logic       was_on = 1'b0;
    logic       was_transmit = 1'b0;
    logic       was_ready = 1'b0;
    logic       was_tx_park = 1'b1;
    logic       was_rx_park = 1'b1;
    real        comp_clk_rise = 0.0;
    int         worst_normal_ready = 0;
    int         worst_boosted_ready = 0;
    int         earliest_ready = 1000000;
    int         starts_out_of_reset = 0;
    int         stale_holds [6] = '{0, 1, 2, 3, 8, 40};

    function automatic int random_below(int limit);
        return $urandom(seed) % limit;
    endfunction

    function automatic logic in_window(real level);
        return level >= WINDOW_LOW && level <= WINDOW_HIGH;
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= MAX_PRINTED)
            $display("FAIL at %0.0f ns, cycle %0d: %s", $realtime, cycle, message);
    endtask

    // Run the clock, which a stop holds at its level
    always begin
        #(PERIOD / 2.0);
        if (clock_run) CLK = ~CLK;
    end

    // Rail: the divider and leakage charge it, the rail switch grounds it
    always #(RAIL_TICK) begin
        vneg = vneg + (vref_pin - vneg) / DIVIDER_OHMS * RAIL_TICK * 1.0e-9 / RAIL_CAP;
        if (vneg < 0.0) vneg = vneg + LEAK_AMPS * RAIL_TICK * 1.0e-9 / RAIL_CAP;
        if (RAIL_GND === 1'b1) vneg = vneg * $exp(-RAIL_TICK * 1.0e-9 / (SWITCH_OHMS * RAIL_CAP));
        if (rail_held) vneg = HELD_LEVEL;
        if (READY === 1'b1 && BOOST && boost_pipe[2] && settled && !disabled && ready_judged) begin
            if (!in_window(vneg))
                fail($sformatf("READY high in the boosted range with the rail at %.3f V", vneg));
            if (vneg < vneg_low) vneg_low = vneg;
            if (vneg > vneg_high) vneg_high = vneg;
        end

        // Hold the rail in its window from READY's first rise in the boosted range, READY high or not
        if (!BOOST || !boost_pipe[2] || !settled || disabled || fault_active || RAIL_GND === 1'b1) rail_watch = 1'b0;
        else if (!rail_watch && READY === 1'b1) rail_watch = 1'b1;
        else if (rail_watch && !in_window(vneg)) begin
            fail($sformatf("rail left its window at %.3f V with READY %b", vneg, READY));
            rail_watch = 1'b0;
        end
        if (rail_watch && vneg > vneg_change_high) vneg_change_high = vneg;
    end

    // Dump the new arm's shunt gate charge and the released arm's series gate charge into the rail
    always @(posedge TX_ON or posedge RX_ON) begin
        if (!depositing && vneg < 0.0) vneg = vneg + ARM_ON_DUMP / RAIL_CAP;
        arm_changes++;
    end

    always @(negedge TX_PARK or negedge RX_PARK)
        if (!depositing && vneg < 0.0) vneg = vneg + RELEASE_DUMP / RAIL_CAP;

    // Pump: each phase toggle shares the flying capacitor, charged to VDD, with the rail
    always @(PUMP_PH) begin
        if ((PUMP_PH === 1'b0 || PUMP_PH === 1'b1) && pump_known && !depositing) begin
            if (!pump_stopped) vneg = (RAIL_CAP * vneg - FLY_CAP * VDD) / (RAIL_CAP + FLY_CAP);
            toggles++;
            if (disabled && $realtime > disabled_at)
                fail("PUMP_PH toggled while disabled");
            else if (settled && !disabled && RAIL_GND === 1'b1)
                fail("PUMP_PH toggled with the rail switch on");
        end
        pump_known = (PUMP_PH === 1'b0 || PUMP_PH === 1'b1);
    end

    // Comparator: decides on the rising COMP_CLK, latch held set by COMP_SET
    always @(posedge COMP_CLK or posedge COMP_SET)
        if (COMP_SET) begin
            comp_latch <= 1'b1;
            decisions = 0;
        end else begin
            if (garbled_start && decisions < 2) comp_latch <= #(COMP_DELAY) (decisions == 0);
            else                                comp_latch <= #(COMP_DELAY) ((vref_pin + vneg) / 2.0 > COMP_OFFSET);
            decisions++;
        end

    assign DEC = dec_stale ? 1'b0 : comp_latch;

    // Check the comparator clock for short pulses
    always @(COMP_CLK)
        if (COMP_CLK === 1'b1) begin
            comp_clk_rise = $realtime;
            if (COMP_SET !== 1'b0 && settled) fail("COMP_CLK rose with the latch held set");
        end else if (COMP_CLK === 1'b0 && settled && !disabled && dut.reset_n === 1'b1 &&
                     $realtime - comp_clk_rise < PERIOD / 2.0 - 0.001)
            fail($sformatf("COMP_CLK pulse of %.1f ns", $realtime - comp_clk_rise));

    // Check the arms: never both on, and off for a whole cycle between them
    always @(TX_ON or RX_ON) begin
        if (TX_ON === 1'b1 && RX_ON === 1'b1) fail("TX_ON and RX_ON both high");
        if (TX_ON !== 1'b1 && RX_ON !== 1'b1) begin
            if (!arms_off) arms_off_since = $realtime;
            arms_off = 1'b1;
        end else if (TX_ON !== RX_ON) begin
            if (!depositing) begin
                if (arms_off && $realtime - arms_off_since < PERIOD - 0.001)
                    fail($sformatf("arm turned on after %.1f ns off", $realtime - arms_off_since));
                if (!arms_off && TX_ON !== last_arm_transmit)
                    fail("arm changed without passing through off");
            end
            arms_off = 1'b0;
            last_arm_transmit = TX_ON;
        end
    end

    always @(negedge CLK) begin
        if (TX_ON === 1'b1 && RX_ON === 1'b1) fail("TX_ON and RX_ON both high at the falling edge");
        check_park_on("at the falling edge");
    end

    // Sample the pins as the synchroniser and the arm register see them
    always @(posedge CLK) begin
        txen_pipe  <= {txen_pipe[1:0], TXEN};
        boost_pipe <= {boost_pipe[1:0], BOOST};
        #1 check_cycle();
    end

    task automatic check_disabled(string where);
        if (TX_ON !== 1'b0 || RX_ON !== 1'b0 || TX_PARK !== 1'b1 || RX_PARK !== 1'b1 || RAIL_GND !== 1'b1 ||
            PUMP_PH !== 1'b0 || READY !== 1'b0 || COMP_SET !== 1'b1 || COMP_CLK !== 1'b0)
            fail($sformatf("%s: not disabled (TX_ON %b RX_ON %b TX_PARK %b RX_PARK %b RAIL_GND %b PUMP_PH %b READY %b COMP_SET %b COMP_CLK %b)",
                           where, TX_ON, RX_ON, TX_PARK, RX_PARK, RAIL_GND, PUMP_PH, READY, COMP_SET, COMP_CLK));
    endtask

    task automatic check_park_on(string where);
        if (TX_ON === 1'b1 && TX_PARK !== 1'b0) fail($sformatf("TX_PARK %b with TX_ON high %s", TX_PARK, where));
        if (RX_ON === 1'b1 && RX_PARK !== 1'b0) fail($sformatf("RX_PARK %b with RX_ON high %s", RX_PARK, where));
    endtask

    // Check the parking and READY after the release
    task automatic check_park();
        logic off_arm_park;

        if (TX_ON !== 1'b1 && RX_ON !== 1'b1) begin
            if (TX_PARK !== 1'b1 || RX_PARK !== 1'b1)
                fail($sformatf("both arms off but not both parked (TX_PARK %b RX_PARK %b)", TX_PARK, RX_PARK));
        end else begin
            off_arm_park = (TX_ON === 1'b1) ? RX_PARK : TX_PARK;
            if (off_arm_park !== (on_cycles == 0))
                fail($sformatf("off arm's PARK is %b %0d cycles after the other arm turned on", off_arm_park, on_cycles));
        end

        if (READY === 1'b1) begin
            if (was_ready !== 1'b1 && (TX_ON === 1'b1 || RX_ON === 1'b1) && on_cycles < earliest_ready)
                earliest_ready = on_cycles;
            if (TX_PARK !== 1'b0 || RX_PARK !== 1'b0)
                fail($sformatf("READY high with an arm parked (TX_PARK %b RX_PARK %b)", TX_PARK, RX_PARK));
            else if (was_ready !== 1'b1 && (was_tx_park === 1'b1 || was_rx_park === 1'b1))
                fail("READY rose at the edge that released an arm");
        end
    endtask

    task automatic check_cycle();
        cycle++;
        if (TX_ON === 1'b1 && RX_ON === 1'b1) fail("TX_ON and RX_ON both high at the rising edge");
        check_park_on("at the rising edge");

        // Count the edges since the arm now on turned on
        if (TX_ON === 1'b1 || RX_ON === 1'b1)
            on_cycles = (was_on && TX_ON === was_transmit) ? on_cycles + 1 : 0;

        if (disabled) begin
            check_disabled("while disabled");
        end else if (settled) begin
            if ((^{TX_ON, RX_ON, TX_PARK, RX_PARK, PUMP_PH, RAIL_GND, COMP_CLK, COMP_SET, READY}) === 1'bx)
                fail($sformatf("unknown output (TX_ON %b RX_ON %b TX_PARK %b RX_PARK %b PUMP_PH %b RAIL_GND %b COMP_CLK %b COMP_SET %b READY %b)",
                               TX_ON, RX_ON, TX_PARK, RX_PARK, PUMP_PH, RAIL_GND, COMP_CLK, COMP_SET, READY));
            check_park();
            if (READY === 1'b1) begin
                if (TX_ON === RX_ON)
                    fail("READY high with no arm on");
                else if (TX_ON !== txen_pipe[2])
                    fail("READY high before the arm is reached");
                if (boost_pipe[2]) begin
                    if (!in_window(vneg) && ready_judged)
                        fail($sformatf("READY high in the boosted range with the rail at %.3f V", vneg));
                    if (RAIL_GND !== 1'b0) fail("READY high in the boosted range with the rail switch on");
                end else if (RAIL_GND !== 1'b1 || grounded_cycles < 16) begin
                    fail($sformatf("READY high in the normal range after %0d cycles of the rail switch",
                                   grounded_cycles));
                end
            end
        end
        grounded_cycles = (RAIL_GND === 1'b1) ? grounded_cycles + 1 : 0;

        // Keep this edge's outputs for the next
        was_on       = (TX_ON === 1'b1 || RX_ON === 1'b1);
        was_transmit = TX_ON;
        was_ready    = READY;
        was_tx_park  = TX_PARK;
        was_rx_park  = RX_PARK;
    endtask

    // Wait whole cycles, returning 30 ns after a rising edge
    task automatic wait_cycles(int count);
        repeat (count) @(posedge CLK);
        #30;
    endtask

    // Wait for READY, in the boosted range counted from the rail's entry into its window
    task automatic wait_ready(string label, int elapsed);
        int   count = elapsed;
        int   entry = -1;
        int   bound = 0;
        real  previous = vneg;
        while (READY !== 1'b1) begin
            if (count >= RELEASE_CYCLES + hold_bound && (TX_PARK !== 1'b0 || RX_PARK !== 1'b0)) begin
                fail($sformatf("%s: arm still parked %0d cycles after the change (TX_PARK %b RX_PARK %b)",
                               label, count, TX_PARK, RX_PARK));
                return;
            end
            if (BOOST) begin
                if (entry < 0 && in_window(vneg)) begin
                    entry = count;
                    bound = (previous > WINDOW_HIGH) ? FALLING_READY_CYCLES : rising_bound;
                end
                if (entry >= 0 && count - entry >= bound) begin
                    fail($sformatf("%s: READY not high %0d cycles after the rail reached its window", label, bound));
                    return;
                end
                if (count >= BOOSTED_LIMIT_CYCLES) begin
                    fail($sformatf("%s: rail not in its window after %0d cycles (%.3f V)", label, count, vneg));
                    return;
                end
            end else if (count >= NORMAL_READY_CYCLES) begin
                fail($sformatf("%s: READY not high %0d cycles after the change", label, count));
                return;
            end
            previous = vneg;
            wait_cycles(1);
            count++;
        end

        if (BOOST && count - entry > worst_boosted_ready) worst_boosted_ready = count - entry;
        if (!BOOST && count > worst_normal_ready) worst_normal_ready = count;

        // Hold READY and the arms while the pins stay
        repeat (STEADY_CYCLES) begin
            wait_cycles(1);
            if (READY !== 1'b1) fail($sformatf("%s: READY fell with steady pins", label));
            if (TX_ON !== TXEN || RX_ON !== !TXEN) fail($sformatf("%s: arm left with steady pins", label));
            if (TX_PARK !== 1'b0 || RX_PARK !== 1'b0) fail($sformatf("%s: arm parked with steady pins", label));
        end
    endtask

    // Check arms, rail switch and pump four cycles after a change, or after the hold where the
    // pump runs, then READY. A random start can hold twice, because the synchroniser's random
    // state can ask for a change of its own before the pin's.
    task automatic expect_mode(string label);
        hold_bound = !settled ? 2 * HOLD_CYCLES : (BOOST || dut.pump_enable !== 1'b0) ? HOLD_CYCLES : 0;
        wait_cycles(ARM_CYCLES + hold_bound);
        settled = 1'b1;
        if (TX_ON !== TXEN || RX_ON !== !TXEN)
            fail($sformatf("%s: arm not reached in %0d cycles (TX_ON %b RX_ON %b)", label, ARM_CYCLES + hold_bound,
                           TX_ON, RX_ON));
        if (RAIL_GND !== !BOOST || dut.pump_enable !== BOOST)
            fail($sformatf("%s: rail switch or pump wrong after %0d cycles (RAIL_GND %b pump %b)",
                           label, ARM_CYCLES + hold_bound, RAIL_GND, dut.pump_enable));
        wait_ready(label, ARM_CYCLES + hold_bound);
    endtask

    function automatic string mode_name(logic transmit, logic boosted);
        return {boosted ? "boosted " : "normal ", transmit ? "transmit" : "receive"};
    endfunction

    task automatic set_mode(int mode);
        TXEN  = mode[0];
        BOOST = mode[1];
    endtask

    task automatic enable();
        EN = 1'b1;
        CLK_OK = 1'b1;
        disabled = 1'b0;
    endtask

    // Hold the latch's stale "at target" across the BOOST rise
    task automatic stale_decision(logic transmit, int hold_cycles);
        string label = $sformatf("stale decision, %s, held %0d cycles", mode_name(transmit, 1'b1), hold_cycles);
        set_mode({1'b0, transmit});
        expect_mode({label, ", normal range"});
        dec_stale = 1'b1;
        wait_cycles(1);
        BOOST = 1'b1;
        repeat (hold_cycles) begin
            wait_cycles(1);
            if (READY === 1'b1 && boost_pipe[2] && !in_window(vneg)) fail({label, ": READY rose on the stale decision"});
        end
        dec_stale = 1'b0;
        if (hold_cycles < ARM_CYCLES) wait_cycles(ARM_CYCLES - hold_cycles);
        wait_ready(label, hold_cycles > ARM_CYCLES ? 0 : ARM_CYCLES);
    endtask

    // Let the first two decisions after ungating ask for charge, then read at target
    task automatic garbled_decisions(logic transmit);
        string label = {"garbled first decisions, ", mode_name(transmit, 1'b1)};
        set_mode({1'b0, transmit});
        expect_mode({label, ", normal range"});
        garbled_start = 1'b1;
        BOOST = 1'b1;
        expect_mode(label);
        garbled_start = 1'b0;
    endtask

    // Disable by EN, by CLK_OK, or by a stopped clock, at a random point
    task automatic disable_test(int index);
        int    kind = random_below(3);
        int    from = random_below(4);
        int    to = random_below(4);
        string label;

        label = $sformatf("disable %0d (%s), %s to %s", index,
                          kind == 0 ? "EN" : kind == 1 ? "CLK_OK" : "stopped clock",
                          mode_name(from[0], from[1]), mode_name(to[0], to[1]));
        set_mode(from);
        wait_cycles(random_below(40));
        set_mode(to);
        repeat (random_below(8)) @(posedge CLK);
        #(1 + random_below(98));

        // Disable
        if (kind == 2) begin
            clock_run = 1'b0;
            #1000;
        end
        disabled = 1'b1;
        disabled_at = $realtime;
        if (kind == 0) EN = 1'b0;
        else           CLK_OK = 1'b0;
        #0.5;
        check_disabled({label, ", at once"});

        // Hold, then restart the clock and release
        #(5 + random_below(1500));
        check_disabled({label, ", held"});
        if (kind == 2) begin
            clock_run = 1'b1;
            repeat (3) @(posedge CLK);
            #(1 + random_below(98));
        end
        enable();
        expect_mode(label);
    endtask

    // Deposit random values into every register, with EN and CLK_OK high
    task automatic random_start(int index);
        string label;
        int    count;

        TXEN  = random_below(2);
        BOOST = random_below(2);
        label = $sformatf("random start %0d, %s", index, mode_name(TXEN, BOOST));
        settled = 1'b0;
        depositing = 1'b1;
        vneg = -1.3 + 1.6 * random_below(1001) / 1000.0;
        comp_latch = random_below(2);
        dut.reset_sync   = random_below(4);
        dut.txen_sync    = random_below(4);
        dut.boost_sync   = random_below(4);
        dut.arm          = random_below(4);
        dut.parked       = random_below(2);
        dut.pump_enable  = random_below(2);
        dut.rail_ground  = random_below(2);
        dut.comp_enable  = random_below(2);
        dut.dec_sample   = random_below(2);
        dut.ignore_count = random_below(4);
        dut.pump_phase   = random_below(2);
        dut.count        = random_below(32);
        dut.charge_seen  = random_below(2);
        dut.last_dec     = random_below(2);
        dut.stall_seen   = random_below(2);
        dut.ready_state  = random_below(2);
        txen_pipe  = {3{TXEN}};
        boost_pipe = {3{BOOST}};
        if (dut.reset_sync[1]) starts_out_of_reset++;
        grounded_cycles = (dut.rail_ground && dut.reset_sync[1]) ? (dut.count < 16 ? dut.count : 16) : 0;
        #1 depositing = 1'b0;

        // Count a start with both arms off as a power-up, off since long before
        if (arms_off) arms_off_since = -1.0e9;
        expect_mode(label);
    endtask

    // Toggle TXEN every two cycles in the boosted range; the rail must hold its window throughout
    task automatic toggle_case(logic transmit);
        string label = {"TXEN toggled every two cycles, ", mode_name(transmit, 1'b1)};
        int    changes;
        set_mode({1'b1, transmit});
        expect_mode({label, ", before"});
        vneg_change_high = -10.0;
        changes = arm_changes;
        for (int index = 0; index < TOGGLE_CYCLES / 2; index++) begin
            TXEN = ~TXEN;
            wait_cycles(2);
        end
        $display("logic bench: %s, %0d arm changes in %0d cycles, rail up to %.3f V", label,
                 arm_changes - changes, TOGGLE_CYCLES, vneg_change_high);
        expect_mode(label);
    endtask

    // Stall the loop with READY high; READY must fall within STALL_CYCLES, before the rail leaves
    // its window where the loop is what moves it, stay low while the stall lasts, and rise again
    // once the loop regulates
    task automatic stall_case(int kind, logic transmit);
        string names [4] = '{"VREF lost", "VREF beyond the pump's reach", "pump stopped", "rail held below its window"};
        string label = $sformatf("%s, %s", names[kind], mode_name(transmit, 1'b1));
        int    count = 0;
        set_mode({1'b1, transmit});
        expect_mode({label, ", before"});

        fault_active = 1'b1;
        case (kind)
            0: vref_pin = 0.0;
            1: vref_pin = 1.8;
            2: pump_stopped = 1'b1;
            3: begin
                ready_judged = 1'b0;
                rail_held = 1'b1;
            end
        endcase
        while (READY === 1'b1 && count < STALL_CYCLES) begin
            if (kind != 3 && !in_window(vneg))
                fail($sformatf("%s: rail at %.3f V with READY high", label, vneg));
            wait_cycles(1);
            count++;
        end
        if (READY === 1'b1) fail($sformatf("%s: READY still high %0d cycles after the stall", label, count));
        else $display("logic bench: %s, READY fell %0d cycles after the stall, rail at %.3f V", label, count, vneg);

        repeat (STALL_CYCLES) begin
            wait_cycles(1);
            if (READY === 1'b1) fail($sformatf("%s: READY high during the stall", label));
        end

        vref_pin = VREF;
        pump_stopped = 1'b0;
        rail_held = 1'b0;
        fault_active = 1'b0;
        ready_judged = 1'b1;

        // From below the window READY waits for the rail to decay to its target and ask for charge
        rising_bound = RESTORED_READY_CYCLES;
        wait_ready({label, ", restored"}, 0);
        rising_bound = RISING_READY_CYCLES;
    endtask

    // VREF outside its range but within the loop's reach; what READY does is printed, not judged
    task automatic vref_case(real level);
        set_mode(2'b10);
        expect_mode($sformatf("VREF at %.2f V, before", level));
        fault_active = 1'b1;
        ready_judged = 1'b0;
        vref_pin = level;
        wait_cycles(100);
        $display("logic bench: VREF at %.2f V, READY %b after 100 cycles with the rail at %.3f V", level, READY, vneg);
        vref_pin = VREF;
        wait_cycles(150);
        fault_active = 1'b0;
        ready_judged = 1'b1;
        expect_mode($sformatf("VREF at %.2f V, restored", level));
    endtask

    initial begin
        int mode;
        int target;

        // Power-up with EN low
        $display("logic bench: power-up with EN low");
        wait_cycles(5);
        check_disabled("power-up");

        // Enable in every mode
        for (mode = 0; mode < 4; mode++) begin
            EN = 1'b0;
            disabled = 1'b1;
            disabled_at = $realtime;
            wait_cycles(3);
            set_mode(mode);
            #1 check_disabled("EN low");
            enable();
            expect_mode({"enable in ", mode_name(mode[0], mode[1])});
        end
        $display("logic bench: enable in every mode done, %0d failures", failures);

        // Every transition between modes
        for (mode = 0; mode < 4; mode++)
            for (target = 0; target < 4; target++)
                if (target != mode) begin
                    set_mode(mode);
                    expect_mode({"to ", mode_name(mode[0], mode[1])});
                    set_mode(target);
                    expect_mode({mode_name(mode[0], mode[1]), " to ", mode_name(target[0], target[1])});
                end
        $display("logic bench: 12 transitions done, %0d failures", failures);

        // Stale decision across the BOOST rise
        for (mode = 0; mode < 2; mode++) begin
            foreach (stale_holds[index]) stale_decision(mode[0], stale_holds[index]);
            garbled_decisions(mode[0]);
        end
        $display("logic bench: stale decision cases done, %0d failures", failures);

        // Fast TXEN in the boosted range
        toggle_case(1'b0);
        toggle_case(1'b1);
        $display("logic bench: TXEN toggle cases done, %0d failures", failures);

        // Stalled loop with READY high
        for (int kind = 0; kind < 4; kind++) begin
            stall_case(kind, 1'b0);
            stall_case(kind, 1'b1);
        end
        vref_case(0.7);
        vref_case(1.25);
        $display("logic bench: stall cases done, %0d failures", failures);

        // Disable at random points
        for (int index = 0; index < DISABLE_TESTS; index++) disable_test(index);
        $display("logic bench: %0d disable cases done, %0d failures", DISABLE_TESTS, failures);

        // Random start states
        for (int index = 0; index < RANDOM_STARTS; index++) begin
            random_start(index);
            if ((index + 1) % 50 == 0)
                $display("logic bench: %0d random starts done, %0d failures", index + 1, failures);
        end
        $display("logic bench: %0d of %0d random starts began out of reset", starts_out_of_reset, RANDOM_STARTS);

        $display("logic bench: %0d cycles, %0d pump transfers", cycle, toggles);
        $display("logic bench: slowest READY %0d cycles after a normal-range change, %0d after the rail reached its window",
                 worst_normal_ready, worst_boosted_ready);
        $display("logic bench: earliest READY %0d cycles after the new arm turned on", earliest_ready);
        $display("logic bench: rail between %.3f and %.3f V while READY was high in the boosted range",
                 vneg_low, vneg_high);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs, without the closing line
    initial begin
        #(PERIOD * 200000);
        $display("logic bench: stopped at the cycle limit");
        $finish;
    end

endmodule
