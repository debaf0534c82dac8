// Crusa phase logic

module crusa_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic [1:0] corner,
    input  logic bias_good,
    output logic s1,
    output logic s1b,
    output logic chg,
    output logic xfer,
    output logic hold,
    output logic bufen,
    output logic ready
);

    // Hold lasts 32 sample periods (64 clock periods) after the reset synchroniser
    // releases with the bias good. This lets x settle on vx once vx is there.
    // The input common mode must be settled by the time hold falls, because only the
    // SAFR moves it afterwards, with a time constant of 114 ms to 1.8 s.
    localparam int SETTLE_PERIODS = 32;
    localparam int STEP_TRANSFERS = 16;
    localparam logic [3:0] TEST_RATE = 4'd2;
    localparam logic [15:0] LFSR_SEED = 16'hace1;

    // Normal-mode feedback period, in sample periods as a power of two, for each corner setting
    // 00 is the specification's 250 Hz (0.99 Hz); 01 gives 500 Hz, 10 gives 1 kHz and 11 gives
    // 62.5 Hz, the lowest rate at which x's steady state holds with the leakage at 70 C.
    function automatic logic [3:0] normal_rate(input logic [1:0] code);
        case (code)
            2'b00: normal_rate = 4'd6;
            2'b01: normal_rate = 4'd5;
            2'b10: normal_rate = 4'd4;
            default: normal_rate = 4'd8;
        endcase
    endfunction

    logic       release_n;
    logic [1:0] reset_sync;
    logic [1:0] test_sync;
    logic [1:0] corner_meta;
    logic [1:0] corner_sync;
    logic [1:0] setting;
    logic [1:0] setting_mode;
    logic       reset_q;
    logic       phase;
    logic [4:0] settle;
    logic       test_mode;
    logic [3:0] rate;
    logic [7:0] count;
    logic [7:0] slot;
    logic [4:0] transfers;
    logic [15:0] lfsr;
    logic       carry;
    logic [3:0] rise_q;
    logic [3:0] fall_q;
    logic       sync_clk;
    logic       sample_clk;
    logic       event_clk;

    // Release reset on a clock edge
    // A fall of the bias-good flag resets the logic at once, as rst_n does, so hold rises
    // and ready falls while vdda is out. The same two flops synchronise its return.
    assign release_n = rst_n && bias_good;

    always_ff @(posedge sync_clk or negedge release_n)
        if (!release_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_q = reset_sync[1];

    // Synchronise test
    always_ff @(posedge clk or negedge reset_q)
        if (!reset_q)
            test_sync[0] <= 1'b0;
        else
            test_sync[0] <= test;

    always_ff @(posedge sync_clk or negedge reset_q)
        if (!reset_q)
            test_sync[1] <= 1'b0;
        else
            test_sync[1] <= test_sync[0];

    assign bufen = test_sync[1];

    // Synchronise the corner setting
    // Its two bits may settle on different clock edges, so a code is taken only once two
    // edges in a row have read it. A code between the old and the new one never acts.
    always_ff @(posedge clk or negedge reset_q)
        if (!reset_q)
            corner_meta <= 2'b00;
        else
            corner_meta <= corner;

    always_ff @(posedge sync_clk or negedge reset_q)
        if (!reset_q) begin
            corner_sync <= 2'b00;
            setting <= 2'b00;
        end else begin
            corner_sync <= corner_meta;
            if (corner_sync == corner_meta)
                setting <= corner_sync;
        end

    // Next state at the sample-period boundary
    // Every register below phase changes only at a boundary, so its next state is worked out
    // for the boundary alone and its clock is gated in between. The logic then toggles once a
    // sample period rather than at every edge. A feedback period is 2**rate sample periods. In normal mode its transfer comes in the
    // sample period that the LFSR picked at its start, so f_fb stays exact while the phase at
    // which C_C samples a tone moves from one period to the next. In test mode the transfer
    // stays in the first sample period, because the dither's pattern within the tester's
    // 12 ms window would move the fitted corner with the time of the step.
    logic       boundary;
    logic       hold_next;
    logic       mode_next;
    logic [1:0] setting_next;
    logic [3:0] final_rate;
    logic [4:0] transfers_done;
    logic       period_end;
    logic [3:0] rate_next;
    logic [7:0] count_next;
    logic [7:0] slot_next;
    logic [4:0] transfers_next;
    logic       carry_next;
    logic       ready_next;
    logic [7:0] last;
    logic [7:0] mask_next;
    logic       feedback;
    logic [7:0] pick;
    logic       picked;

    // Step the LFSR (x^16 + x^14 + x^13 + x^11 + 1) once a feedback period, as it picks a slot
    assign feedback = lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10];
    assign pick = lfsr[7:0];

    assign boundary = phase;

    always_comb begin
        hold_next = hold && settle != 5'(SETTLE_PERIODS - 1);
        mode_next = bufen;
        setting_next = setting;
        final_rate = mode_next ? TEST_RATE : normal_rate(setting_next);
        transfers_done = transfers + 5'(carry);

        // A change of test, or of the setting in normal mode, ends the feedback period at this
        // boundary, so the new rate starts with a whole period and no pulse is cut. In test
        // mode the setting acts on nothing.
        last = 8'((9'd1 << rate) - 9'd1);
        period_end = hold || mode_next != test_mode || (!mode_next && setting_next != setting_mode)
                     || count == last;

        rate_next = rate;
        mask_next = 8'((9'd1 << rate) - 9'd1);
        count_next = count;
        slot_next = slot;
        transfers_next = transfers;
        carry_next = carry;

        if (hold_next) begin
            rate_next = 4'd0;
            count_next = 8'd0;
            slot_next = 8'd0;
            transfers_next = 5'd0;
            carry_next = 1'b0;
        end else begin
            transfers_next = transfers_done;
            if (period_end) begin
                // Step the fast settle down after 16 transfers at each rate
                if (!ready && transfers_done == 5'(STEP_TRANSFERS) && rate < final_rate) begin
                    rate_next = rate + 4'd1;
                    transfers_next = 5'd0;
                end
                if (ready || rate_next >= final_rate) begin
                    rate_next = final_rate;
                    transfers_next = 5'd0;
                end
                count_next = 8'd0;
                mask_next = 8'((9'd1 << rate_next) - 9'd1);
                slot_next = mode_next ? 8'd0 : pick & mask_next;
            end else
                count_next = count + 8'd1;
            carry_next = count_next == slot_next;
        end

        ready_next = ready || (!hold_next && rate_next == final_rate);

        // After ready the count of transfers rests at zero, and the LFSR steps as a slot is picked
        if (ready_next)
            transfers_next = 5'd0;
        picked = !hold_next && period_end;
    end

    // Gate the clocks of the slow registers
    // Only the first stages of the synchronisers, phase and the phase flops see every clock
    // edge. Each other register is clocked only when its next state differs from its state,
    // which leaves every output exactly as it is with the clock ungated.
    logic       sync_enable;
    logic       sample_enable;
    logic       event_enable;
    logic [4:0] settle_next;
    logic [15:0] lfsr_next;

    assign settle_next = hold ? settle + 5'd1 : settle;
    assign lfsr_next = picked ? {lfsr[14:0], feedback} : lfsr;

    assign sync_enable = !reset_q || test_sync[0] != test_sync[1] || corner_meta != corner_sync
                         || (corner_sync == corner_meta && setting != corner_sync);
    assign sample_enable = boundary;
    assign event_enable = boundary && {settle_next, hold_next, mode_next, setting_next, rate_next,
                                       slot_next, transfers_next, lfsr_next, carry_next, ready_next}
                                   != {settle, hold, test_mode, setting_mode, rate,
                                       slot, transfers, lfsr, carry, ready};

    crusa_clock_gate sync_gate (.clk(clk), .enable(sync_enable), .gated(sync_clk));
    crusa_clock_gate sample_gate (.clk(clk), .enable(sample_enable), .gated(sample_clk));
    crusa_clock_gate event_gate (.clk(clk), .enable(event_enable), .gated(event_clk));

    // Sample-period state
    always_ff @(posedge clk or negedge reset_q)
        if (!reset_q)
            phase <= 1'b0;
        else
            phase <= !phase;

    always_ff @(posedge sample_clk or negedge reset_q)
        if (!reset_q)
            count <= 8'd0;
        else
            count <= count_next;

    always_ff @(posedge event_clk or negedge reset_q)
        if (!reset_q) begin
            settle <= 5'd0;
            hold <= 1'b1;
            test_mode <= 1'b0;
            setting_mode <= 2'b00;
            rate <= 4'd0;
            slot <= 8'd0;
            transfers <= 5'd0;
            lfsr <= LFSR_SEED;
            carry <= 1'b0;
            ready <= 1'b0;
        end else begin
            settle <= settle_next;
            hold <= hold_next;
            test_mode <= mode_next;
            setting_mode <= setting_next;
            rate <= rate_next;
            slot <= slot_next;
            transfers <= transfers_next;
            lfsr <= lfsr_next;
            carry <= carry_next;
            ready <= ready_next;
        end

    // Phase levels for slots 0 and 2, then slots 1 and 3, as {s1, s1b, chg, xfer}
    logic [3:0] rise_level;
    logic [3:0] fall_level;

    always_comb begin
        if (boundary)
            rise_level = {1'b1, hold_next, hold_next || !carry_next, 1'b0};
        else
            rise_level = {hold, 1'b1, hold || !carry, 1'b0};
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

// Crusa clock gate
// The flow maps the gate onto the kit's latch-based cell. Simulation uses the same latch
// and AND, so a gated register sees its edge in the same time step as clk.
module crusa_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_q;

    always @(clk or enable)
        if (!clk)
            enable_q <= enable;

    assign gated = clk && enable_q;
`endif

endmodule
