// Crusa logic phases testbench

`timescale 1ns / 1ns

module phases_tb;

    localparam longint HALF = 15625;
    localparam longint PERIOD = 2 * HALF;
    localparam longint SAMPLE = 2 * PERIOD;
    localparam longint MS = 1000000;
    localparam longint HOLD_TIME = 2 * MS;
    localparam longint READY_TEST = 3 * MS;
    localparam int HOLD_PERIODS = 32;
    localparam int STEP_TRANSFERS = 16;
    localparam int TEST_RATE = 2;
    localparam longint CHECK_AT = 15000;
    localparam int FINAL_PERIODS = 40;
    localparam int DITHER_PERIODS = 32;
    localparam int MAX_TRANSFERS = 8192;
    localparam int SHOWN = 40;

    // The reference steps a copy of the logic's LFSR, so it predicts each transfer's sample
    // period instead of reading it from chg
    localparam logic [15:0] LFSR_SEED = 16'hace1;

    // Normal-mode rate of each corner setting
    function automatic int normal_rate(input logic [1:0] code);
        case (code)
            2'b00: return 6;
            2'b01: return 5;
            2'b10: return 4;
            default: return 8;
        endcase
    endfunction

    // Time from hold falling to ready at a final rate
    function automatic longint ready_time(input int rate);
        return STEP_TRANSFERS * ((longint'(1) << rate) - 1) * SAMPLE;
    endfunction

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic [1:0] corner = 2'b00;
    logic bias_good = 1'b1;
    logic s1, s1b, chg, xfer, hold, bufen, ready;

    // The logic is in reset while either rst_n or the bias-good flag is low
    logic release_n;
    assign release_n = rst_n && bias_good;

    crusa_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .test(test),
        .corner(corner),
        .bias_good(bias_good),
        .s1(s1),
        .s1b(s1b),
        .chg(chg),
        .xfer(xfer),
        .hold(hold),
        .bufen(bufen),
        .ready(ready)
    );

    always #HALF clk = !clk;

    // Failures
    int failures = 0;
    int run_failures = 0;
    int shown = 0;
    string run_name = "power-up";

    task automatic fail(input string message);
        failures++;
        run_failures++;
        if (shown < SHOWN)
            $display("  FAIL at %0d ns, %s: %s", $time, run_name, message);
        else if (shown == SHOWN)
            $display("  further failures are counted, not shown");
        shown++;
    endtask

    // Reference state
    bit armed = 0;
    logic [1:0] ref_release = 2'b00;
    logic [1:0] ref_sync = 2'b00;
    logic [1:0] ref_corner_meta;
    logic [1:0] ref_corner_sync;
    logic [1:0] ref_setting;
    logic [1:0] ref_setting_mode;
    logic [15:0] ref_lfsr;
    int ref_edges;
    int ref_slot;
    bit ref_hold;
    bit ref_ready;
    bit ref_mode;
    int ref_rate;
    int ref_position;
    int ref_pick;
    int ref_period_transfers;
    int ref_rate_transfers;
    bit ref_transfer;
    bit ref_observed;

    // Coverage of the reference
    int sample_periods = 0;
    int complete_periods = 0;
    int cut_periods = 0;
    int cuts_before_ready = 0;
    int cuts_after_ready = 0;
    int ready_by_change = 0;
    int ready_by_setting = 0;
    int mid_resets = 0;
    int flag_drops = 0;
    int setting_cuts [2][4][4];
    int to_test [4];
    int from_test [4];
    int joint_cuts = 0;
    int test_mode_changes = 0;
    int lone_codes = 0;
    int releases [4];
    int corner_in_reset = 0;

    // Transfers seen in a run
    longint transfer_at [MAX_TRANSFERS];
    int transfer_count = 0;
    int run_transfers = 0;
    longint reset_rose_at = 0;
    longint hold_fell_at = 0;
    longint ready_rose_at = 0;
    int hold_falls = 0;
    int ready_rises = 0;

    task automatic reference_clear();
        ref_release = 2'b00;
        ref_sync = 2'b00;
        ref_corner_meta = 2'b00;
        ref_corner_sync = 2'b00;
        ref_setting = 2'b00;
        ref_setting_mode = 2'b00;
        ref_lfsr = LFSR_SEED;
        ref_edges = 0;
        ref_slot = 0;
        ref_hold = 1;
        ref_ready = 0;
        ref_mode = 0;
        ref_rate = 0;
        ref_position = 0;
        ref_pick = 0;
        ref_period_transfers = 0;
        ref_rate_transfers = 0;
        ref_transfer = 0;
        ref_observed = 0;
    endtask

    // Start a feedback period, picking its transfer's sample period from the LFSR
    task automatic start_period();
        ref_position = 0;
        ref_period_transfers = 0;
        ref_pick = ref_mode ? 0 : ref_lfsr[7:0] & ((1 << ref_rate) - 1);
        ref_lfsr = {ref_lfsr[14:0], ref_lfsr[15] ^ ref_lfsr[13] ^ ref_lfsr[12] ^ ref_lfsr[10]};
    endtask

    // Close the sample period that ends at this boundary
    task automatic close_sample_period(input bit mode_next, input logic [1:0] setting_next);
        int length;
        int final_rate;
        bit mode_cut;
        bit setting_cut;
        bit cut;
        bit complete;

        sample_periods++;
        if (!ref_observed)
            fail("a sample period ended without its slot 0 being checked");
        if (ref_transfer) begin
            ref_period_transfers++;
            ref_rate_transfers++;
            if (ref_period_transfers == 2)
                fail($sformatf("two transfers in one feedback period of %0d sample periods", 1 << ref_rate));
        end

        // A change of the setting ends the period in normal mode alone
        mode_cut = mode_next != ref_mode;
        setting_cut = !mode_next && setting_next != ref_setting_mode;
        if (mode_next && ref_mode && setting_next != ref_setting_mode)
            test_mode_changes++;
        if (mode_cut && mode_next)
            to_test[ref_setting_mode]++;
        if (mode_cut && !mode_next)
            from_test[setting_next]++;
        if (mode_cut && setting_next != ref_setting_mode)
            joint_cuts++;
        if (setting_cut && !mode_cut)
            setting_cuts[ref_ready][ref_setting_mode][setting_next]++;
        ref_setting_mode = setting_next;

        length = 1 << ref_rate;
        cut = mode_cut || setting_cut;
        complete = ref_position == length - 1;
        if (!complete && !cut) begin
            ref_position++;
            ref_transfer = ref_position == ref_pick;
            return;
        end

        if (complete) begin
            complete_periods++;
            if (ref_period_transfers == 0)
                fail($sformatf("no transfer in a feedback period of %0d sample periods", length));
        end else begin
            cut_periods++;
            if (ref_ready)
                cuts_after_ready++;
            else
                cuts_before_ready++;
        end

        // Step the rate down after 16 transfers, or jump to a lower final rate
        final_rate = mode_next ? TEST_RATE : normal_rate(setting_next);
        if (ref_ready)
            ref_rate = final_rate;
        else begin
            if (ref_rate_transfers >= STEP_TRANSFERS && ref_rate < final_rate) begin
                ref_rate++;
                ref_rate_transfers = 0;
            end
            if (ref_rate >= final_rate) begin
                if (mode_cut)
                    ready_by_change++;
                else if (setting_cut)
                    ready_by_setting++;
                ref_rate = final_rate;
                ref_ready = 1;
                ref_rate_transfers = 0;
            end
        end
        ref_mode = mode_next;
        start_period();
        ref_transfer = ref_pick == 0;
    endtask

    // Advance the reference at a rising clock edge
    // The setting takes a code once two edges in a row have read it, so a code that one
    // edge alone reads, such as one between two bits that change on either side of an
    // edge, never acts.
    task automatic reference_rise();
        bit released;
        bit bufen_before;
        logic [1:0] setting_before;

        released = ref_release[1];
        bufen_before = ref_sync[1];
        setting_before = ref_setting;
        ref_release = {ref_release[0], 1'b1};
        if (!released)
            return;

        ref_sync = {ref_sync[0], test};
        if (ref_corner_sync == ref_corner_meta)
            ref_setting = ref_corner_sync;
        if (ref_edges >= 2 && ref_corner_meta != ref_corner_sync && ref_corner_meta != corner)
            lone_codes++;
        ref_corner_sync = ref_corner_meta;
        ref_corner_meta = corner;

        ref_edges++;
        if (ref_edges % 2 == 1) begin
            ref_slot = 2;
            return;
        end

        ref_slot = 0;
        if (ref_hold) begin
            ref_transfer = 0;
            if (ref_edges == 2 * HOLD_PERIODS) begin
                ref_hold = 0;
                ref_mode = bufen_before;
                ref_setting_mode = setting_before;
                start_period();
                ref_transfer = 1;
            end
        end else
            close_sample_period(bufen_before, setting_before);
        ref_observed = 0;
    endtask

    always @(negedge release_n) begin
        armed = 1;
        reference_clear();
    end

    always @(posedge release_n)
        if (!$isunknown(corner))
            releases[corner]++;

    always @(posedge clk)
        if (armed && release_n)
            reference_rise();

    always @(negedge clk)
        if (armed && release_n && ref_edges > 0)
            ref_slot++;

    // Compare every output late in each slot
    task automatic expect_level(input string name, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("%s is %b in slot %0d, expected %b", name, actual, ref_slot, expected));
    endtask

    task automatic check_slot();
        if (!ref_release[1] || ref_hold) begin
            expect_level("s1", s1, 1'b1);
            expect_level("s1b", s1b, 1'b1);
            expect_level("chg", chg, 1'b1);
            expect_level("xfer", xfer, 1'b0);
            expect_level("hold", hold, 1'b1);
            expect_level("ready", ready, 1'b0);
            expect_level("bufen", bufen, ref_sync[1]);
            return;
        end

        if (ref_slot == 0)
            ref_observed = 1;
        expect_level("s1", s1, ref_slot == 0);
        expect_level("s1b", s1b, ref_slot == 2);
        expect_level("chg", chg, !ref_transfer || ref_slot == 3);
        expect_level("xfer", xfer, ref_transfer && ref_slot == 1);
        expect_level("hold", hold, 1'b0);
        expect_level("ready", ready, ref_ready);
        expect_level("bufen", bufen, ref_sync[1]);
    endtask

    always @(clk)
        if (armed) begin
            #CHECK_AT;
            check_slot();
        end

    // Check that no pair of switches overlaps
    always @(s1, s1b, chg, xfer, hold)
        if (armed) begin
            #1;
            if (s1 === 1'b1 && s1b === 1'b1 && hold !== 1'b1)
                fail("s1 and s1b are both high");
            if (chg === 1'b1 && xfer === 1'b1)
                fail("chg and xfer are both high");
            if (xfer === 1'b1 && hold !== 1'b0)
                fail("xfer is high while hold is not low");
        end

    // Check that each switch closes at least one slot after its partner opened
    longint s1_fell_at = 0;
    longint s1b_fell_at = 0;
    longint chg_fell_at = 0;
    longint xfer_fell_at = 0;

    always @(negedge s1) s1_fell_at = $time;
    always @(negedge s1b) s1b_fell_at = $time;
    always @(negedge chg) chg_fell_at = $time;
    always @(negedge xfer) xfer_fell_at = $time;

    task automatic check_gap(input string name, input logic partner, input longint partner_fell_at);
        longint rose_at;

        rose_at = $time;
        #1;
        if (hold !== 1'b0)
            return;
        if (partner !== 1'b0 || rose_at - partner_fell_at < HALF)
            fail($sformatf("%s closed %0d ns after its partner opened", name, rose_at - partner_fell_at));
    endtask

    always @(posedge s1) if (armed) check_gap("s1", s1b, s1b_fell_at);
    always @(posedge s1b) if (armed) check_gap("s1b", s1, s1_fell_at);
    always @(posedge chg) if (armed) check_gap("chg", xfer, xfer_fell_at);
    always @(posedge xfer) if (armed) check_gap("xfer", chg, chg_fell_at);

    // Check that outputs move only at a clock edge, once, or as the logic enters reset
    longint edge_at = 0;
    longint reset_fell_at = -1;
    longint changed_at [7];

    initial
        foreach (changed_at[i])
            changed_at[i] = -1;

    always @(clk) edge_at = $time;
    always @(negedge release_n) reset_fell_at = $time;

    task automatic note_change(input int index, input string name);
        if (!armed)
            return;
        if ($time != edge_at && $time != reset_fell_at)
            fail($sformatf("%s moved between clock edges", name));
        else if (changed_at[index] == $time)
            fail($sformatf("%s changed twice in one time step", name));
        changed_at[index] = $time;
    endtask

    always @(s1) note_change(0, "s1");
    always @(s1b) note_change(1, "s1b");
    always @(chg) note_change(2, "chg");
    always @(xfer) note_change(3, "xfer");
    always @(hold) note_change(4, "hold");
    always @(bufen) note_change(5, "bufen");
    always @(ready) note_change(6, "ready");

    // Record the events of a run
    always @(posedge release_n) reset_rose_at = $time;

    always @(negedge hold)
        if (armed) begin
            hold_fell_at = $time;
            hold_falls++;
            if ($time - reset_rose_at <= HOLD_TIME + PERIOD || $time - reset_rose_at >= HOLD_TIME + 2 * PERIOD)
                fail($sformatf("hold fell %0d ns after the reset ended", $time - reset_rose_at));
        end

    always @(posedge ready)
        if (armed) begin
            ready_rose_at = $time;
            ready_rises++;
        end

    always @(posedge xfer)
        if (armed) begin
            run_transfers++;
            if (transfer_count < MAX_TRANSFERS) begin
                transfer_at[transfer_count] = $time;
                transfer_count++;
            end
        end

    // Stimulus helpers
    int seed;

    function automatic longint below(input longint limit);
        return {$random(seed)} % limit;
    endfunction

    task automatic off_edge();
        @(clk);
        #(1000 + below(12000));
    endtask

    task automatic wait_for(input longint delay);
        #(delay);
        off_edge();
    endtask

    task automatic restart_counts();
        transfer_count = 0;
        hold_falls = 0;
        ready_rises = 0;
    endtask

    task automatic reset_pulse(input longint width);
        off_edge();
        rst_n = 1'b0;
        wait_for(width);
        rst_n = 1'b1;
        restart_counts();
    endtask

    // Change the setting during a reset
    task automatic reset_with_change(input longint width);
        off_edge();
        rst_n = 1'b0;
        wait_for(below(width));
        corner = other_code(corner);
        corner_in_reset++;
        wait_for(below(width));
        rst_n = 1'b1;
        restart_counts();
    endtask

    // Drop the bias-good flag, as a dip of vdda does
    task automatic flag_drop(input longint width);
        off_edge();
        bias_good = 1'b0;
        flag_drops++;
        wait_for(width);
        bias_good = 1'b1;
        restart_counts();
    endtask

    // Pick a code other than the one given
    function automatic logic [1:0] other_code(input logic [1:0] code);
        return code ^ 2'(1 + below(3));
    endfunction

    // Change both bits of the setting one after the other, with one rising edge between
    // them or none. The code between is then read by one edge at most.
    task automatic split_change(input bit straddle);
        bit first;

        first = below(2);
        @(posedge clk);
        if (straddle) begin
            #(HALF + 1000 + below(13000));
            corner[first] = !corner[first];
            @(posedge clk);
            #(1000 + below(13000));
        end else begin
            #(1000 + below(6000));
            corner[first] = !corner[first];
            #(1000 + below(6000));
        end
        corner[!first] = !corner[!first];
    endtask

    // Change the setting for one rising edge alone, which must act on nothing
    task automatic corner_glitch();
        logic [1:0] code;

        code = corner;
        @(posedge clk);
        #(HALF + 1000 + below(13000));
        corner = other_code(code);
        @(posedge clk);
        #(1000 + below(13000));
        corner = code;
    endtask

    task automatic start_run(input string name);
        run_name = name;
        run_failures = 0;
        run_transfers = 0;
        $display("logic phases: %s", name);
    endtask

    task automatic end_run(input longint started_at);
        $display("logic phases: %s done, %0d ms, %0d transfers, %0d failures",
                 run_name, ($time - started_at) / MS, run_transfers, run_failures);
    endtask

    // Count the transfers from start to stop after hold fell
    function automatic int transfers_between(input longint start, input longint stop);
        int count = 0;
        for (int i = 0; i < transfer_count; i++)
            if (transfer_at[i] - hold_fell_at >= start && transfer_at[i] - hold_fell_at < stop)
                count++;
        return count;
    endfunction

    // Run one mode from reset and check the step-down times and the dither
    task automatic run_fixed(input string name, input bit mode, input logic [1:0] code, input int seed_value);
        int final_rate;
        longint started_at;
        longint start;
        longint length;
        longint ready_after;
        int count;
        int offset;
        int distinct;
        bit seen [256];

        seed = seed_value;
        started_at = $time;
        start_run(name);
        final_rate = mode ? TEST_RATE : normal_rate(code);
        ready_after = ready_time(final_rate);

        test = mode;
        corner = code;
        reset_pulse(5 * PERIOD + below(10 * PERIOD));
        #(HOLD_TIME + 2 * PERIOD + ready_after + FINAL_PERIODS * (SAMPLE << final_rate));

        if (hold_falls != 1 || ready_rises != 1) begin
            fail($sformatf("hold fell %0d times and ready rose %0d times, expected once each", hold_falls, ready_rises));
            end_run(started_at);
            return;
        end
        if (ready_rose_at - hold_fell_at != ready_after)
            fail($sformatf("ready rose %0d ns after hold fell, expected %0d ns", ready_rose_at - hold_fell_at, ready_after));

        // 16 transfers at each rate of the step-down
        start = 0;
        for (int rate = 0; rate < final_rate; rate++) begin
            length = STEP_TRANSFERS * (SAMPLE << rate);
            count = transfers_between(start, start + length);
            if (count != STEP_TRANSFERS)
                fail($sformatf("%0d transfers from %0d us to %0d us after hold fell, expected %0d",
                               count, start / 1000, (start + length) / 1000, STEP_TRANSFERS));
            start += length;
        end
        if (start != ready_after)
            fail("the step-down does not end at the ready time");

        // One transfer in each final period, dithered in normal mode and first in test mode
        length = SAMPLE << final_rate;
        foreach (seen[i])
            seen[i] = 0;
        for (int period = 0; period < FINAL_PERIODS; period++) begin
            count = transfers_between(start, start + length);
            if (count != 1)
                fail($sformatf("%0d transfers in the final period from %0d us after hold fell", count, start / 1000));
            if (period < DITHER_PERIODS)
                for (int i = 0; i < transfer_count; i++)
                    if (transfer_at[i] - hold_fell_at >= start && transfer_at[i] - hold_fell_at < start + length) begin
                        offset = (transfer_at[i] - hold_fell_at - start) / SAMPLE;
                        seen[offset] = 1;
                    end
            start += length;
        end
        distinct = 0;
        foreach (seen[i])
            distinct += seen[i];
        $display("logic phases: %s, transfers at %0d of %0d sample periods over %0d final periods",
                 name, distinct, 1 << final_rate, DITHER_PERIODS);
        if (mode) begin
            if (distinct != 1 || !seen[0])
                fail($sformatf("test mode put its transfers in %0d sample periods, expected the first alone", distinct));
        end else if (distinct < ((1 << final_rate) < 8 ? (1 << final_rate) : 8))
            fail($sformatf("the transfer dither reached %0d sample periods of %0d", distinct, 1 << final_rate));

        end_run(started_at);
    endtask

    // Lose the bias after ready, or gain it after the reset, in test mode
    localparam int FLAG_AFTER_READY = 0;
    localparam int FLAG_LATE = 1;
    localparam int FLAG_LOW_AT_RELEASE = 2;

    task automatic run_flag(input string name, input int kind, input int seed_value);
        longint started_at;

        seed = seed_value;
        started_at = $time;
        start_run(name);
        test = 1'b1;

        case (kind)
            FLAG_AFTER_READY: begin
                reset_pulse(5 * PERIOD + below(10 * PERIOD));
                #(HOLD_TIME + 2 * PERIOD + READY_TEST + 8 * SAMPLE);
                if (ready !== 1'b1)
                    fail("ready is not high before the bias is lost");
                flag_drop(200000 + below(4 * PERIOD));
            end
            FLAG_LATE: begin
                off_edge();
                bias_good = 1'b0;
                reset_pulse(5 * PERIOD + below(10 * PERIOD));
                wait_for(2200000 + below(4 * PERIOD));
                bias_good = 1'b1;
                restart_counts();
            end
            default: begin
                off_edge();
                rst_n = 1'b0;
                wait_for(below(4 * PERIOD));
                bias_good = 1'b0;
                wait_for(2 * PERIOD + below(4 * PERIOD));
                rst_n = 1'b1;
                wait_for(below(4 * PERIOD));
                bias_good = 1'b1;
                restart_counts();
            end
        endcase

        #(HOLD_TIME + 2 * PERIOD + READY_TEST + 8 * SAMPLE);
        if (hold_falls != 1 || ready_rises != 1)
            fail($sformatf("hold fell %0d times and ready rose %0d times after the bias returned, expected once each",
                           hold_falls, ready_rises));
        else if (ready_rose_at - hold_fell_at != READY_TEST)
            fail($sformatf("ready rose %0d ns after hold fell, expected %0d ns", ready_rose_at - hold_fell_at, READY_TEST));
        end_run(started_at);
    endtask

    // Walk the setting through every change between two codes, before ready or after it
    // Before ready, the walk must end while the rate is below every setting's rate, 15 ms
    // after hold falls, so a change never reaches the final rate.
    localparam int WALK_CODES = 13;
    logic [1:0] walk [WALK_CODES] = '{2'b00, 2'b01, 2'b00, 2'b10, 2'b00, 2'b11, 2'b01,
                                      2'b10, 2'b01, 2'b11, 2'b10, 2'b11, 2'b00};

    task automatic run_walk(input string name, input bit after_ready, input int seed_value);
        longint started_at;

        seed = seed_value;
        started_at = $time;
        start_run(name);
        test = 1'b0;
        corner = walk[0];
        reset_pulse(5 * PERIOD + below(10 * PERIOD));
        #(HOLD_TIME + 2 * PERIOD);
        if (after_ready)
            #(ready_time(normal_rate(walk[0])) + 3 * SAMPLE);

        for (int i = 1; i < WALK_CODES; i++) begin
            if (after_ready)
                wait_for((SAMPLE << normal_rate(corner)) + below(SAMPLE << normal_rate(corner)));
            else
                wait_for(12 * SAMPLE + below(4 * SAMPLE));
            if ((walk[i] ^ corner) == 2'b11)
                split_change(below(2));
            else
                corner = walk[i];
        end
        wait_for(16 * SAMPLE);
        if (ready !== after_ready)
            fail($sformatf("ready is %b at the end of the walk", ready));
        end_run(started_at);
    endtask

    // Change test and the setting at random times, with resets and losses of the flag between
    task automatic run_random(input int seed_value, input longint length);
        int choice;
        longint started_at;
        longint stop;
        longint gap;

        seed = seed_value;
        started_at = $time;
        start_run($sformatf("random changes of test and the setting, seed %0d", seed_value));
        test = below(2);
        corner = below(4);
        reset_pulse(2 * PERIOD + below(20 * PERIOD));

        stop = $time + length;
        while ($time < stop) begin
            choice = below(100);
            if (choice < (ref_ready ? 40 : 70))
                gap = 20000 + below(2 * MS);
            else if (choice < 90)
                gap = 2 * MS + below(10 * MS);
            else
                gap = 12 * MS + below(28 * MS);
            wait_for(gap);

            choice = below(100);
            if (choice < 30)
                test = !test;
            else if (choice < 36) begin
                test = !test;
                wait_for(below(2 * PERIOD));
                test = !test;
            end else if (choice < 52)
                corner = other_code(corner);
            else if (choice < 60)
                split_change(1'b1);
            else if (choice < 64)
                split_change(1'b0);
            else if (choice < 70) begin
                test = !test;
                corner = other_code(corner);
            end else if (choice < 74) begin
                corner = other_code(corner);
                wait_for(below(4 * PERIOD));
                test = !test;
            end else if (choice < 80)
                corner_glitch();
            else if (choice < 85) begin
                mid_resets++;
                reset_pulse(below(10 * PERIOD));
            end else if (choice < 90) begin
                mid_resets++;
                reset_with_change(10 * PERIOD);
            end else
                flag_drop(below(10 * PERIOD));
        end
        end_run(started_at);
    endtask

    // Fail when a kind of change was seen fewer times than its least
    task automatic expect_seen(input string kind, input int count, input int least);
        if (count < least)
            fail($sformatf("%0d %s, expected at least %0d", count, kind, least));
    endtask

    // Runs
    localparam int SEEDS = 8;
    int seeds [SEEDS] = '{11, 2024, 377, 5150, 90210, 31337, 4096, 27182};

    initial begin
        #(3 * PERIOD + 7000);
        run_fixed("normal mode from reset, setting 00", 1'b0, 2'b00, 7);
        run_fixed("normal mode from reset, setting 01", 1'b0, 2'b01, 13);
        run_fixed("normal mode from reset, setting 10", 1'b0, 2'b10, 14);
        run_fixed("normal mode from reset, setting 11", 1'b0, 2'b11, 15);
        run_fixed("test mode from reset, setting 00", 1'b1, 2'b00, 8);
        run_fixed("test mode from reset, setting 11", 1'b1, 2'b11, 16);
        run_walk("every change of the setting before ready", 1'b0, 17);
        run_walk("every change of the setting after ready", 1'b1, 18);
        run_flag("bias lost after ready", FLAG_AFTER_READY, 9);
        run_flag("bias good late after the reset", FLAG_LATE, 10);
        run_flag("bias good low at the reset's release", FLAG_LOW_AT_RELEASE, 12);
        foreach (seeds[i])
            run_random(seeds[i], 250 * MS);

        // Report what the runs exercised
        $display("logic phases: %0d sample periods, %0d complete and %0d cut feedback periods",
                 sample_periods, complete_periods, cut_periods);
        $display("logic phases: %0d cuts before ready, %0d after, %0d changes of test and %0d of the setting that set ready",
                 cuts_before_ready, cuts_after_ready, ready_by_change, ready_by_setting);
        $display("logic phases: %0d resets and %0d bias losses in a run, %0d changes of the setting in reset",
                 mid_resets, flag_drops, corner_in_reset);
        $display("logic phases: %0d changes of test and the setting at one boundary, %0d of the setting in test mode, %0d codes read by one edge alone",
                 joint_cuts, test_mode_changes, lone_codes);
        for (int from = 0; from < 4; from++) begin
            $display("logic phases: setting %02b, %0d releases, %0d changes to test mode and %0d from it",
                     2'(from), releases[from], to_test[from], from_test[from]);
            for (int to = 0; to < 4; to++)
                if (to != from)
                    $display("logic phases: setting %02b to %02b in normal mode, %0d before ready and %0d after",
                             2'(from), 2'(to), setting_cuts[0][from][to], setting_cuts[1][from][to]);
        end

        // Fail a run that exercised too little
        run_name = "coverage";
        expect_seen("complete feedback periods", complete_periods, 2000);
        expect_seen("cut feedback periods before ready", cuts_before_ready, 10);
        expect_seen("cut feedback periods after ready", cuts_after_ready, 10);
        expect_seen("changes of test that set ready", ready_by_change, 2);
        expect_seen("changes of the setting that set ready", ready_by_setting, 2);
        expect_seen("resets during a run", mid_resets, 2);
        expect_seen("losses of the bias during a run", flag_drops, 3);
        expect_seen("changes of the setting in reset", corner_in_reset, 3);
        expect_seen("changes of test and the setting at one boundary", joint_cuts, 5);
        expect_seen("changes of the setting in test mode", test_mode_changes, 5);
        expect_seen("codes read by one edge alone", lone_codes, 10);
        for (int from = 0; from < 4; from++) begin
            expect_seen($sformatf("releases in setting %02b", 2'(from)), releases[from], 2);
            expect_seen($sformatf("changes to test mode from setting %02b", 2'(from)), to_test[from], 2);
            expect_seen($sformatf("changes from test mode to setting %02b", 2'(from)), from_test[from], 2);
            for (int to = 0; to < 4; to++)
                if (to != from) begin
                    expect_seen($sformatf("changes from setting %02b to %02b before ready", 2'(from), 2'(to)),
                                setting_cuts[0][from][to], 1);
                    expect_seen($sformatf("changes from setting %02b to %02b after ready", 2'(from), 2'(to)),
                                setting_cuts[1][from][to], 1);
                end
        end

        $display("logic phases: finished with %0d failures", failures);
        $finish;
    end

endmodule
