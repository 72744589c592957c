// Sequencer testbench

module whelkmux_seq_tb;

    localparam real clock_period = 50.0;     // ns, 20 MHz as in the scan
    localparam real settle_band  = 0.001;    // V
    localparam int  timeout      = 256;      // cycles of ready without an ack
    localparam real watchdog     = 4.0e6;    // ns
    localparam int  shown_flags  = 10;       // monitor failures printed per case

    // Sequencer and channel
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [7:0] mask = 8'hff;
    logic       repeat_scan = 1'b0;
    logic       hold_on = 1'b0;
    logic       ack = 1'b0;
    logic [7:0] wake_cycles = 8'd30;
    logic [7:0] settle_cycles = 8'd20;
    logic       en;
    logic [7:0] sel;
    logic       ready;
    logic [2:0] channel;
    logic       busy;
    real        inputs [8];
    real        out;

    whelkmux_seq dut (
        .clk, .rst_n, .start, .mask, .repeat_scan, .hold_on, .wake_cycles, .settle_cycles, .ack,
        .en, .sel, .ready, .channel, .busy
    );

    channel_model buffer (.en, .sel, .inputs, .out);

    always #(clock_period / 2.0) clk = !clk;

    // Set eight distinct inputs, low and high in turn, so that every change is a large step
    initial begin
        inputs[0] = 0.15;
        inputs[1] = 0.6;
        inputs[2] = 0.2;
        inputs[3] = 0.55;
        inputs[4] = 0.25;
        inputs[5] = 0.5;
        inputs[6] = 0.3;
        inputs[7] = 0.45;
    end

    // Case results
    string current_case;
    int    failures;
    int    case_failures;
    int    case_checks;
    int    case_flags;
    logic  expect_late;
    int    late_readies;

    function automatic void flag(string what);
        case_failures++;
        case_flags++;
        if (case_flags <= shown_flags)
            $display("    fail at %0.0f ns: %s", $realtime, what);
    endfunction

    function automatic void check(logic condition, string what);
        case_checks++;
        if (!condition) begin
            case_failures++;
            $display("    fail: %s", what);
        end
    endfunction

    function automatic int cycles_of(logic [7:0] count);
        return count == 8'd0 ? 256 : int'(count);
    endfunction

    function automatic string listed(int values [$]);
        string text;
        text = "";
        foreach (values[index])
            text = {text, index == 0 ? "" : " ", $sformatf("%0d", values[index])};
        return values.size() == 0 ? "none" : text;
    endfunction

    // Find the lowest channel of bits above channel after, or -1
    function automatic int next_in(logic [7:0] bits, int after);
        for (int index = after + 1; index < 8; index++)
            if (bits[index])
                return index;
        return -1;
    endfunction

    // Answer ready as the ADC does
    // ack rises once ready has been seen on the channel's ack delay of edges, and stays high
    // for ack_length cycles. A delay of -1 leaves that channel without an ack.
    int ack_delays [8];
    int ack_length;
    int ready_edges;
    int ack_left;

    task automatic set_adc(int delay, int length);
        foreach (ack_delays[index])
            ack_delays[index] = delay;
        ack_length = length;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack         <= 1'b0;
            ready_edges = 0;
            ack_left    = 0;
        end else if (ack_left > 0) begin
            ack_left--;
            if (ack_left == 0)
                ack <= 1'b0;
        end else if (ready) begin
            ready_edges++;
            if (ack_delays[channel] >= 0 && ready_edges >= ack_delays[channel]) begin
                ack         <= 1'b1;
                ack_left    = ack_length;
                ready_edges = 0;
            end
        end else begin
            ready_edges = 0;
        end
    end

    // Records of the current case
    int   cycle;
    int   selections [$];
    int   wake_counts [$];
    int   settle_counts [$];
    int   break_lengths [$];
    int   timeout_lengths [$];
    int   wakes;
    int   power_downs;
    int   scans_started;
    int   scans_repeated;
    int   scans_ended;
    int   acks_taken;
    int   readies_under_ack;
    int   idle_samples;
    int   held_samples;
    int   gap_samples;
    int   en_falls_checked;

    function automatic void clear_records();
        selections.delete();
        wake_counts.delete();
        settle_counts.delete();
        break_lengths.delete();
        timeout_lengths.delete();
        wakes             = 0;
        power_downs       = 0;
        scans_started     = 0;
        scans_repeated    = 0;
        scans_ended       = 0;
        acks_taken        = 0;
        readies_under_ack = 0;
        idle_samples      = 0;
        held_samples      = 0;
        gap_samples       = 0;
        en_falls_checked  = 0;
        late_readies      = 0;
    endfunction

    always @(posedge clk)
        cycle <= cycle + 1;

    // Monitor state
    // A name ending in _last holds an output of the edge before, or an input as the edge
    // just taken saw it.
    event       sampled;
    logic       reset_seen = 1'b1;
    int         since_reset;
    logic       en_last;
    logic [7:0] sel_last;
    logic       ready_last;
    logic [2:0] channel_last;
    logic       busy_last;
    logic       ack_last;
    logic [7:0] mask_last;
    logic       repeat_last;
    logic       hold_last;
    logic       start_level;
    logic       start_edge_next;
    logic       ack_seen_low;
    logic [7:0] scan_mask;
    int         due_channel;
    int         count_origin;
    logic       count_from_en;
    int         ready_rise_cycle;
    int         break_cycles;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    // Sample the outputs between edges
    // Each sample holds the outputs of edge `cycle` and the inputs that the next edge will see.
    always @(negedge clk) begin
        logic taken;
        logic start_edge;
        logic busy_due;
        logic en_due;
        logic scan_goes_on;
        int   next_channel;

        if (!rst_n || reset_seen) begin
            if (!rst_n && (en || sel != 8'd0 || ready || channel != 3'd0 || busy))
                flag("an output is high during reset");
            reset_seen      = 1'b0;
            since_reset     = 0;
            start_level     = 1'b1;
            start_edge_next = 1'b0;
            ack_seen_low    = 1'b0;
            scan_mask       = 8'd0;
            due_channel     = -1;
            break_cycles    = 0;
        end else begin
            since_reset++;
            start_edge = start_edge_next;

            // Check the rules of every cycle
            if (!en && sel != 8'd0)
                flag($sformatf("sel is %b while en is low", sel));
            if (!$onehot0(sel))
                flag($sformatf("sel is %b, not one-hot", sel));
            if (sel != 8'd0 && sel != 8'(1 << channel))
                flag($sformatf("sel is %b on channel %0d", sel, channel));
            if (ready && (!en || sel == 8'd0))
                flag("ready is high with no channel selected");
            if (ready && !busy)
                flag("ready is high while busy is low");
            if (busy && !en)
                flag("busy is high while en is low");
            if (!busy && en && sel == 8'd0)
                flag("the buffer is held on with no channel selected");
            if (!en)
                idle_samples++;
            if (!busy && en)
                held_samples++;
            if (en && sel == 8'd0)
                gap_samples++;

            // Work out what the edge should have done to busy and en
            // The scan's mask is taken at its start and at each repeat, and repeat_scan and
            // hold_on are read as levels by the edge that ends a scan, hold_on on every idle
            // edge too.
            taken = ready_last && ack_last && ack_seen_low;
            if (ready_last && !ack_last)
                ack_seen_low = 1'b1;
            scan_goes_on = 1'b0;
            if (!busy_last) begin
                busy_due = start_edge && mask_last != 8'd0;
                en_due   = busy_due || (en_last && hold_last);
                if (busy_due) begin
                    scans_started++;
                    scan_mask    = mask_last;
                    due_channel  = next_in(mask_last, -1);
                    scan_goes_on = 1'b1;
                end
                if (busy && !busy_due)
                    flag(start_edge ? "a start edge with mask 0 raised busy" : "busy rose with no start edge");
                if (!busy && busy_due)
                    flag($sformatf("a start edge with mask %b did not raise busy", mask_last));
                if (en && !en_last && !busy_due)
                    flag("en rose with no scan starting");
                if (en && en_last && !en_due)
                    flag("the buffer is on while idle, with hold_on low at the edge before");
                if (!en && en_last && en_due)
                    flag("en fell while idle with hold_on high");
            end else if (ready_last && !ready && taken) begin
                next_channel = next_in(scan_mask, int'(channel_last));
                if (next_channel < 0 && repeat_last && mask_last != 8'd0) begin
                    scans_repeated++;
                    scan_mask    = mask_last;
                    next_channel = next_in(mask_last, -1);
                end
                busy_due = next_channel >= 0;
                en_due   = busy_due || hold_last;
                if (busy_due) begin
                    due_channel  = next_channel;
                    scan_goes_on = 1'b1;
                end
                if (!busy && busy_due)
                    flag($sformatf("busy fell after the ack on channel %0d, with channel %0d of mask %b due",
                                   channel_last, next_channel, scan_mask));
                if (busy && !busy_due)
                    flag($sformatf("busy is still high after the ack on channel %0d, the last of mask %b, with repeat_scan %b and mask %b",
                                   channel_last, scan_mask, repeat_last, mask_last));
                if (en !== en_due)
                    flag($sformatf("en is %b after the ack on channel %0d, with busy due %b and hold_on %b",
                                   en, channel_last, busy_due, hold_last));
                if (!busy_due && en && sel != sel_last)
                    flag($sformatf("sel moved from %b to %b as the buffer was held on", sel_last, sel));
            end else if (ready_last && !ready) begin
                busy_due = 1'b0;
                en_due   = 1'b0;
                if (busy || en)
                    flag($sformatf("busy %b and en %b after a time-out, with hold_on %b", busy, en, hold_last));
            end else begin
                busy_due = 1'b1;
                en_due   = 1'b1;
                if (!busy)
                    flag("busy fell with no ack or time-out");
                if (!en)
                    flag("en fell during a scan");
            end
            if (!busy_due)
                due_channel = -1;
            if (en && !en_last) begin
                wakes++;
                count_origin  = cycle;
                count_from_en = 1'b1;
            end
            if (!en && en_last)
                power_downs++;
            if (!busy && busy_last)
                scans_ended++;

            // Check break before make and the channel order against the scan's mask
            // A channel due again straight after its own sample keeps sel high and counts
            // settle_cycles from the edge that took the ack, or that took start.
            if (sel_last != 8'd0 && sel != 8'd0 && sel != sel_last)
                flag($sformatf("sel moved from %b to %b with no break", sel_last, sel));
            if (sel == 8'd0 && en)
                break_cycles++;
            if (scan_goes_on && due_channel >= 0 && sel_last == 8'(1 << due_channel)) begin
                if (sel == sel_last) begin
                    selections.push_back(due_channel);
                    count_origin  = cycle;
                    count_from_en = 1'b0;
                    due_channel   = -1;
                end else begin
                    flag($sformatf("sel left channel %0d, which is due again", due_channel));
                end
            end else if (sel != 8'd0 && sel != sel_last) begin
                if (due_channel < 0)
                    flag($sformatf("channel %0d was selected with no channel due", channel));
                else if (int'(channel) != due_channel && !en_last)
                    flag($sformatf("the scan began on channel %0d, not on channel %0d, the lowest of mask %b",
                                   channel, due_channel, scan_mask));
                else if (int'(channel) != due_channel)
                    flag($sformatf("channel %0d was selected, not channel %0d, the next of mask %b",
                                   channel, due_channel, scan_mask));
                if (en_last) begin
                    break_lengths.push_back(sel_last == 8'd0 ? break_cycles : 0);
                    count_origin  = cycle;
                    count_from_en = 1'b0;
                end
                selections.push_back(int'(channel));
                due_channel  = -1;
                break_cycles = 0;
            end

            // Check the counts from en, from the new sel or from the ack to ready
            if (ready && !ready_last) begin
                if (due_channel >= 0)
                    flag($sformatf("ready rose before channel %0d was selected", due_channel));
                if (count_from_en) begin
                    wake_counts.push_back(cycle - count_origin);
                    if (cycle - count_origin != cycles_of(wake_cycles))
                        flag($sformatf("ready came %0d cycles after en, with wake_cycles %0d",
                                       cycle - count_origin, wake_cycles));
                end else begin
                    settle_counts.push_back(cycle - count_origin);
                    if (cycle - count_origin != cycles_of(settle_cycles))
                        flag($sformatf("ready came %0d cycles after the channel was selected, with settle_cycles %0d",
                                       cycle - count_origin, settle_cycles));
                end
                ready_rise_cycle = cycle;
                ack_seen_low     = 1'b0;
                if (ack)
                    readies_under_ack++;
            end

            // Check that ready ends on an ack seen low first, or on the time-out
            if (ready_last && ready && taken)
                flag($sformatf("the ack on channel %0d was not taken", channel_last));
            if (ready_last && ready && cycle - ready_rise_cycle >= timeout)
                flag($sformatf("ready is still high %0d cycles after it rose", cycle - ready_rise_cycle));
            if (ready_last && !ready) begin
                if (taken) begin
                    acks_taken++;
                end else begin
                    timeout_lengths.push_back(cycle - ready_rise_cycle);
                    if (cycle - ready_rise_cycle != timeout)
                        flag($sformatf("ready fell %0d cycles after it rose, with no ack taken",
                                       cycle - ready_rise_cycle));
                end
            end
        end

        // Keep this edge's outputs and the inputs that the next edge will see
        // The sequencer takes start as high during reset and for the edge after release,
        // so the first edge it can see is the one that follows the third sample.
        start_edge_next = start && !start_level && since_reset >= 3;
        start_level     = since_reset >= 2 ? start : 1'b1;
        en_last         = en;
        sel_last        = sel;
        ready_last      = ready;
        channel_last    = channel;
        busy_last       = busy;
        ack_last        = ack;
        mask_last       = mask;
        repeat_last     = repeat_scan;
        hold_last       = hold_on;
        -> sampled;
    end

    // Check that sel is low once en has fallen
    always @(negedge en) begin
        #0.01;
        en_falls_checked++;
        if (sel != 8'd0)
            flag($sformatf("sel is %b after en fell", sel));
    end

    // Check the output at every ready
    // out is refreshed every nanosecond, so it may be read up to 1 ns early here, which only
    // makes the check stricter.
    always @(posedge ready) begin
        real error;

        if ($onehot(sel)) begin
            error = out - inputs[$clog2(sel)];
            if (error > settle_band || error < -settle_band) begin
                if (expect_late) begin
                    late_readies++;
                    $display("    channel %0d ready with out %0.1f mV from its input, flagged as expected",
                             $clog2(sel), error * 1.0e3);
                end else begin
                    flag($sformatf("channel %0d ready with out %0.2f mV from its input",
                                   $clog2(sel), error * 1.0e3));
                end
            end
        end
    end

    // Start and end a case
    task automatic begin_case(string name);
        current_case  = name;
        case_failures = 0;
        case_checks   = 0;
        case_flags    = 0;
        expect_late   = 1'b0;
        clear_records();
    endtask

    task automatic end_case();
        if (case_flags > shown_flags)
            $display("    and %0d more monitor failures", case_flags - shown_flags);
        if (case_failures == 0)
            $display("case %s: pass, %0d checks", current_case, case_checks);
        else
            $display("case %s: FAIL, %0d failed checks", current_case, case_failures);
        failures += case_failures;
    endtask

    // Reset with the clock running, and set the counts and the plain scan of eight channels
    task automatic restart(logic [7:0] wake, logic [7:0] settle);
        @(posedge clk);
        #(clock_period / 5.0);
        rst_n = 1'b0;
        start = 1'b0;
        mask  = 8'hff;
        repeat_scan = 1'b0;
        hold_on     = 1'b0;
        wake_cycles   = wake;
        settle_cycles = settle;
        set_adc(1, 2);
        repeat (3) @(posedge clk);
        release_reset();
        repeat (4) @(posedge clk);
        clear_records();
    endtask

    // Release reset away from the monitor's edge
    task automatic release_reset();
        @(negedge clk);
        #(clock_period / 10.0);
        rst_n = 1'b1;
    endtask

    // Drive the inputs a little after the edge, as a flop on the same clock would
    task automatic drive_start(logic level);
        @(posedge clk);
        #(clock_period / 10.0);
        start = level;
    endtask

    task automatic pulse_start();
        drive_start(1'b1);
        drive_start(1'b0);
    endtask

    task automatic drive_modes(logic [7:0] channels, logic repeat_level, logic hold_level);
        @(posedge clk);
        #(clock_period / 10.0);
        mask        = channels;
        repeat_scan = repeat_level;
        hold_on     = hold_level;
    endtask

    task automatic drive_mask(logic [7:0] channels);
        drive_modes(channels, repeat_scan, hold_on);
    endtask

    task automatic drive_repeat(logic level);
        drive_modes(mask, level, hold_on);
    endtask

    task automatic drive_hold(logic level);
        drive_modes(mask, repeat_scan, level);
    endtask

    task automatic idle(int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // Wait for busy to fall, at most limit cycles
    task automatic run_to_end(int limit, output logic ended);
        ended = 1'b0;
        for (int waited = 0; waited < limit && !ended; waited++) begin
            @(sampled);
            ended = !busy;
        end
        check(ended, $sformatf("the scan did not end within %0d cycles", limit));
    endtask

    task automatic wait_for_channel(int number, int limit);
        logic found;
        found = 1'b0;
        for (int waited = 0; waited < limit && !found; waited++) begin
            @(sampled);
            found = sel == 8'(1 << number);
        end
        check(found, $sformatf("channel %0d was not selected within %0d cycles", number, limit));
    endtask

    task automatic wait_for_acks(int number, int limit);
        logic found;
        found = acks_taken >= number;
        for (int waited = 0; waited < limit && !found; waited++) begin
            @(sampled);
            found = acks_taken >= number;
        end
        check(found, $sformatf("%0d acks were not taken within %0d cycles", number, limit));
    endtask

    function automatic void check_list(string what, int values [$], int expected [$]);
        check(values == expected, $sformatf("%s %s, not %s", what, listed(values), listed(expected)));
    endfunction

    function automatic void check_whole_scan(string what);
        logic in_order;
        in_order = selections.size() == 8;
        foreach (selections[index])
            in_order &= selections[index] == index;
        check(in_order, $sformatf("%s selected %s, not channels 0 to 7", what, listed(selections)));
    endfunction

    function automatic void check_counts(int wake, int settle);
        logic all_equal;
        all_equal = settle_counts.size() == 7;
        foreach (settle_counts[index])
            all_equal &= settle_counts[index] == settle;
        check(wake_counts.size() == 1 && wake_counts[0] == wake,
              $sformatf("wake counts %s, not one of %0d", listed(wake_counts), wake));
        check(all_equal, $sformatf("settle counts %s, not seven of %0d", listed(settle_counts), settle));
    endfunction

    function automatic void check_breaks(int number);
        check(break_lengths.size() == number, $sformatf("%0d breaks, not %0d", break_lengths.size(), number));
        foreach (break_lengths[index])
            check(break_lengths[index] >= 1, $sformatf("break %0d lasted %0d cycles", index, break_lengths[index]));
    endfunction

    function automatic void check_off(string when);
        check(!en && sel == 8'd0 && !ready && !busy,
              $sformatf("en %b, sel %b, ready %b, busy %b %s, not all low", en, sel, ready, busy, when));
    endfunction

    function automatic void check_held(int number, string when);
        check(en && sel == 8'(1 << number) && channel == 3'(number) && !ready && !busy,
              $sformatf("en %b, sel %b, channel %0d, ready %b, busy %b %s, not held on channel %0d",
                        en, sel, channel, ready, busy, when, number));
    endfunction

    // Run the cases
    initial begin
        logic ended;

        failures = 0;
        cycle    = 0;
        set_adc(1, 2);

        // Run the normal sequence
        begin_case("sequence");
        restart(8'd30, 8'd20);
        pulse_start();
        run_to_end(1000, ended);
        check_whole_scan("the scan");
        check_counts(30, 20);
        check(acks_taken == 8, $sformatf("%0d acks taken, not 8", acks_taken));
        check(timeout_lengths.size() == 0, "a ready timed out");
        check(wakes == 1 && power_downs == 1 && scans_started == 1 && scans_ended == 1,
              $sformatf("en rose %0d and fell %0d times, busy rose %0d and fell %0d times",
                        wakes, power_downs, scans_started, scans_ended));
        check_off("after the scan");
        idle(50);
        check(!en && wakes == 1, "a scan started by itself");
        end_case();

        // Check the break between every pair of channels
        begin_case("break_before_make");
        restart(8'd30, 8'd20);
        pulse_start();
        run_to_end(1000, ended);
        check_whole_scan("the scan");
        check_breaks(7);
        end_case();

        // Count 256 cycles for counts of 0
        begin_case("zero_counts");
        restart(8'd0, 8'd0);
        pulse_start();
        run_to_end(3000, ended);
        check_whole_scan("the scan");
        check_counts(256, 256);
        end_case();

        // Take a late ack, and end the scan on a missing one
        begin_case("ack_timeout");
        restart(8'd30, 8'd20);
        set_adc(-1, 2);
        ack_delays[0] = timeout - 2;
        pulse_start();
        run_to_end(1000, ended);
        check_list("the scan selected", selections, '{0, 1});
        check(acks_taken == 1, $sformatf("%0d acks taken, not the late one alone", acks_taken));
        check_list("time-outs after", timeout_lengths, '{timeout});
        check_off("after the time-out");
        idle(300);
        check(!en && wakes == 1, "a scan started by itself after the time-out");
        clear_records();
        set_adc(1, 2);
        pulse_start();
        run_to_end(1000, ended);
        check_whole_scan("the scan after the time-out");
        end_case();

        // Ignore start while busy, in the wake-up, mid-scan and held to the end
        begin_case("start_while_busy");
        restart(8'd30, 8'd20);
        pulse_start();
        idle(10);
        pulse_start();
        wait_for_channel(3, 500);
        pulse_start();
        wait_for_channel(6, 500);
        drive_start(1'b1);
        run_to_end(1000, ended);
        idle(50);
        check(!en && wakes == 1 && scans_started == 1,
              $sformatf("en rose %0d times and busy %0d times for one scan", wakes, scans_started));
        check_whole_scan("the scan");
        check_counts(30, 20);
        drive_start(1'b0);
        pulse_start();
        run_to_end(1000, ended);
        check(scans_started == 2, "start after the scan did not begin another");
        end_case();

        // Hold sel low while en is low, when idle and after a scan, a time-out and a reset
        begin_case("sel_low_while_idle");
        restart(8'd30, 8'd20);
        idle(50);
        pulse_start();
        run_to_end(1000, ended);
        idle(20);
        ack_delays[3] = -1;
        pulse_start();
        run_to_end(1000, ended);
        idle(20);
        set_adc(1, 2);
        pulse_start();
        wait_for_channel(2, 500);
        #(clock_period / 3.0);
        rst_n = 1'b0;
        #1;
        check(sel == 8'd0 && !en, "sel or en is high just after reset");
        idle(3);
        release_reset();
        idle(10);
        check(idle_samples >= 90, $sformatf("only %0d samples with en low", idle_samples));
        check(en_falls_checked == 3, $sformatf("sel checked at %0d falls of en, not 3", en_falls_checked));
        end_case();

        // Keep an ack held past the next ready from releasing it
        begin_case("ack_held_long");
        restart(8'd30, 8'd10);
        set_adc(1, 30);
        pulse_start();
        run_to_end(1500, ended);
        check_whole_scan("the scan");
        check(acks_taken == 8, $sformatf("%0d acks taken, not 8", acks_taken));
        check(readies_under_ack == 7,
              $sformatf("%0d readies rose under a held ack, not 7", readies_under_ack));
        check(timeout_lengths.size() == 0, "a ready timed out");
        end_case();

        // Reset in the middle of a scan, with start held through it
        begin_case("reset_mid_scan");
        restart(8'd30, 8'd20);
        pulse_start();
        wait_for_channel(4, 500);
        idle(5);
        #(clock_period / 5.0);
        rst_n = 1'b0;
        #1;
        check(!en && sel == 8'd0 && !ready && channel == 3'd0 && !busy,
              "an output is high just after reset was asserted");
        clear_records();
        start = 1'b1;
        idle(4);
        release_reset();
        idle(20);
        check(!en && !busy && scans_started == 0, "start held through reset began a scan");
        drive_start(1'b0);
        pulse_start();
        run_to_end(1000, ended);
        check_whole_scan("the scan after reset");
        check_counts(30, 20);
        end_case();

        // Flag the readies that come before the model settles, with counts too short
        begin_case("short_counts");
        restart(8'd4, 8'd2);
        expect_late = 1'b1;
        pulse_start();
        run_to_end(500, ended);
        check_whole_scan("the scan");
        check(late_readies > 0, "the 1 mV monitor flagged no early ready");
        $display("    the 1 mV monitor flagged %0d of 8 readies", late_readies);
        end_case();

        // Visit only the channels of a mask with gaps, and a mask of one channel
        begin_case("mask_with_gaps");
        restart(8'd30, 8'd20);
        drive_mask(8'b1010_0110);
        pulse_start();
        run_to_end(1000, ended);
        check_list("mask 10100110 selected", selections, '{1, 2, 5, 7});
        check_list("wake counts", wake_counts, '{30});
        check_list("settle counts", settle_counts, '{20, 20, 20});
        check_breaks(3);
        check(acks_taken == 4 && timeout_lengths.size() == 0,
              $sformatf("%0d acks and %0d time-outs, not 4 acks", acks_taken, timeout_lengths.size()));
        check(wakes == 1 && power_downs == 1 && scans_started == 1 && scans_ended == 1,
              $sformatf("en rose %0d and fell %0d times, busy rose %0d and fell %0d times",
                        wakes, power_downs, scans_started, scans_ended));
        check_off("after the scan");
        clear_records();
        drive_mask(8'b0100_0000);
        pulse_start();
        run_to_end(1000, ended);
        check_list("mask 01000000 selected", selections, '{6});
        check_list("wake counts", wake_counts, '{30});
        check_list("settle counts", settle_counts, '{});
        check(acks_taken == 1 && power_downs == 1, $sformatf("%0d acks, %0d falls of en, not 1 and 1",
                                                             acks_taken, power_downs));
        check_off("after the scan");
        end_case();

        // Sample one channel over and over with sel held, the ADC holding ack past each ready
        begin_case("one_channel_repeated");
        restart(8'd30, 8'd20);
        set_adc(1, 30);
        drive_modes(8'b0000_1000, 1'b1, 1'b0);
        pulse_start();
        wait_for_acks(4, 2000);
        drive_repeat(1'b0);
        run_to_end(2000, ended);
        check_list("the repeated scans selected", selections, '{3, 3, 3, 3, 3});
        check_list("wake counts", wake_counts, '{30});
        check_list("settle counts from each ack", settle_counts, '{20, 20, 20, 20});
        check(gap_samples == 0 && break_lengths.size() == 0,
              $sformatf("sel was low for %0d cycles with en high", gap_samples));
        check(acks_taken == 5 && readies_under_ack == 4 && timeout_lengths.size() == 0,
              $sformatf("%0d acks with %0d readies under a held ack, not 5 and 4", acks_taken, readies_under_ack));
        check(scans_started == 1 && scans_repeated == 4 && scans_ended == 1 && wakes == 1 && power_downs == 1,
              $sformatf("%0d scans started, %0d repeated and %0d ended, en rose %0d times",
                        scans_started, scans_repeated, scans_ended, wakes));
        check_off("after repeat_scan fell");
        end_case();

        // Start nothing on a mask of 0, powered down or held on
        begin_case("mask_zero");
        restart(8'd30, 8'd20);
        drive_mask(8'd0);
        pulse_start();
        idle(50);
        check(scans_started == 0 && wakes == 0, "a start with mask 0 began a scan");
        check_off("after a start with mask 0");
        drive_start(1'b1);
        idle(5);
        drive_mask(8'b0001_0000);
        idle(20);
        check(scans_started == 0 && wakes == 0, "a mask set under a held start began a scan");
        drive_start(1'b0);
        drive_hold(1'b1);
        pulse_start();
        run_to_end(1000, ended);
        check_held(4, "after a scan with hold_on");
        drive_mask(8'd0);
        pulse_start();
        idle(50);
        check(scans_started == 1, "a start with mask 0 began a scan from the held buffer");
        check_held(4, "after a start with mask 0");
        drive_modes(8'd0, 1'b1, 1'b0);
        idle(5);
        check_off("after hold_on fell");
        pulse_start();
        idle(50);
        check(scans_started == 1 && wakes == 1, "a start with mask 0 and repeat_scan high began a scan");
        check_list("the scans selected", selections, '{4});
        end_case();

        // Finish the scan in which repeat_scan falls, and run no more
        begin_case("repeat_dropped");
        restart(8'd30, 8'd20);
        drive_modes(8'b1000_0001, 1'b1, 1'b0);
        pulse_start();
        wait_for_acks(1, 500);
        drive_repeat(1'b0);
        run_to_end(1000, ended);
        check_list("a scan with repeat_scan dropped on channel 0 selected", selections, '{0, 7});
        check(scans_repeated == 0 && scans_ended == 1, $sformatf("%0d scans repeated, not 0", scans_repeated));
        check_off("after the scan");
        clear_records();
        drive_repeat(1'b1);
        pulse_start();
        wait_for_acks(2, 1000);
        drive_repeat(1'b0);
        run_to_end(1000, ended);
        check_list("scans with repeat_scan dropped in the second selected", selections, '{0, 7, 0, 7});
        check_list("settle counts", settle_counts, '{20, 20, 20});
        check_breaks(3);
        check(acks_taken == 4 && scans_repeated == 1 && scans_ended == 1 && power_downs == 1,
              $sformatf("%0d acks and %0d scans repeated, not 4 and 1", acks_taken, scans_repeated));
        check_off("after the scans");
        idle(300);
        check(wakes == 1 && scans_started == 1, "a scan started after repeat_scan fell");
        end_case();

        // Keep each scan on the mask it sampled, and take a new mask at each repeat
        begin_case("mask_changed_during_scan");
        restart(8'd30, 8'd20);
        drive_modes(8'b0011_0000, 1'b1, 1'b0);
        pulse_start();
        wait_for_channel(4, 500);
        drive_mask(8'b0000_0110);
        wait_for_acks(3, 1000);
        drive_mask(8'b1100_0000);
        wait_for_acks(5, 1000);
        drive_repeat(1'b0);
        run_to_end(1000, ended);
        check_list("three scans with the mask changed in the first two selected", selections,
                   '{4, 5, 1, 2, 6, 7});
        check_list("wake counts", wake_counts, '{30});
        check_list("settle counts", settle_counts, '{20, 20, 20, 20, 20});
        check_breaks(5);
        check(acks_taken == 6 && scans_repeated == 2 && scans_started == 1 && scans_ended == 1 && wakes == 1,
              $sformatf("%0d acks, %0d scans repeated, en rose %0d times", acks_taken, scans_repeated, wakes));
        check_off("after the scans");
        clear_records();
        drive_modes(8'b0000_1111, 1'b0, 1'b0);
        pulse_start();
        mask = 8'b0000_0001;
        wait_for_channel(1, 500);
        drive_mask(8'b1000_0000);
        run_to_end(1000, ended);
        check_list("a scan of mask 00001111, changed after start, selected", selections, '{0, 1, 2, 3});
        check_off("after the scan");
        end_case();

        // End a repeated scan whose mask was cleared, as any scan ends
        begin_case("mask_cleared_while_repeating");
        restart(8'd30, 8'd20);
        drive_modes(8'b1000_0001, 1'b1, 1'b0);
        pulse_start();
        wait_for_acks(2, 1000);
        drive_mask(8'd0);
        run_to_end(1000, ended);
        check_list("scans with the mask cleared in the second selected", selections, '{0, 7, 0, 7});
        check(acks_taken == 4 && scans_repeated == 1 && scans_ended == 1 && power_downs == 1,
              $sformatf("%0d acks and %0d scans repeated, not 4 and 1", acks_taken, scans_repeated));
        check_off("after the scans");
        idle(300);
        check(wakes == 1 && scans_started == 1 && timeout_lengths.size() == 0,
              "the cleared mask started a scan or timed out");
        check_off("300 cycles after the scans");
        clear_records();
        drive_modes(8'b1000_0001, 1'b1, 1'b1);
        pulse_start();
        wait_for_acks(1, 1000);
        drive_mask(8'd0);
        run_to_end(1000, ended);
        check_list("a scan with hold_on and the mask cleared selected", selections, '{0, 7});
        check_held(7, "after the scan with hold_on");
        drive_hold(1'b0);
        idle(3);
        check_off("after hold_on fell");
        end_case();

        // Power down at the end of a scan begun with hold_on high and dropped on the way
        begin_case("hold_on_dropped_during_scan");
        restart(8'd30, 8'd20);
        drive_modes(8'b1000_0001, 1'b0, 1'b1);
        pulse_start();
        wait_for_acks(1, 500);
        drive_hold(1'b0);
        run_to_end(1000, ended);
        check_list("the scan selected", selections, '{0, 7});
        check(acks_taken == 2 && power_downs == 1 && held_samples == 0,
              $sformatf("%0d acks, %0d falls of en and %0d samples held on, not 2, 1 and 0",
                        acks_taken, power_downs, held_samples));
        check_off("as busy fell");
        idle(300);
        check_off("300 cycles after the scan");
        check(wakes == 1 && held_samples == 0 && timeout_lengths.size() == 0,
              $sformatf("en rose %0d times, %0d samples held on", wakes, held_samples));
        end_case();

        // Hold the last channel while idle, and power down on the edge that sees hold_on low
        begin_case("hold_on_dropped_while_idle");
        restart(8'd30, 8'd20);
        drive_modes(8'b1000_0001, 1'b0, 1'b1);
        pulse_start();
        run_to_end(1000, ended);
        check_held(7, "after the scan");
        idle(100);
        check_held(7, "100 cycles after the scan");
        drive_hold(1'b0);
        @(sampled);
        check_held(7, "on the edge before hold_on is seen low");
        @(sampled);
        check_off("on the edge that saw hold_on low");
        check(power_downs == 1 && en_falls_checked == 1, "en did not fall once");
        drive_hold(1'b1);
        idle(20);
        check(wakes == 1, "hold_on raised en while idle");
        clear_records();
        pulse_start();
        run_to_end(1000, ended);
        check_list("the scan after power-down selected", selections, '{0, 7});
        check_list("wake counts", wake_counts, '{30});
        check_held(7, "after the second scan");
        drive_hold(1'b0);
        idle(3);
        check_off("after hold_on fell");
        end_case();

        // Break from the held channel to the next scan's first, or keep it if it is the first
        begin_case("start_while_held");
        restart(8'd30, 8'd20);
        drive_modes(8'b1000_0001, 1'b0, 1'b1);
        pulse_start();
        run_to_end(1000, ended);
        check_held(7, "after the first scan");
        clear_records();
        drive_mask(8'b0000_0011);
        pulse_start();
        run_to_end(1000, ended);
        check_list("a scan of mask 00000011 from channel 7 selected", selections, '{0, 1});
        check_list("wake counts", wake_counts, '{});
        check_list("settle counts", settle_counts, '{20, 20});
        check_breaks(2);
        check(wakes == 0 && power_downs == 0, "en fell between the scans");
        check_held(1, "after the second scan");
        clear_records();
        drive_mask(8'b0000_0110);
        pulse_start();
        run_to_end(1000, ended);
        check_list("a scan of mask 00000110 from channel 1 selected", selections, '{1, 2});
        check_list("settle counts", settle_counts, '{20, 20});
        check_breaks(1);
        check(gap_samples == 1, $sformatf("sel was low for %0d cycles, not the one break", gap_samples));
        check_held(2, "after the third scan");
        drive_hold(1'b0);
        idle(3);
        check_off("after hold_on fell");
        end_case();

        // Ignore start while repeating, pulsed and held over a repeat
        begin_case("start_while_repeating");
        restart(8'd30, 8'd20);
        drive_modes(8'b0000_1100, 1'b1, 1'b0);
        pulse_start();
        wait_for_acks(1, 500);
        pulse_start();
        wait_for_acks(3, 1000);
        pulse_start();
        drive_start(1'b1);
        wait_for_acks(5, 1000);
        drive_repeat(1'b0);
        run_to_end(1000, ended);
        check_list("the repeated scans selected", selections, '{2, 3, 2, 3, 2, 3});
        check(scans_started == 1 && scans_repeated == 2 && wakes == 1 && acks_taken == 6,
              $sformatf("%0d scans started and %0d repeated, en rose %0d times, %0d acks",
                        scans_started, scans_repeated, wakes, acks_taken));
        idle(50);
        check(scans_started == 1, "start held over the end began a scan");
        drive_start(1'b0);
        pulse_start();
        run_to_end(1000, ended);
        check(scans_started == 2, "start after the scans did not begin another");
        check_list("the scans selected", selections, '{2, 3, 2, 3, 2, 3, 2, 3});
        end_case();

        // End the scans and power down on a missing ack while repeating
        begin_case("ack_timeout_while_repeating");
        restart(8'd30, 8'd20);
        drive_modes(8'b0000_0101, 1'b1, 1'b0);
        pulse_start();
        wait_for_acks(2, 1000);
        ack_delays[2] = -1;
        run_to_end(2000, ended);
        check_list("the repeated scans selected", selections, '{0, 2, 0, 2});
        check(acks_taken == 3 && scans_repeated == 1, $sformatf("%0d acks and %0d scans repeated, not 3 and 1",
                                                                acks_taken, scans_repeated));
        check_list("time-outs after", timeout_lengths, '{timeout});
        check_off("after the time-out");
        idle(300);
        check(wakes == 1 && scans_started == 1, "a scan started after the time-out with repeat_scan high");
        clear_records();
        set_adc(1, 2);
        pulse_start();
        wait_for_acks(3, 1000);
        drive_repeat(1'b0);
        run_to_end(1000, ended);
        check_list("the scans after the time-out selected", selections, '{0, 2, 0, 2});
        check_list("wake counts", wake_counts, '{30});
        end_case();

        // Power down on a missing ack with hold_on high, from a wake-up and from a held buffer
        begin_case("ack_timeout_with_hold_on");
        restart(8'd30, 8'd20);
        drive_modes(8'b0000_0110, 1'b0, 1'b1);
        ack_delays[2] = -1;
        pulse_start();
        run_to_end(1000, ended);
        check_list("the scan selected", selections, '{1, 2});
        check_list("time-outs after", timeout_lengths, '{timeout});
        check_off("after the time-out");
        idle(300);
        check_off("300 cycles after the time-out");
        check(wakes == 1 && held_samples == 0, $sformatf("en rose %0d times, %0d samples held on", wakes, held_samples));
        clear_records();
        set_adc(1, 2);
        pulse_start();
        run_to_end(1000, ended);
        check_list("wake counts after the time-out", wake_counts, '{30});
        check_held(2, "after the scan");
        clear_records();
        ack_delays[1] = -1;
        drive_mask(8'b0000_0010);
        pulse_start();
        run_to_end(1000, ended);
        check_list("a scan from the held channel 2 selected", selections, '{1});
        check_list("settle counts", settle_counts, '{20});
        check_list("time-outs after", timeout_lengths, '{timeout});
        check_off("after the time-out from the held buffer");
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung bench
    initial begin
        #(watchdog);
        $display("    fail: the bench was still running at %0.0f ns, in case %s", $realtime, current_case);
        $display("failures = %0d", failures + case_failures + 1);
        $finish;
    end

endmodule
