// Crusa logic reset test

`timescale 1ns / 1ns

// Count samples at which an output is unknown, or off its reset level in reset
module reset_watch (
    input logic       release_n,
    input logic       armed,
    input logic [6:0] outputs
);

    localparam logic [6:0] RESET_LEVELS = 7'b1110100;

    int samples = 0;
    int unknown = 0;
    int wrong = 0;

    task automatic sample();
        if (!armed)
            return;
        samples++;
        if ($isunknown(outputs)) begin
            unknown++;
            if (unknown <= 10)
                $display("  FAIL at %0d ns, %m: outputs {s1 s1b chg xfer hold bufen ready} are %b", $time, outputs);
        end else if (release_n === 1'b0 && outputs !== RESET_LEVELS) begin
            wrong++;
            if (wrong <= 10)
                $display("  FAIL at %0d ns, %m: outputs are %b in reset, expected %b", $time, outputs, RESET_LEVELS);
        end
    endtask

    // Sample after every change, and every 500 ns between
    always @(outputs) begin
        #1;
        sample();
    end

    always @(negedge release_n) begin
        #1;
        sample();
    end

    // Keep the steady samples off the 125 ns grid of the stimulus, so that no
    // sample shares a time step with an input change.
    initial begin
        #137;
        forever begin
            sample();
            #500;
        end
    end

endmodule

module reset_tb;

    localparam longint HALF = 15625;
    localparam longint PERIOD = 2 * HALF;
    localparam longint SAMPLE = 2 * PERIOD;
    localparam longint MS = 1000000;

    // Power-up with rst_n high and the clock running
    logic clk_run = 1'b0;
    logic rst_run = 1'b1;
    logic test_run = 1'bx;
    logic [1:0] corner_run = 2'bxx;
    logic good_run = 1'bx;
    logic armed_run = 1'b0;
    logic [6:0] out_run;

    // Power-up in reset with the clock stopped
    logic clk_stopped = 1'b0;
    logic rst_stopped;
    logic test_stopped = 1'bz;
    logic [1:0] corner_stopped = 2'bzz;
    logic good_stopped = 1'bz;
    logic armed_stopped = 1'b0;
    logic [6:0] out_stopped;
    bit clock_started = 0;

    crusa_ctrl dut_run (
        .clk(clk_run),
        .rst_n(rst_run),
        .test(test_run),
        .corner(corner_run),
        .bias_good(good_run),
        .s1(out_run[6]),
        .s1b(out_run[5]),
        .chg(out_run[4]),
        .xfer(out_run[3]),
        .hold(out_run[2]),
        .bufen(out_run[1]),
        .ready(out_run[0])
    );

    crusa_ctrl dut_stopped (
        .clk(clk_stopped),
        .rst_n(rst_stopped),
        .test(test_stopped),
        .corner(corner_stopped),
        .bias_good(good_stopped),
        .s1(out_stopped[6]),
        .s1b(out_stopped[5]),
        .chg(out_stopped[4]),
        .xfer(out_stopped[3]),
        .hold(out_stopped[2]),
        .bufen(out_stopped[1]),
        .ready(out_stopped[0])
    );

    // Either rst_n or the bias-good flag low holds the reset levels
    logic release_run;
    logic release_stopped;

    assign release_run = rst_run && good_run;
    assign release_stopped = rst_stopped && good_stopped;

    reset_watch watch_run (.release_n(release_run), .armed(armed_run), .outputs(out_run));
    reset_watch watch_stopped (.release_n(release_stopped), .armed(armed_stopped), .outputs(out_stopped));

    always #HALF clk_run = !clk_run;
    always #HALF if (clock_started) clk_stopped = !clk_stopped;

    always @(negedge rst_run) armed_run = 1'b1;
    always @(negedge rst_stopped) armed_stopped = 1'b1;

    // Count the activity after each release
    int transfers_run = 0;
    int transfers_stopped = 0;
    int ready_run = 0;
    int failures = 0;

    always @(posedge out_run[3]) transfers_run++;
    always @(posedge out_stopped[3]) transfers_stopped++;
    always @(posedge out_run[0]) ready_run++;

    task automatic expect_activity(input string name, input int count, input int least);
        if (count < least) begin
            failures++;
            $display("  FAIL at %0d ns: %s, %0d seen, expected at least %0d", $time, name, count, least);
        end
    endtask

    // Find the time from the release to ready in normal mode, without the synchroniser's delay
    function automatic longint ready_after(input logic [1:0] code);
        int rate;

        case (code)
            2'b00: rate = 6;
            2'b01: rate = 5;
            2'b10: rate = 4;
            default: rate = 8;
        endcase
        return 2 * MS + 16 * ((longint'(1) << rate) - 1) * SAMPLE;
    endfunction

    task automatic report(input string name);
        $display("logic reset: %s, %0d and %0d samples, %0d and %0d unknown, %0d and %0d off the reset levels",
                 name, watch_run.samples, watch_stopped.samples, watch_run.unknown, watch_stopped.unknown,
                 watch_run.wrong, watch_stopped.wrong);
    endtask

    // Reset with the clock stopped from power-up, then start it
    initial begin
        #1;
        rst_stopped = 1'b0;
        #(100000);
        clock_started = 1;
        #(3 * PERIOD + 4000);
        test_stopped = 1'b0;
        corner_stopped = 2'b10;
        good_stopped = 1'b1;
        rst_stopped = 1'b1;
        #(2 * MS + 20 * PERIOD);
        expect_activity("transfers after a reset with the clock stopped", transfers_stopped, 8);
    end

    // Reset the running logic from an unknown state, in a transfer, and with a short pulse
    initial begin
        #(100 * PERIOD + 7000);
        rst_run = 1'b0;
        #(7 * PERIOD);
        test_run = 1'b1;
        corner_run = 2'b01;
        good_run = 1'b0;
        rst_run = 1'b1;
        #(3 * PERIOD);
        good_run = 1'b1;
        #(5 * MS + 3 * PERIOD);
        expect_activity("ready after a reset from power-up", ready_run, 1);
        expect_activity("transfers after a reset from power-up", transfers_run, 16);
        report("reset from power-up done");

        // Reset in the middle of a transfer, with test unknown until release
        test_run = 1'b0;
        #(MS);
        @(posedge out_run[3]);
        #(5000);
        rst_run = 1'b0;
        test_run = 1'bx;
        corner_run = 2'bxx;
        #(3 * PERIOD);
        test_run = 1'b1;
        corner_run = 2'b11;
        #(4 * PERIOD);
        rst_run = 1'b1;
        transfers_run = 0;
        ready_run = 0;
        #(5 * MS + 3 * PERIOD);
        expect_activity("ready after a reset in a transfer", ready_run, 1);
        expect_activity("transfers after a reset in a transfer", transfers_run, 16);
        report("reset in a transfer done");

        // Reset for less than a clock period
        @(negedge clk_run);
        #(3000);
        rst_run = 1'b0;
        #(2000);
        rst_run = 1'b1;
        transfers_run = 0;
        #(2 * MS + 20 * PERIOD);
        expect_activity("transfers after a short reset pulse", transfers_run, 8);
        report("short reset pulse done");

        // Lose the bias in a transfer, with rst_n falling and rising while it is out
        @(posedge out_run[3]);
        #(5000);
        good_run = 1'b0;
        #(2 * PERIOD);
        rst_run = 1'b0;
        #(2 * PERIOD);
        rst_run = 1'b1;
        #(3 * PERIOD);
        good_run = 1'b1;
        transfers_run = 0;
        ready_run = 0;
        #(5 * MS + 3 * PERIOD);
        expect_activity("ready after the bias returned", ready_run, 1);
        expect_activity("transfers after the bias returned", transfers_run, 16);
        report("loss of the bias done");

        // Reset in each setting in normal mode, with test and the setting unknown in reset
        // The reset synchroniser and the boundary add one to two clock periods to ready_after,
        // so ready is checked low half a period after it and high two periods later.
        for (int code = 0; code < 4; code++) begin
            @(negedge clk_run);
            #(5000);
            rst_run = 1'b0;
            test_run = 1'bx;
            corner_run = 2'bxx;
            #(3 * PERIOD);
            test_run = 1'b0;
            corner_run = 2'(code);
            #(4 * PERIOD);
            rst_run = 1'b1;
            transfers_run = 0;
            ready_run = 0;
            #(ready_after(2'(code)) + PERIOD / 2);
            if (ready_run != 0) begin
                failures++;
                $display("  FAIL at %0d ns: ready rose early in setting %02b", $time, 2'(code));
            end
            #(2 * PERIOD);
            if (ready_run != 1 || out_run[0] !== 1'b1) begin
                failures++;
                $display("  FAIL at %0d ns: ready rose %0d times in setting %02b, expected once", $time, ready_run,
                         2'(code));
            end
            expect_activity($sformatf("transfers after a reset in setting %02b", 2'(code)), transfers_run, 16);
            report($sformatf("reset in setting %02b done", 2'(code)));
        end

        failures += watch_run.unknown + watch_run.wrong + watch_stopped.unknown + watch_stopped.wrong;
        if (watch_run.samples == 0 || watch_stopped.samples == 0) begin
            failures++;
            $display("  FAIL: no outputs were sampled");
        end
        $display("logic reset: finished with %0d failures", failures);
        $finish;
    end

endmodule
