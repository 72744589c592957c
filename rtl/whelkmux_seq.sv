// Wake-and-scan sequencer

module whelkmux_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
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
    logic [2:0] next_channel;
    logic       start_edge;
    logic       count_done;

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
    assign start_edge   = start && !start_last;
    assign count_done   = count == 8'd1;
    assign next_channel = channel + 3'd1;
    assign busy         = en;

    // Step through the scan
    // Every output is its own flop, so en and sel reach the analog blocks without glitches.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase      <= IDLE;
            start_last <= 1'b1;
            armed      <= 1'b0;
            count      <= 8'd0;
            en         <= 1'b0;
            sel        <= 8'd0;
            ready      <= 1'b0;
            channel    <= 3'd0;
        end else begin
            start_last <= start;

            case (phase)
                IDLE: begin
                    if (start_edge) begin
                        phase   <= WAKE;
                        en      <= 1'b1;
                        sel     <= 8'd1;
                        channel <= 3'd0;
                        count   <= wake_cycles;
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
                SAMPLE: begin
                    if (armed && ack) begin
                        ready <= 1'b0;
                        sel   <= 8'd0;
                        if (channel == 3'd7) begin
                            phase <= IDLE;
                            en    <= 1'b0;
                        end else begin
                            phase <= BREAK;
                        end
                    end else if (count_done) begin
                        phase <= IDLE;
                        ready <= 1'b0;
                        sel   <= 8'd0;
                        en    <= 1'b0;
                    end else begin
                        count <= count - 8'd1;
                        if (!ack)
                            armed <= 1'b1;
                    end
                end

                BREAK: begin
                    phase   <= SETTLE;
                    sel     <= 8'd1 << next_channel;
                    channel <= next_channel;
                    count   <= settle_cycles;
                end

                default: begin
                    phase <= IDLE;
                    ready <= 1'b0;
                    sel   <= 8'd0;
                    en    <= 1'b0;
                end
            endcase
        end
    end

endmodule
