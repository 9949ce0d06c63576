// Control logic reset test on the gate netlist

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD        = 100.0;
    localparam int  RESET_CYCLES  = 8;
    localparam int  RUN_CYCLES    = 80;
    localparam int  SETTLE_NS     = 10;
    localparam int  MAX_PRINTED   = 20;

    logic CLK = 1'b0;
    logic TXEN = 1'b1;
    logic BOOST = 1'b1;
    logic DEC = 1'b0;
    logic enable = 1'b0;
    logic clock_good = 1'b0;
    int   seed = 7;
    int   unknown = 0;
    int   samples = 0;

    wire [8:0] held_by_en;
    wire [8:0] held_by_clk_ok;

    // One copy held by EN, the other by CLK_OK, both starting with every flop unknown
    ctrl by_en (
        .CLK(CLK), .EN(enable), .CLK_OK(1'b1), .TXEN(TXEN), .BOOST(BOOST), .DEC(DEC),
        .TX_ON(held_by_en[8]), .RX_ON(held_by_en[7]), .TX_PARK(held_by_en[6]), .RX_PARK(held_by_en[5]),
        .PUMP_PH(held_by_en[4]), .RAIL_GND(held_by_en[3]), .COMP_CLK(held_by_en[2]), .COMP_SET(held_by_en[1]),
        .READY(held_by_en[0]));

    ctrl by_clk_ok (
        .CLK(CLK), .EN(1'b1), .CLK_OK(clock_good), .TXEN(TXEN), .BOOST(BOOST), .DEC(DEC),
        .TX_ON(held_by_clk_ok[8]), .RX_ON(held_by_clk_ok[7]), .TX_PARK(held_by_clk_ok[6]),
        .RX_PARK(held_by_clk_ok[5]), .PUMP_PH(held_by_clk_ok[4]), .RAIL_GND(held_by_clk_ok[3]),
        .COMP_CLK(held_by_clk_ok[2]), .COMP_SET(held_by_clk_ok[1]), .READY(held_by_clk_ok[0]));

    always #(PERIOD / 2.0) CLK = ~CLK;

    // Count every output bit that is X or Z
    task automatic check(string phase);
        string names [9] = '{"READY", "COMP_SET", "COMP_CLK", "RAIL_GND", "PUMP_PH", "RX_PARK", "TX_PARK", "RX_ON",
                             "TX_ON"};
        samples++;
        for (int bit_index = 0; bit_index < 9; bit_index++) begin
            if (held_by_en[bit_index] !== 1'b0 && held_by_en[bit_index] !== 1'b1) begin
                unknown++;
                if (unknown <= MAX_PRINTED)
                    $display("UNKNOWN at %0.0f ns, %s: %s of the copy held by EN is %b",
                             $realtime, phase, names[bit_index], held_by_en[bit_index]);
            end
            if (held_by_clk_ok[bit_index] !== 1'b0 && held_by_clk_ok[bit_index] !== 1'b1) begin
                unknown++;
                if (unknown <= MAX_PRINTED)
                    $display("UNKNOWN at %0.0f ns, %s: %s of the copy held by CLK_OK is %b",
                             $realtime, phase, names[bit_index], held_by_clk_ok[bit_index]);
            end
        end
    endtask

    // Check twice a cycle, away from the clock edges
    task automatic run_cycles(int count, string phase);
        repeat (count) begin
            @(posedge CLK);
            #(PERIOD / 4.0) check(phase);
            @(negedge CLK);
            #(PERIOD / 4.0) check(phase);
        end
    endtask

    initial begin
        // Hold reset with the clock running
        $display("reset test: reset held by EN in one copy and by CLK_OK in the other");
        #(SETTLE_NS) check("reset");
        run_cycles(RESET_CYCLES / 2, "reset");
        TXEN = 1'b0;
        BOOST = 1'b0;
        DEC = 1'b1;
        run_cycles(RESET_CYCLES / 2, "reset");
        $display("reset test: %0d unknown output bits in reset", unknown);

        // Release and change the pins
        #(PERIOD / 10.0);
        enable = 1'b1;
        clock_good = 1'b1;
        for (int step = 0; step < RUN_CYCLES / 10; step++) begin
            TXEN = $urandom(seed) % 2;
            BOOST = $urandom(seed) % 2;
            repeat (10) begin
                DEC = $urandom(seed) % 2;
                run_cycles(1, "after release");
            end
        end
        $display("reset test: %0d samples of 9 outputs in 2 copies", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
