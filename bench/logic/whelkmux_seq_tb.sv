// Sequencer testbench

module whelkmux_seq_tb;

    localparam real clock_period = 50.0;     // ns, 20 MHz as in the scan
    localparam real settle_band  = 0.001;    // V
    localparam int  timeout      = 256;      // cycles of ready without an ack
    localparam real watchdog     = 2.0e6;    // ns
    localparam int  shown_flags  = 10;       // monitor failures printed per case

    // Sequencer and channel
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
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
        .clk, .rst_n, .start, .wake_cycles, .settle_cycles, .ack,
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
    int   scans_started;
    int   scans_ended;
    int   acks_taken;
    int   readies_under_ack;
    int   idle_samples;
    int   en_falls_checked;

    function automatic void clear_records();
        selections.delete();
        wake_counts.delete();
        settle_counts.delete();
        break_lengths.delete();
        timeout_lengths.delete();
        scans_started     = 0;
        scans_ended       = 0;
        acks_taken        = 0;
        readies_under_ack = 0;
        idle_samples      = 0;
        en_falls_checked  = 0;
        late_readies      = 0;
    endfunction

    always @(posedge clk)
        cycle <= cycle + 1;

    // Monitor state
    event       sampled;
    logic       reset_seen = 1'b1;
    int         since_reset;
    logic       en_last;
    logic [7:0] sel_last;
    logic       ready_last;
    logic [2:0] channel_last;
    logic       ack_last;
    logic       start_level;
    logic       start_edge_next;
    logic       ack_seen_low;
    int         en_rise_cycle;
    int         sel_rise_cycle;
    int         ready_rise_cycle;
    int         readies_in_scan;
    int         break_cycles;
    int         last_selection;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    // Sample the outputs between edges
    // Each sample holds the outputs of edge `cycle` and the ack that the next edge will see.
    always @(negedge clk) begin
        logic taken;

        if (!rst_n || reset_seen) begin
            if (!rst_n && (en || sel != 8'd0 || ready || channel != 3'd0 || busy))
                flag("an output is high during reset");
            reset_seen   = 1'b0;
            since_reset  = 0;
            en_last      = en;
            sel_last     = sel;
            ready_last   = ready;
            channel_last = channel;
            ack_last     = ack;
            start_level     = 1'b1;
            start_edge_next = 1'b0;
            ack_seen_low = 1'b0;
            break_cycles = 0;
        end else begin
            since_reset++;

            // Check the rules of every cycle
            if (busy !== en)
                flag("busy differs from en");
            if (!en && sel != 8'd0)
                flag($sformatf("sel is %b while en is low", sel));
            if (!$onehot0(sel))
                flag($sformatf("sel is %b, not one-hot", sel));
            if (sel != 8'd0 && sel != 8'(1 << channel))
                flag($sformatf("sel is %b on channel %0d", sel, channel));
            if (ready && (!en || sel == 8'd0))
                flag("ready is high with no channel selected");
            if (!en)
                idle_samples++;

            // Check that en rises exactly after a start edge while idle
            // The sequencer takes start as high during reset and for the edge after release,
            // so the first edge it can see is the one that follows the third sample.
            if (en && !en_last) begin
                scans_started++;
                en_rise_cycle   = cycle;
                readies_in_scan = 0;
                last_selection  = -1;
                if (!start_edge_next)
                    flag("en rose without a start edge on the edge before");
            end
            if (!en && start_edge_next)
                flag("a start edge while idle did not raise en");
            start_edge_next = start && !start_level && !en && since_reset >= 3;
            start_level     = since_reset >= 2 ? start : 1'b1;

            // Check break before make and the channel order
            if (sel_last != 8'd0 && sel != 8'd0 && sel != sel_last)
                flag($sformatf("sel moved from %b to %b with no break", sel_last, sel));
            if (sel == 8'd0 && en)
                break_cycles++;
            if (sel != 8'd0 && sel != sel_last) begin
                if (!en_last) begin
                    if (channel != 3'd0)
                        flag($sformatf("the scan began on channel %0d", channel));
                end else begin
                    break_lengths.push_back(sel_last == 8'd0 ? break_cycles : 0);
                    if (int'(channel) != last_selection + 1)
                        flag($sformatf("channel %0d follows channel %0d", channel, last_selection));
                end
                selections.push_back(int'(channel));
                last_selection = int'(channel);
                sel_rise_cycle = cycle;
                break_cycles   = 0;
            end

            // Check the counts from en and from the new sel to ready
            if (ready && !ready_last) begin
                if (readies_in_scan == 0) begin
                    wake_counts.push_back(cycle - en_rise_cycle);
                    if (cycle - en_rise_cycle != cycles_of(wake_cycles))
                        flag($sformatf("ready came %0d cycles after en, with wake_cycles %0d",
                                       cycle - en_rise_cycle, wake_cycles));
                end else begin
                    settle_counts.push_back(cycle - sel_rise_cycle);
                    if (cycle - sel_rise_cycle != cycles_of(settle_cycles))
                        flag($sformatf("ready came %0d cycles after sel, with settle_cycles %0d",
                                       cycle - sel_rise_cycle, settle_cycles));
                end
                readies_in_scan++;
                ready_rise_cycle = cycle;
                ack_seen_low     = 1'b0;
                if (ack)
                    readies_under_ack++;
            end

            // Check that ready ends on an ack seen low first, or on the time-out
            taken = ready_last && ack_last && ack_seen_low;
            if (ready_last && !ack_last)
                ack_seen_low = 1'b1;
            if (ready_last && ready && taken)
                flag($sformatf("the ack on channel %0d was not taken", channel_last));
            if (ready_last && ready && cycle - ready_rise_cycle >= timeout)
                flag($sformatf("ready is still high %0d cycles after it rose", cycle - ready_rise_cycle));
            if (ready_last && !ready) begin
                if (taken) begin
                    acks_taken++;
                    if (channel_last == 3'd7 && en)
                        flag("en is still high after the last channel's ack");
                    if (channel_last != 3'd7 && !en)
                        flag($sformatf("en fell after the ack on channel %0d", channel_last));
                end else begin
                    timeout_lengths.push_back(cycle - ready_rise_cycle);
                    if (cycle - ready_rise_cycle != timeout || en)
                        flag($sformatf("ready fell %0d cycles after it rose, with no ack taken and en %b",
                                       cycle - ready_rise_cycle, en));
                end
            end
            if (en_last && !en) begin
                scans_ended++;
                if (!(ready_last && !ready))
                    flag("en fell without an ack or a time-out");
            end

            en_last      = en;
            sel_last     = sel;
            ready_last   = ready;
            channel_last = channel;
            ack_last     = ack;
        end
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

    // Reset with the clock running, and set the counts
    task automatic restart(logic [7:0] wake, logic [7:0] settle);
        @(posedge clk);
        #(clock_period / 5.0);
        rst_n = 1'b0;
        start = 1'b0;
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

    // Drive start a little after the edge, as a flop on the same clock would
    task automatic drive_start(logic level);
        @(posedge clk);
        #(clock_period / 10.0);
        start = level;
    endtask

    task automatic pulse_start();
        drive_start(1'b1);
        drive_start(1'b0);
    endtask

    task automatic idle(int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // Wait for en to fall, at most limit cycles
    task automatic run_to_end(int limit, output logic ended);
        ended = 1'b0;
        for (int waited = 0; waited < limit && !ended; waited++) begin
            @(sampled);
            ended = !en;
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
        check(scans_started == 1 && scans_ended == 1,
              $sformatf("en rose %0d and fell %0d times", scans_started, scans_ended));
        idle(50);
        check(!en && scans_started == 1, "a scan started by itself");
        end_case();

        // Check the break between every pair of channels
        begin_case("break_before_make");
        restart(8'd30, 8'd20);
        pulse_start();
        run_to_end(1000, ended);
        check_whole_scan("the scan");
        check(break_lengths.size() == 7, $sformatf("%0d breaks, not 7", break_lengths.size()));
        foreach (break_lengths[index])
            check(break_lengths[index] >= 1,
                  $sformatf("break %0d lasted %0d cycles", index, break_lengths[index]));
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
        check(selections.size() == 2 && selections[0] == 0 && selections[1] == 1,
              $sformatf("the scan selected %s, not channels 0 and 1", listed(selections)));
        check(acks_taken == 1, $sformatf("%0d acks taken, not the late one alone", acks_taken));
        check(timeout_lengths.size() == 1 && timeout_lengths[0] == timeout,
              $sformatf("time-outs after %s cycles, not one after %0d", listed(timeout_lengths), timeout));
        check(!en && sel == 8'd0 && !ready && !busy, "the channel is still on after the time-out");
        idle(300);
        check(!en && scans_started == 1, "a scan started by itself after the time-out");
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
        check(!en && scans_started == 1, $sformatf("en rose %0d times for one scan", scans_started));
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
        check(!en && scans_started == 0, "start held through reset began a scan");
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
