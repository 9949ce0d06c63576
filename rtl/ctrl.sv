// DOMAS control logic

module ctrl (
    input  logic CLK,
    input  logic EN,
    input  logic CLK_OK,
    input  logic TXEN,
    input  logic BOOST,
    input  logic DEC,
    output logic TX_ON,
    output logic RX_ON,
    output logic TX_PARK,
    output logic RX_PARK,
    output logic PUMP_PH,
    output logic RAIL_GND,
    output logic COMP_CLK,
    output logic COMP_SET,
    output logic READY
);

    localparam logic [1:0] ARM_OFF      = 2'b00;
    localparam logic [1:0] ARM_TRANSMIT = 2'b01;
    localparam logic [1:0] ARM_RECEIVE  = 2'b10;

    localparam logic [1:0] IGNORE_CYCLES = 2'd3;
    localparam logic [4:0] RAIL_CYCLES = 5'd16;

    // A boosted arm change waits this long after the last one unless the rail is back at target
    localparam logic [4:0] HOLD_CYCLES = 5'd4;

    // Longest runs of one decision that READY survives: a pump running flat out from the lowest
    // regulated level stays above -1.2 V for REQUEST_RUNS transfers, and the rail decays for
    // TARGET_RUNS cycles without a request
    localparam logic [4:0] REQUEST_RUNS = 5'd4;
    localparam logic [4:0] TARGET_RUNS = 5'd16;

    logic       reset_n_raw;
    logic       reset_n;
    logic [1:0] reset_sync;
    logic [1:0] txen_sync;
    logic [1:0] boost_sync;
    logic       txen_synced;
    logic       boost_synced;

    logic [1:0] arm;
    logic [1:0] arm_wanted;
    logic [1:0] arm_next;
    logic       arm_reached;
    logic       arm_settled;
    logic       arm_moving;
    logic       change_allowed;
    logic       parked;
    logic       parked_next;

    logic       pump_enable;
    logic       rail_ground;
    logic       comp_enable;
    logic       dec_sample;
    logic [1:0] ignore_count;
    logic       dec_valid;
    logic       charge_seen;
    logic [4:0] count;
    logic       ready_state;
    logic       pump_phase;
    logic       ready_hold;
    logic       ready_rise;
    logic       ready_next;
    logic       last_dec;
    logic       run_on;
    logic       stalled;
    logic       stall_seen;

    // Release reset on a clock edge; EN or CLK_OK low asserts it at once
    assign reset_n_raw = EN & CLK_OK;

    always_ff @(posedge CLK or negedge reset_n_raw)
        if (!reset_n_raw) reset_sync <= 2'b00;
        else              reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise the mode inputs; the chains run through reset so that they
    // already hold the pin levels when reset is released
    always_ff @(posedge CLK) begin
        txen_sync  <= {txen_sync[0], TXEN};
        boost_sync <= {boost_sync[0], BOOST};
    end

    assign txen_synced  = txen_sync[1];
    assign boost_synced = boost_sync[1];

    // Arm state, through off for one cycle on every change
    assign arm_wanted  = txen_synced ? ARM_TRANSMIT : ARM_RECEIVE;
    assign arm_reached = (arm == arm_wanted);

    always_comb
        if (arm == arm_wanted)   arm_next = arm;
        else if (arm == ARM_OFF) arm_next = arm_wanted;
        else if (change_allowed) arm_next = ARM_OFF;
        else                     arm_next = arm;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) arm <= ARM_OFF;
        else          arm <= arm_next;

    assign TX_ON = (arm == ARM_TRANSMIT);
    assign RX_ON = (arm == ARM_RECEIVE);

    // Park both arms while off, and the off arm until one cycle after the new arm is on.
    // Each PARK is the one register gated by the inverse of its own arm's enable. At any
    // edge only one input of the gate changes, or both rise together, so neither can glitch.
    assign parked_next = (arm_next == ARM_OFF) | (arm == ARM_OFF);

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) parked <= 1'b1;
        else          parked <= parked_next;

    assign TX_PARK = parked & ~TX_ON;
    assign RX_PARK = parked & ~RX_ON;

    // Each move of the arms or the parking dumps charge into the rail, so while the pump runs the
    // next change waits for READY, for an at-target decision taken after the last move, or for
    // HOLD_CYCLES. While READY is low, count holds the cycles since the last move.
    assign arm_moving = (arm_next != arm) | (parked_next != parked);

    assign change_allowed = ~pump_enable | ready_state | (count >= HOLD_CYCLES) |
                            ((count != 5'd0) & dec_valid & ~dec_sample);

    // Rail switch and pump enable: released before pumping, pumping stopped first
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            rail_ground <= 1'b1;
            pump_enable <= 1'b0;
        end else begin
            rail_ground <= ~boost_synced & (rail_ground | ~pump_enable);
            pump_enable <= boost_synced & ~rail_ground;
        end

    assign RAIL_GND = rail_ground;

    // Gate the comparator clock on the falling edge, so COMP_CLK never glitches
    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) comp_enable <= 1'b0;
        else          comp_enable <= pump_enable;

    assign COMP_CLK = CLK & comp_enable;
    assign COMP_SET = ~comp_enable;

    // Sample DEC on the falling edge, half a cycle after the comparator decides
    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) dec_sample <= 1'b1;
        else          dec_sample <= DEC;

    // Ignore the first two decisions after ungating
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)               ignore_count <= IGNORE_CYCLES;
        else if (!pump_enable)      ignore_count <= IGNORE_CYCLES;
        else if (ignore_count != 0) ignore_count <= ignore_count - 2'd1;

    assign dec_valid = pump_enable & (ignore_count == 2'd0);

    // Pump phase toggles on each valid request for charge
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)                    pump_phase <= 1'b0;
        else if (dec_valid & dec_sample) pump_phase <= ~pump_phase;

    assign PUMP_PH = pump_phase;

    // Count cycles with the rail switch on, saturating so that any start state ends at 16. In
    // the boosted range the same counter counts runs of one valid decision from READY's rise,
    // and cycles since the arms last moved while READY is low. A run longer than its limit means
    // a stalled loop (VREF lost or beyond the pump's reach, or a stopped pump). READY falls at
    // the limit, so a run never counts past TARGET_RUNS.
    assign run_on   = (count != 5'd0) & (dec_sample == last_dec);
    assign stalled  = ready_state & dec_valid & run_on & (count >= (dec_sample ? REQUEST_RUNS : TARGET_RUNS));

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)                                   count <= 5'd0;
        else if (rail_ground)                           count <= (count < RAIL_CYCLES) ? count + 5'd1 : RAIL_CYCLES;
        else if (ready_state)                           count <= !dec_valid ? 5'd0 : run_on ? count + 5'd1 : 5'd1;
        else if (!pump_enable | arm_moving | ready_next) count <= 5'd0;
        else if (count < HOLD_CYCLES)                   count <= count + 5'd1;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) last_dec <= 1'b1;
        else          last_dec <= dec_sample;

    // The wanted arm is on and released. A change of TXEN clears it at once, and a change of
    // BOOST stops the pump or opens the rail switch, so READY clears on any mode change.
    assign arm_settled = arm_reached & ~parked;

    // Remember a stall until the arms change or the pump stops
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)                         stall_seen <= 1'b0;
        else if (!pump_enable | !arm_settled) stall_seen <= 1'b0;
        else if (stalled)                     stall_seen <= 1'b1;

    // Remember a request for charge since ungating, the last arm change or a stall. After a stall
    // only a request that follows an at-target decision counts, because the run that a VREF step
    // breaks says nothing of the rail.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)                                                charge_seen <= 1'b0;
        else if (!pump_enable | !arm_settled | stalled)              charge_seen <= 1'b0;
        else if (dec_valid & dec_sample & (~stall_seen | ~last_dec)) charge_seen <= 1'b1;

    // Ready: rail grounded 16 cycles, or a fresh at-target decision after a request. It is
    // held off until the arms have been released for a whole cycle, because the arm drivers
    // need that cycle to settle, and cleared by a stall until the rail regulates again.
    assign ready_hold = arm_settled &
                        (boost_synced ? (dec_valid & charge_seen) : (rail_ground & (count == RAIL_CYCLES)));
    assign ready_rise = boost_synced ? (~dec_sample & (count != 5'd0)) : 1'b1;
    assign ready_next = ready_hold & ~stalled & (ready_state | ready_rise);

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) ready_state <= 1'b0;
        else          ready_state <= ready_next;

    assign READY = ready_state;

endmodule
