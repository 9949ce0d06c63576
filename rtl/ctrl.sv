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

    logic       reset_n_raw;
    logic       reset_n;
    logic [1:0] reset_sync;
    logic [2:0] txen_sync;
    logic [2:0] boost_sync;
    logic       txen_synced;
    logic       boost_synced;
    logic       mode_change;

    logic [1:0] arm;
    logic [1:0] arm_wanted;
    logic [1:0] arm_next;
    logic       arm_reached;
    logic       parked;

    logic       pump_enable;
    logic       rail_ground;
    logic       comp_enable;
    logic       dec_sample;
    logic [1:0] ignore_count;
    logic       dec_valid;
    logic       charge_seen;
    logic [4:0] rail_count;
    logic       ready_state;
    logic       pump_phase;
    logic       ready_hold;
    logic       ready_rise;

    // Release reset on a clock edge; EN or CLK_OK low asserts it at once
    assign reset_n_raw = EN & CLK_OK;

    always_ff @(posedge CLK or negedge reset_n_raw)
        if (!reset_n_raw) reset_sync <= 2'b00;
        else              reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Synchronise the mode inputs; the chains run through reset so that they
    // already hold the pin levels when reset is released
    always_ff @(posedge CLK) begin
        txen_sync  <= {txen_sync[1:0], TXEN};
        boost_sync <= {boost_sync[1:0], BOOST};
    end

    assign txen_synced  = txen_sync[1];
    assign boost_synced = boost_sync[1];
    assign mode_change  = (txen_sync[2] ^ txen_synced) | (boost_sync[2] ^ boost_synced);

    // Arm state, through off for one cycle on every change
    assign arm_wanted  = txen_synced ? ARM_TRANSMIT : ARM_RECEIVE;
    assign arm_reached = (arm == arm_wanted);

    always_comb
        if (arm == arm_wanted)   arm_next = arm;
        else if (arm == ARM_OFF) arm_next = arm_wanted;
        else                     arm_next = ARM_OFF;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) arm <= ARM_OFF;
        else          arm <= arm_next;

    assign TX_ON = (arm == ARM_TRANSMIT);
    assign RX_ON = (arm == ARM_RECEIVE);

    // Park both arms while off, and the off arm until one cycle after the new arm is on.
    // Each PARK is the one register gated by the inverse of its own arm's enable. At any
    // edge only one input of the gate changes, or both rise together, so neither can glitch.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) parked <= 1'b1;
        else          parked <= (arm_next == ARM_OFF) | (arm == ARM_OFF);

    assign TX_PARK = parked & ~TX_ON;
    assign RX_PARK = parked & ~RX_ON;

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

    // Count cycles with the rail switch on, saturating so that any start state ends at 16
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)                      rail_count <= 5'd0;
        else if (!rail_ground)             rail_count <= 5'd0;
        else if (rail_count < RAIL_CYCLES) rail_count <= rail_count + 5'd1;
        else                               rail_count <= RAIL_CYCLES;

    // Remember a request for charge since ungating or the last mode change
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)                        charge_seen <= 1'b0;
        else if (!pump_enable | mode_change) charge_seen <= 1'b0;
        else if (dec_valid & dec_sample)     charge_seen <= 1'b1;

    // Ready: rail grounded 16 cycles, or a fresh at-target decision after a request. It is
    // held off until the arms have been released for a whole cycle, because the arm drivers
    // need that cycle to settle.
    assign ready_hold = arm_reached & ~mode_change & ~parked &
                        (boost_synced ? (dec_valid & charge_seen) : (rail_count == RAIL_CYCLES));
    assign ready_rise = boost_synced ? (~dec_sample) : 1'b1;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) ready_state <= 1'b0;
        else          ready_state <= ready_hold & (ready_state | ready_rise);

    assign READY = ready_state;

endmodule
