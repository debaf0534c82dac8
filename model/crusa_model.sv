// Crusa real-number model

`timescale 1ns / 1ps

module crusa_model;

    localparam real SLOT_NS = 15625.0;
    localparam int P = 0;
    localparam int N = 1;

    // Capacitances (F), conductances (S), currents (A), charge (C) and levels (V) at tt
    real c_in = 6.36e-12;
    real c_f = 0.636e-12;
    real c_x = 0.635e-12;
    real c_xb = 11.1e-15;
    real c_l = 1.53e-12;
    real c_a = 111.0e-15;
    real c_b = 1.50e-12;
    real c_ccl = 12.0e-15;
    real c_p = 4.2e-15;
    real c_m = 63.5e-15;
    real q_inj_p = 0.35e-15;
    real q_inj_n = 0.39e-15;
    real i_leak_p = 0.0;
    real i_leak_n = 0.0;
    real g_m = 1.31e-6;
    real g_o = 0.145e-9;
    real i_sat = 55.5e-9;
    real g_cm = 64.0e-9;
    real vcm = 0.759;
    real vx = 0.517;
    real vin = 0.9;

    // Stimulus, run length and record
    int test = 1;
    int corner = 0;
    real step_s = 5.2e-3;
    real step_v = 0.0;
    real tone_hz = 1.0e3;
    real tone_v = 0.0;
    real stop_s = 17.3e-3;
    real record_from_s = 0.0;
    int record_every = 1;
    int steps_per_slot = 8;
    string record_file = "model.txt";

    // Logic
    logic clk;
    logic rst_n;
    logic test_pin;
    logic [1:0] corner_pins;
    logic s1, s1b, chg, xfer, hold, bufen, ready;

    crusa_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .test(test_pin),
        .corner(corner_pins),
        .bias_good(1'b1),
        .s1(s1),
        .s1b(s1b),
        .chg(chg),
        .xfer(xfer),
        .hold(hold),
        .bufen(bufen),
        .ready(ready)
    );

    // Per side: charge on x and on the output, voltages of the SAFR's floating plates
    real q_x[2], q_o[2];
    real v_a[2], v_b[2], v_c[2], v_l[2], v_m[2];
    real v_x[2], v_o[2];
    logic a_on_output, c_on_x;
    real now_s;
    real ready_s = -1.0;
    real x_at_step_mv = 0.0;
    logic s1_was, s1b_was, chg_was, xfer_was;
    int transfers = 0;

    // The tasks and functions are static, because vvp crashed on automatic ones here. None
    // of them waits, so no two calls overlap.
    function real input_level(input int side, input real t);
        real signal;
        signal = 0.0;
        if (t >= step_s)
            signal = step_v;
        signal += tone_v * $sin(2.0 * 3.14159265358979 * tone_hz * t);
        return side == P ? vin + signal / 2.0 : vin - signal / 2.0;
    endfunction

    // Node totals follow the switches that the charges were last shared through
    function real x_total(input int side);
        return c_in + c_f + c_x + c_xb + (c_on_x ? c_ccl + c_p + c_m : 0.0);
    endfunction

    function real o_total(input int side);
        return c_f + c_l + (a_on_output ? c_a : 0.0);
    endfunction

    // Solve the two charge equations of a side for v_x and v_o
    task node_levels(input int side, input real q_xs, input real q_os, input real t,
                     output real x, output real o);
        real k_x, k_o, r_x, det;
        k_x = x_total(side);
        k_o = o_total(side);
        r_x = q_xs + c_in * input_level(side, t) + c_xb * v_b[side]
              + (c_on_x ? c_ccl * vx : 0.0);
        det = k_x * k_o - c_f * c_f;
        x = (k_o * r_x + c_f * q_os) / det;
        o = (c_f * r_x + k_x * q_os) / det;
    endtask

    // Set the charges from the node voltages
    task charge_from_voltages(input int side, input real t);
        q_x[side] = x_total(side) * v_x[side] - c_f * v_o[side] - c_in * input_level(side, t)
                    - c_xb * v_b[side] - (c_on_x ? c_ccl * vx : 0.0);
        q_o[side] = o_total(side) * v_o[side] - c_f * v_x[side];
    endtask

    // OTA output currents for given output charges
    task ota_currents(input real q_op, input real q_on, input real t,
                      output real i_p, output real i_n);
        real xp, op, xn, on, diff, common;
        node_levels(P, q_x[P], q_op, t, xp, op);
        node_levels(N, q_x[N], q_on, t, xn, on);
        diff = i_sat * $tanh(g_m * (xp - xn) / (2.0 * i_sat));
        common = g_cm * ((op + on) / 2.0 - vcm);
        i_p = -diff - g_o * (op - vcm) - common;
        i_n = diff - g_o * (on - vcm) - common;
    endtask

    // Advance both outputs by one step (classic Runge-Kutta)
    task advance(input real t, input real h);
        real k1p, k1n, k2p, k2n, k3p, k3n, k4p, k4n;
        ota_currents(q_o[P], q_o[N], t, k1p, k1n);
        ota_currents(q_o[P] + h / 2.0 * k1p, q_o[N] + h / 2.0 * k1n, t + h / 2.0, k2p, k2n);
        ota_currents(q_o[P] + h / 2.0 * k2p, q_o[N] + h / 2.0 * k2n, t + h / 2.0, k3p, k3n);
        ota_currents(q_o[P] + h * k3p, q_o[N] + h * k3n, t + h, k4p, k4n);
        q_o[P] += h / 6.0 * (k1p + 2.0 * k2p + 2.0 * k3p + k4p);
        q_o[N] += h / 6.0 * (k1n + 2.0 * k2n + 2.0 * k3n + k4n);
    endtask

    task update_voltages(input real t);
        for (int side = P; side <= N; side++)
            node_levels(side, q_x[side], q_o[side], t, v_x[side], v_o[side]);
    endtask

    // Hold x on vx, short the outputs and tie the SAFR's plates to them
    task hold_state(input real t);
        a_on_output = 1'b1;
        c_on_x = 1'b0;
        for (int side = P; side <= N; side++) begin
            v_x[side] = vx;
            v_o[side] = vcm;
            v_a[side] = vcm;
            v_b[side] = vcm;
            v_c[side] = vcm;
            v_l[side] = vcm;
            v_m[side] = vx;
            charge_from_voltages(side, t);
        end
    endtask

    // Share charge at every phase edge, openings before closings
    task phase_edge(input real t);
        real q_c, total, capacitance;
        update_voltages(t);
        for (int side = P; side <= N; side++) begin
            if (s1_was === 1'b1 && s1 === 1'b0) begin
                v_a[side] = v_o[side];
                q_o[side] -= c_a * v_o[side];
            end
            if (xfer_was === 1'b1 && xfer === 1'b0) begin
                v_c[side] = v_x[side];
                v_l[side] = vx;
                v_m[side] = v_x[side];
                q_x[side] -= c_ccl * (v_x[side] - vx) + (c_p + c_m) * v_x[side];
                q_x[side] += side == P ? q_inj_p : q_inj_n;
            end

            if (s1_was === 1'b0 && s1 === 1'b1)
                q_o[side] += c_a * v_a[side];
            if (xfer_was === 1'b0 && xfer === 1'b1) begin
                q_c = c_ccl * (v_c[side] - v_l[side]) + c_p * v_c[side] + c_m * v_m[side];
                v_l[side] = vx;
                q_x[side] += q_c;
            end
            if (chg_was === 1'b0 && chg === 1'b1) begin
                q_c = c_ccl * (v_c[side] - v_l[side]) + c_p * v_c[side];
                v_l[side] = vcm;
                v_m[side] = vx;
                total = c_b * v_b[side] + q_c + c_ccl * vcm;
                capacitance = c_b + c_ccl + c_p;
                if (s1b === 1'b1) begin
                    total += c_a * v_a[side];
                    capacitance += c_a;
                end
                v_b[side] = total / capacitance;
                v_c[side] = v_b[side];
                if (s1b === 1'b1)
                    v_a[side] = v_b[side];
            end
            if (s1b_was === 1'b0 && s1b === 1'b1) begin
                total = c_a * v_a[side] + c_b * v_b[side];
                capacitance = c_a + c_b;
                if (chg === 1'b1) begin
                    total += (c_ccl + c_p) * v_c[side];
                    capacitance += c_ccl + c_p;
                end
                v_a[side] = total / capacitance;
                v_b[side] = v_a[side];
                if (chg === 1'b1)
                    v_c[side] = v_a[side];
            end
        end

        if (s1_was === 1'b1 && s1 === 1'b0)
            a_on_output = 1'b0;
        if (s1_was === 1'b0 && s1 === 1'b1)
            a_on_output = 1'b1;
        if (xfer_was === 1'b1 && xfer === 1'b0)
            c_on_x = 1'b0;
        if (xfer_was === 1'b0 && xfer === 1'b1)
            c_on_x = 1'b1;

        // Keep v_x and v_o where charge conservation put them
        for (int side = P; side <= N; side++)
            node_levels(side, q_x[side], q_o[side], t, v_x[side], v_o[side]);
        if (xfer_was === 1'b0 && xfer === 1'b1)
            transfers++;
        if (hold === 1'b1)
            hold_state(t);
    endtask

    always @(s1 or s1b or chg or xfer or hold) begin
        now_s = $realtime * 1e-9;
        if (hold === 1'b1)
            hold_state(now_s);
        else
            phase_edge(now_s);
        s1_was = s1;
        s1b_was = s1b;
        chg_was = chg;
        xfer_was = xfer;
    end

    // Release reset between clock edges
    initial begin
        rst_n = 1'b0;
        #40000 rst_n = 1'b1;
    end

    always @(posedge ready) begin
        ready_s = $realtime * 1e-9;
        $display("crusa_model: ready at %.4f ms, %0d transfers", ready_s * 1e3, transfers);
    end

    task read_arguments;
        void'($value$plusargs("c_in=%f", c_in));
        void'($value$plusargs("c_f=%f", c_f));
        void'($value$plusargs("c_x=%f", c_x));
        void'($value$plusargs("c_xb=%f", c_xb));
        void'($value$plusargs("c_l=%f", c_l));
        void'($value$plusargs("c_a=%f", c_a));
        void'($value$plusargs("c_b=%f", c_b));
        void'($value$plusargs("c_ccl=%f", c_ccl));
        void'($value$plusargs("c_p=%f", c_p));
        void'($value$plusargs("c_m=%f", c_m));
        void'($value$plusargs("q_inj_p=%f", q_inj_p));
        void'($value$plusargs("q_inj_n=%f", q_inj_n));
        void'($value$plusargs("i_leak_p=%f", i_leak_p));
        void'($value$plusargs("i_leak_n=%f", i_leak_n));
        void'($value$plusargs("g_m=%f", g_m));
        void'($value$plusargs("g_o=%f", g_o));
        void'($value$plusargs("i_sat=%f", i_sat));
        void'($value$plusargs("g_cm=%f", g_cm));
        void'($value$plusargs("vcm=%f", vcm));
        void'($value$plusargs("vx=%f", vx));
        void'($value$plusargs("vin=%f", vin));
        void'($value$plusargs("test=%d", test));
        void'($value$plusargs("corner=%d", corner));
        void'($value$plusargs("step_s=%f", step_s));
        void'($value$plusargs("step_v=%f", step_v));
        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("tone_v=%f", tone_v));
        void'($value$plusargs("stop_s=%f", stop_s));
        void'($value$plusargs("record_from_s=%f", record_from_s));
        void'($value$plusargs("record_every=%d", record_every));
        void'($value$plusargs("steps_per_slot=%d", steps_per_slot));
        void'($value$plusargs("record=%s", record_file));
    endtask

    // Clock, reset and the analog steps between clock edges
    // The clock is toggled by the same loop that integrates, so every edge comes after the
    // step that ends on it and before the next one.
    initial begin
        int file, slots, step, report;
        real h_ns, h_s;

        read_arguments();
        if (steps_per_slot < 1 || record_every < 1 || stop_s <= 0.0) begin
            $display("crusa_model: error: bad run length or record spacing");
            $fatal(1);
        end
        if (corner < 0 || corner > 3) begin
            $display("crusa_model: error: corner setting %0d is not 0 to 3", corner);
            $fatal(1);
        end
        h_ns = SLOT_NS / steps_per_slot;
        h_s = h_ns * 1e-9;
        slots = $rtoi(stop_s / (SLOT_NS * 1e-9)) + 1;
        report = slots / 10;

        file = $fopen(record_file, "w");
        if (file == 0) begin
            $display("crusa_model: error: cannot write %s", record_file);
            $fatal(1);
        end
        $display("crusa_model: %s mode, corner setting %0d, %0d slots of %0d steps, record in %s",
                 test ? "test" : "normal", corner, slots, steps_per_slot, record_file);

        clk = 1'b1;
        test_pin = test != 0;
        corner_pins = corner[1:0];
        hold_state(0.0);
        step = 0;
        for (int slot = 0; slot < slots; slot++) begin
            for (int k = 0; k < steps_per_slot; k++) begin
                #(h_ns);
                now_s = $realtime * 1e-9;
                if (hold === 1'b1)
                    hold_state(now_s);
                else begin
                    advance(now_s - h_s, h_s);
                    q_x[P] -= i_leak_p * h_s;
                    q_x[N] -= i_leak_n * h_s;
                end
                update_voltages(now_s);
                step++;
                if (now_s >= record_from_s && step % record_every == 0)
                    $fwrite(file, "%.9e %.9e %.9e %.9e\n", now_s, v_o[P] - v_o[N],
                            (v_x[P] + v_x[N]) / 2.0 - vx, v_b[P] - v_b[N]);
                if (now_s - h_s < step_s && now_s >= step_s)
                    x_at_step_mv = 1e3 * ((v_x[P] + v_x[N]) / 2.0 - vx);
            end
            if (report > 0 && slot % report == 0 && slot > 0)
                $display("crusa_model: %.1f ms", now_s * 1e3);
            clk = !clk;
        end
        $fclose(file);

        $display("ready_s = %.6g", ready_s);
        $display("x_at_step_mv = %.4g", x_at_step_mv);
        $display("transfers = %0d", transfers);
        $finish;
    end

endmodule
