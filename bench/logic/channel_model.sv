// Channel model for the logic bench

module channel_model (
    input  logic       en,
    input  logic [7:0] sel,
    input  real        inputs [8],
    output real        out
);

    // Slow-corner timing
    // The figures come from the extracted core in signoff run signoff/whelkmux.toml at commit
    // 8ce2500. At ss_cold out rests near 0.79 V in power-down and reaches 1 mV of a 0.6 V
    // input 0.304 us after en, and a change from 0.15 to 0.6 V through 10 kOhm settles to 1 mV
    // in 0.249 us (0.232 us at ss_hot). The values below give 0.304 us and 0.251 us. The model
    // times the change from the new sel, which rises 50 ns after the old sel's fall that the
    // change bench starts from, so the model settles later than the transistors. The 1.24 V
    // kick 19 ns after en is left out, because the start time covers it.
    localparam real powerdown_level = 0.79;     // V
    localparam real start_time      = 105.0;    // ns
    localparam real slew_rate       = 0.005;    // V/ns
    localparam real time_constant   = 38.0;     // ns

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
