// Crusa logic against its ungated base

`timescale 1ns / 1ns

module equivalence_tb;

    localparam longint HALF = 15625;
    localparam longint MS = 1000000;
    localparam longint RUN = 4000 * MS;
    localparam int SEED = 20261223;
    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic [1:0] corner = 2'b00;
    logic bias_good = 1'b1;
    wire [6:0] gated, base;

    crusa_ctrl dut (
        .clk(clk), .rst_n(rst_n), .test(test), .corner(corner), .bias_good(bias_good),
        .s1(gated[6]), .s1b(gated[5]), .chg(gated[4]), .xfer(gated[3]), .hold(gated[2]),
        .bufen(gated[1]), .ready(gated[0])
    );

    crusa_ctrl_base reference (
        .clk(clk), .rst_n(rst_n), .test(test), .corner(corner), .bias_good(bias_good),
        .s1(base[6]), .s1b(base[5]), .chg(base[4]), .xfer(base[3]), .hold(base[2]),
        .bufen(base[1]), .ready(base[0])
    );

    always #HALF clk = !clk;

    // Compare every output after each clock edge and just before the next
    int failures = 0;
    longint compared = 0;
    int readies = 0;
    int transfers = 0;

    task automatic compare(input string when);
        compared++;
        if (gated !== base) begin
            failures++;
            if (failures <= SHOWN)
                $display("  FAIL at %0d ns %s: outputs %b, base %b", $time, when, gated, base);
        end
    endtask

    always @(clk) begin
        #1 compare("after the edge");
        #(HALF - 2) compare("before the edge");
    end

    always @(posedge base[0]) readies++;
    always @(posedge base[3]) transfers++;

    // Change one input at a random time away from the clock edges
    int seed = SEED;
    int kind;
    longint gap;

    initial begin
        #(HALF / 2) rst_n = 1'b0;
        #(2 * HALF) rst_n = 1'b1;
        $display("equivalence: random inputs for %0d ms, seed %0d", RUN / MS, SEED);
        while ($time < RUN) begin
            gap = 64'($urandom(seed) % 120) * MS + 64'($urandom(seed) % (2 * HALF));
            if (($time + gap) % HALF < 100 || ($time + gap) % HALF > HALF - 100)
                gap += 200;
            #gap;
            kind = $urandom(seed) % 100;
            if (kind < 35)
                test = !test;
            else if (kind < 70)
                corner = 2'($urandom(seed));
            else if (kind < 85) begin
                bias_good = 1'b0;
                #(64'($urandom(seed) % 600) * 1000 + 333);
                bias_good = 1'b1;
            end else begin
                rst_n = 1'b0;
                #(64'($urandom(seed) % 100) * 1000 + 777);
                rst_n = 1'b1;
            end
        end
        $display("equivalence: %0d comparisons, %0d rises of ready, %0d transfers",
                 compared, readies, transfers);
        $display("equivalence: finished with %0d failures", failures);
        $finish;
    end

endmodule
