// Channel model for the logic bench

module channel_model (
    input  logic       en,
    input  logic [7:0] sel,
    input  real        inputs [8],
    output real        out
);

    // Slow-corner timing
    // Each value is the worse of ss_cold and ss_hot in the channel model's parameters, printed by
    // signoff sim signoff/whelkmux.toml model --corner ss_cold, and again with --corner ss_hot, at
    // commit 046a252 on 2026-12-25 with the extracted core, prot and tgate. The bias start is taken
    // with 0.15 V in, where out turns at 283.8 and 125.2 ns, because the wake-up is slowest with a
    // low input (217.8 and 118.2 ns with 0.6 V in). The start level is the one farther from the
    // 0.15 V input, 0.532 and 0.722 V with 0.6 V in. Rising slew 4.736 and 4.779 V/us, time constant
    // 18.84 and 14.2 ns. The falling slew, 5.68 V/us or more, is faster and is not modelled.
    localparam real powerdown_level = 0.722;    // V
    localparam real start_time      = 283.8;    // ns
    localparam real slew_rate       = 0.004736; // V/ns
    localparam real time_constant   = 18.84;    // ns

    localparam real refresh_interval = 1.0;     // ns

    real     segment_time;
    real     segment_level;
    real     target;
    real     hold_until;
    logic    driven;
    logic    enabled;

    function automatic real settle(real from, real toward, real elapsed);
        real error;
        real knee;
        real slewing;

        error = from - toward;
        knee  = slew_rate * time_constant;

        // Slew down to the knee
        if (error > knee || error < -knee) begin
            slewing = ((error > 0.0 ? error : -error) - knee) / slew_rate;
            if (elapsed < slewing)
                return from - (error > 0.0 ? slew_rate : -slew_rate) * elapsed;
            elapsed = elapsed - slewing;
            error   = error > 0.0 ? knee : -knee;
        end

        return toward + error * $exp(-elapsed / time_constant);
    endfunction

    function automatic real level_at(real now);
        if (!en)
            return powerdown_level;
        if (!driven || now <= hold_until)
            return segment_level;
        return settle(segment_level, target,
                      now - (segment_time > hold_until ? segment_time : hold_until));
    endfunction

    // Start a segment from where out is now
    // A rising en starts from the power-down level and holds it for the bias start, and a
    // channel change during the start only moves the target.
    always @(en or sel) begin
        if (en && !enabled) begin
            segment_level = powerdown_level;
            hold_until    = $realtime + start_time;
        end else if (en) begin
            segment_level = level_at($realtime);
        end
        enabled      = en;
        segment_time = $realtime;
        driven       = $onehot(sel);
        for (int index = 0; index < 8; index++)
            if (sel == 8'(1 << index))
                target = inputs[index];
    end

    // Refresh out
    initial begin
        segment_time  = 0.0;
        segment_level = powerdown_level;
        target        = powerdown_level;
        hold_until    = 0.0;
        driven        = 1'b0;
        enabled       = 1'b0;
        forever begin
            out = level_at($realtime);
            #(refresh_interval);
        end
    end

endmodule
