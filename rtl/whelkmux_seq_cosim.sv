// Sequencer wrapper for d_cosim

// vlnggen orders ports its own way, so every signal travels in one of two vectors.
// A d_cosim instance lists each vector from its top bit down.
module whelkmux_seq_cosim (
    input  logic [29:0] inputs,
    output logic [13:0] outputs
);

    whelkmux_seq sequencer (
        .clk          (inputs[29]),
        .rst_n        (inputs[28]),
        .start        (inputs[27]),
        .ack          (inputs[26]),
        .repeat_scan  (inputs[25]),
        .hold_on      (inputs[24]),
        .mask         (inputs[23:16]),
        .wake_cycles  (inputs[15:8]),
        .settle_cycles(inputs[7:0]),
        .en           (outputs[13]),
        .sel          (outputs[12:5]),
        .ready        (outputs[4]),
        .busy         (outputs[3]),
        .channel      (outputs[2:0])
    );

endmodule
