// Crusa phase logic

module crusa_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic s1,
    output logic s1b,
    output logic chg,
    output logic xfer,
    output logic hold,
    output logic bufen,
    output logic ready
);

    // Hold lasts 32 sample periods (64 clock periods) after the reset synchroniser
    // releases. This covers the bias start-up (up to 1 ms) and lets x settle on vx.
    // The input common mode must be settled by the time hold falls, because only the
    // SAFR moves it afterwards, with a time constant of 114 ms to 1.8 s.
    localparam int SETTLE_PERIODS = 32;
    localparam logic [5:0] NORMAL_LAST = 6'd63;
    localparam logic [5:0] TEST_LAST = 6'd3;

    logic [1:0] reset_sync;
    logic [1:0] test_sync;
    logic       reset_q;
    logic       phase;
    logic [4:0] settle;
    logic       test_mode;
    logic [5:0] count;
    logic       carry;
    logic [3:0] rise_q;
    logic [3:0] fall_q;

    // Release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_q = reset_sync[1];

    // Synchronise test
    always_ff @(posedge clk or negedge reset_q)
        if (!reset_q)
            test_sync <= 2'b00;
        else
            test_sync <= {test_sync[0], test};

    assign bufen = test_sync[1];

    // Next state at the rising edge
    logic       boundary;
    logic       hold_next;
    logic       mode_next;
    logic [5:0] last_next;
    logic [5:0] count_next;
    logic       carry_next;

    always_comb begin
        boundary = phase;
        hold_next = hold && !(boundary && settle == 5'(SETTLE_PERIODS - 1));
        mode_next = boundary ? bufen : test_mode;
        last_next = mode_next ? TEST_LAST : NORMAL_LAST;

        if (!boundary)
            count_next = count;
        else if (hold || carry)
            count_next = 6'd0;
        else
            count_next = count + 6'd1;

        // Compare with >= because a change to test mode can leave the count past its last
        // period. The transfer then comes at once, so no feedback period exceeds 64.
        carry_next = boundary ? !hold_next && count_next >= last_next : carry;
    end

    // Sample-period state
    always_ff @(posedge clk or negedge reset_q)
        if (!reset_q) begin
            phase <= 1'b0;
            settle <= 5'd0;
            hold <= 1'b1;
            test_mode <= 1'b0;
            count <= 6'd0;
            carry <= 1'b0;
            ready <= 1'b0;
        end else begin
            phase <= !phase;
            if (boundary && hold)
                settle <= settle + 5'd1;
            hold <= hold_next;
            test_mode <= mode_next;
            count <= count_next;
            carry <= carry_next;
            ready <= ready || (boundary && carry_next);
        end

    // Phase levels for slots 0 and 2, then slots 1 and 3, as {s1, s1b, chg, xfer}
    logic [3:0] rise_level;
    logic [3:0] fall_level;

    always_comb begin
        rise_level = {hold_next || boundary, hold_next || !boundary, hold_next || !carry_next, 1'b0};
        fall_level = {hold, hold, hold || !carry || phase, !hold && carry && !phase};
    end

    // Each phase is the XOR of a rising-edge and a falling-edge flop. Only one of the two
    // changes at any clock edge, so the phase cannot glitch into the analog switches.
    always_ff @(posedge clk or negedge reset_q)
        if (!reset_q)
            rise_q <= 4'b1110;
        else
            rise_q <= rise_level ^ fall_q;

    always_ff @(negedge clk or negedge reset_q)
        if (!reset_q)
            fall_q <= 4'b0000;
        else
            fall_q <= fall_level ^ rise_q;

    assign {s1, s1b, chg, xfer} = rise_q ^ fall_q;

endmodule
