// Sequencer reset test

`timescale 1ns/1ps

module whelkmux_seq_reset_test;

    localparam real clock_period = 50.0;    // ns

    // rst_n has no initial value, so that driving it to 0 is a falling edge
    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [7:0]  mask = 8'hff;
    logic        repeat_scan = 1'b0;
    logic        hold_on = 1'b0;
    logic        ack = 1'b0;
    logic [7:0]  wake_cycles = 8'd30;
    logic [7:0]  settle_cycles = 8'd20;
    logic        en;
    logic [7:0]  sel;
    logic        ready;
    logic [2:0]  channel;
    logic        busy;
    logic [13:0] outputs;
    logic [13:0] unknown = 14'd0;

    whelkmux_seq dut (
        .clk, .rst_n, .start, .mask, .repeat_scan, .hold_on, .wake_cycles, .settle_cycles, .ack,
        .en, .sel, .ready, .channel, .busy
    );

    assign outputs = {en, sel, ready, channel, busy};

    task automatic clock(int cycles);
        repeat (cycles) begin
            #(clock_period / 2.0) clk = 1'b1;
            #(clock_period / 2.0) clk = 1'b0;
        end
    endtask

    // Count the unknown output bits, and keep each one that was unknown after reset
    task automatic check_outputs(string when, logic counted);
        logic [13:0] found;

        for (int index = 0; index < 14; index++)
            found[index] = outputs[index] === 1'bx || outputs[index] === 1'bz;
        if (counted)
            unknown |= found;
        $display("%s: %0d unknown output bits (en %b, sel %b, ready %b, channel %b, busy %b)",
                 when, $countones(found), en, sel, ready, channel, busy);
    endtask

    initial begin
        #(clock_period / 10.0);
        check_outputs("before reset", 1'b0);

        // Assert reset with no clock
        rst_n = 1'b0;
        #1;
        check_outputs("reset asserted, no clock edge yet", 1'b1);

        // Run the clock in reset, then release it
        clock(4);
        check_outputs("four clock edges in reset", 1'b1);
        #(clock_period / 10.0) rst_n = 1'b1;
        clock(4);
        check_outputs("four clock edges after release", 1'b1);

        // Reset a repeated scan with hold_on high, and release it with both still high
        mask        = 8'b1000_0001;
        repeat_scan = 1'b1;
        hold_on     = 1'b1;
        #(clock_period / 10.0) start = 1'b1;
        clock(2);
        start = 1'b0;
        clock(40);
        check_outputs("40 clock edges into a repeated scan with hold_on", 1'b1);
        #(clock_period / 10.0) rst_n = 1'b0;
        #1;
        check_outputs("reset asserted in the scan, no clock edge yet", 1'b1);
        clock(4);
        check_outputs("four clock edges in reset", 1'b1);
        #(clock_period / 10.0) rst_n = 1'b1;
        clock(4);
        check_outputs("four clock edges after release, hold_on and repeat_scan high", 1'b1);

        $display("reset_unknowns = %0d", $countones(unknown));
        if (unknown != 14'd0)
            $finish_and_return(1);
        $finish;
    end

endmodule
