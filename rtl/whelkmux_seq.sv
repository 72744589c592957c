// Wake-and-scan sequencer

module whelkmux_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] mask,
    input  logic       repeat_scan,
    input  logic       hold_on,
    input  logic [7:0] wake_cycles,
    input  logic [7:0] settle_cycles,
    input  logic       ack,
    output logic       en,
    output logic [7:0] sel,
    output logic       ready,
    output logic [2:0] channel,
    output logic       busy
);

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        SAMPLE,
        BREAK,
        SETTLE
    } phase_t;

    phase_t     phase;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       start_last;
    logic       armed;
    logic [7:0] count;
    logic [7:0] scan_mask;
    logic [2:0] target;
    logic       start_edge;
    logic       count_done;
    logic [7:0] above;
    logic       next_found;
    logic [2:0] next_channel;
    logic [2:0] first_channel;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Decode the control terms
    // start is taken on its rising edge, so a level held through reset or through a scan
    // starts nothing. A count of 0 wraps through 255 before it reaches 1 and lasts 256 cycles.
    assign start_edge = start && !start_last;
    assign count_done = count == 8'd1;

    // Find the next channel of this scan, and the first channel of a new one
    assign above = scan_mask & ~((8'd2 << channel) - 8'd1);

    always_comb begin
        next_found    = 1'b0;
        next_channel  = 3'd0;
        first_channel = 3'd0;
        for (int index = 7; index >= 0; index--) begin
            if (above[index]) begin
                next_found   = 1'b1;
                next_channel = 3'(index);
            end
            if (mask[index])
                first_channel = 3'(index);
        end
    end

    // Step through the scan
    // Every output is its own flop, so en and sel reach the analog blocks without glitches.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase      <= IDLE;
            start_last <= 1'b1;
            armed      <= 1'b0;
            count      <= 8'd0;
            scan_mask  <= 8'd0;
            target     <= 3'd0;
            en         <= 1'b0;
            sel        <= 8'd0;
            ready      <= 1'b0;
            channel    <= 3'd0;
            busy       <= 1'b0;
        end else begin
            start_last <= start;

            case (phase)
                // A buffer held on keeps its channel selected, and a start breaks from it to
                // the first channel and counts the settle cycles, as within a scan.
                IDLE: begin
                    if (start_edge && mask != 8'd0) begin
                        busy      <= 1'b1;
                        scan_mask <= mask;
                        if (!en) begin
                            phase   <= WAKE;
                            en      <= 1'b1;
                            sel     <= 8'd1 << first_channel;
                            channel <= first_channel;
                            count   <= wake_cycles;
                        end else if (sel != 8'd1 << first_channel) begin
                            phase  <= BREAK;
                            sel    <= 8'd0;
                            target <= first_channel;
                        end else begin
                            phase <= SETTLE;
                            count <= settle_cycles;
                        end
                    end else if (!hold_on) begin
                        en  <= 1'b0;
                        sel <= 8'd0;
                    end
                end

                WAKE, SETTLE: begin
                    if (count_done) begin
                        phase <= SAMPLE;
                        ready <= 1'b1;
                        armed <= 1'b0;
                        count <= 8'd0;
                    end else begin
                        count <= count - 8'd1;
                    end
                end

                // An ack counts only once it has been seen low during this ready, so an ack
                // still held from the previous channel never releases the next one.
                // After the last channel, repeat_scan starts the next scan from the mask as it is
                // now, and with one channel in it the channel stays selected through its settle.
                SAMPLE: begin
                    if (armed && ack) begin
                        ready <= 1'b0;
                        if (next_found) begin
                            phase  <= BREAK;
                            sel    <= 8'd0;
                            target <= next_channel;
                        end else if (repeat_scan && mask != 8'd0) begin
                            scan_mask <= mask;
                            if (first_channel != channel) begin
                                phase  <= BREAK;
                                sel    <= 8'd0;
                                target <= first_channel;
                            end else begin
                                phase <= SETTLE;
                                count <= settle_cycles;
                            end
                        end else begin
                            phase <= IDLE;
                            busy  <= 1'b0;
                            if (!hold_on) begin
                                en  <= 1'b0;
                                sel <= 8'd0;
                            end
                        end
                    end else if (count_done) begin
                        phase <= IDLE;
                        ready <= 1'b0;
                        sel   <= 8'd0;
                        en    <= 1'b0;
                        busy  <= 1'b0;
                    end else begin
                        count <= count - 8'd1;
                        if (!ack)
                            armed <= 1'b1;
                    end
                end

                BREAK: begin
                    phase   <= SETTLE;
                    sel     <= 8'd1 << target;
                    channel <= target;
                    count   <= settle_cycles;
                end

                default: begin
                    phase <= IDLE;
                    ready <= 1'b0;
                    sel   <= 8'd0;
                    en    <= 1'b0;
                    busy  <= 1'b0;
                end
            endcase
        end
    end

endmodule
