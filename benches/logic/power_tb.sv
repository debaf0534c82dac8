// Crusa routed logic in normal mode

`timescale 1ns / 1ps

module power_tb;

    localparam longint HALF = 15625;
    localparam longint MS = 1000000;
    localparam longint READY_LIMIT = 80 * MS;
`ifdef POWER_WINDOW_NS
    localparam longint WINDOW = `POWER_WINDOW_NS;
`else
    localparam longint WINDOW = 64 * MS;
`endif

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic [1:0] corner = 2'b00;
    logic bias_good = 1'b1;
    wire s1, s1b, chg, xfer, hold, bufen, ready;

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

    longint start;

    initial begin
        // Reset in the first clock period
        #(HALF / 2) rst_n = 1'b0;
        #(2 * HALF) rst_n = 1'b1;

`ifdef POWER_FROM_NS
        // Start a fixed window after hold, as the transistor-level check does
        #(`POWER_FROM_NS - $time);
        start = $time;
        if (hold !== 1'b0) begin
            $display("power_tb: hold is still high at the window's start");
            $fatal(1);
        end
`else
        // Wait for ready, then start the window on a falling edge
        fork
            wait (ready === 1'b1);
            #READY_LIMIT;
        join_any
        disable fork;
        if (ready !== 1'b1) begin
            $display("power_tb: ready did not rise within %0d ms", READY_LIMIT / MS);
            $fatal(1);
        end
        $display("power_tb: ready at %0.3f ms", $realtime / MS);
        @(negedge clk);
        #(HALF / 2);
        start = $time;
`endif

        // Dump the routed netlist's nets over the window alone
        $dumpfile(`POWER_VCD);
        $dumpvars(0, dut);
        #WINDOW;
        $dumpoff;
`ifdef POWER_FROM_NS
        if (hold !== 1'b0) begin
`else
        if (ready !== 1'b1 || hold !== 1'b0) begin
`endif
            $display("power_tb: the logic left normal mode in the window");
            $fatal(1);
        end
        $display("power_tb: window from %0.3f ms to %0.3f ms", start / 1.0e6, $realtime / MS);
        $finish;
    end

endmodule
