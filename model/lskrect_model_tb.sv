// Run of the model with the controller logic, printing the output, ripple, duty and start-up.
`timescale 1ns / 1ps

module lskrect_model_tb #(
    parameter real AMP    = 2.85,
    parameter real LOAD_A = 2.0e-3,
    parameter int  CODE   = 8
);

    logic short_out, clk, pwm, ready, ovp, late;
    logic p_off, n_force, pgood, dropout;

    lskrect_model #(.AMP(AMP), .LOAD_A(LOAD_A), .CODE(CODE)) dut (
        .short_out(short_out), .clk(clk), .pwm(pwm), .ready(ready), .ovp(ovp)
    );

    lskrect_ctrl ctrl (
        .clk(clk), .pwm(pwm), .ready(ready), .ovp(ovp), .late(late),
        .short_out(short_out), .p_off(p_off), .n_force(n_force), .pgood(pgood), .dropout(dropout)
    );

    assign #5 late = short_out;  // analog non-overlap delay

    // RUN LENGTH
    // Output read over from_us to stop_us, its ripple over the last ripple_us of that. Start-up
    // settles where the 1 us means, in 0.5 us steps, last leave 20 mV of the mean of the final 10 us.
    localparam int MAX_BLOCKS = 4000;  // 0.5 us blocks, 2 ms
    real stop_us, from_us, ripple_us, block_sum [0:MAX_BLOCKS-1];
    int  block_count [0:MAX_BLOCKS-1];
    real sum_vout, sum_vea, sum_short, sum_latch, sum_power_out, samples, vmax, vmin;
    real e_in_from, ready_us;

    initial begin
        if (!$value$plusargs("stop_us=%f", stop_us))
            stop_us = 300;
        if (!$value$plusargs("from_us=%f", from_us))
            from_us = stop_us / 2;
        if (!$value$plusargs("ripple_us=%f", ripple_us))
            ripple_us = stop_us - from_us;
        if (stop_us * 2 > MAX_BLOCKS || from_us >= stop_us || stop_us - 10 < 0)
            $fatal(1, "lskrect_model_tb: bad window %f to %f us", from_us, stop_us);
        if (ripple_us <= 0 || ripple_us > stop_us - from_us)
            $fatal(1, "lskrect_model_tb: ripple window of %f us outside the window", ripple_us);
        for (int k = 0; k < MAX_BLOCKS; k++) begin
            block_sum[k] = 0;
            block_count[k] = 0;
        end
        sum_vout = 0;
        sum_vea = 0;
        sum_short = 0;
        sum_latch = 0;
        sum_power_out = 0;
        samples = 0;
        vmax = -1;
        vmin = 10;
        ready_us = -1;
        #(from_us * 1000) e_in_from = dut.e_in;
    end

    always @(posedge ready)
        if (ready_us < 0)
            ready_us = $realtime / 1000;

    // SAMPLES
    // Taken a step of the model late, so each sees that step's update.
    initial begin
        #(dut.STEP_NS / 2);
        forever begin
            real t_us;
            int block;
            t_us = $realtime / 1000;
            block = int'($floor(t_us * 2));
            if (block < MAX_BLOCKS) begin
                block_sum[block] += dut.vout;
                block_count[block]++;
            end
            if (t_us >= from_us) begin
                sum_vout += dut.vout;
                sum_vea += dut.vea;
                sum_short += short_out;
                sum_latch += ctrl.stopped;
                sum_power_out += dut.vout * dut.load_a;
                samples += 1;
            end
            if (t_us >= stop_us - ripple_us) begin
                if (dut.vout > vmax)
                    vmax = dut.vout;
                if (dut.vout < vmin)
                    vmin = dut.vout;
            end
            #(dut.STEP_NS);
        end
    end

    // FIGURES
    initial begin
        real final_v, window, settle_us, step_s, pce;
        int last, k;
        #(stop_us * 1000);
        if (samples < 1)
            $fatal(1, "lskrect_model_tb: no samples in the window");
        last = int'(stop_us * 2);
        final_v = 0;
        for (k = last - 20; k < last; k++)
            final_v += block_sum[k] / block_count[k];
        final_v /= 20;
        settle_us = 0;
        for (k = 0; k + 1 < last; k++) begin
            window = (block_sum[k] / block_count[k] + block_sum[k + 1] / block_count[k + 1]) / 2;
            if (window > final_v + 0.02 || window < final_v - 0.02)
                settle_us = (k + 2) * 0.5;
        end
        step_s = dut.STEP_NS * 1e-9;
        pce = dut.e_in > e_in_from ? 100 * sum_power_out * step_s / (dut.e_in - e_in_from) : -1;
        $display("vout_v = %.6f", sum_vout / samples);
        $display("ripple_mv = %.3f", 1000 * (vmax - vmin));
        $display("duty_pct = %.3f", 100 * sum_short / samples);
        $display("off_duty_pct = %.3f", 100 * sum_latch / samples);
        $display("vea_v = %.5f", sum_vea / samples);
        $display("pce_pct = %.3f", pce);
        $display("settle_us = %.1f", settle_us);
        $display("final_v = %.6f", final_v);
        $display("ready_us = %.3f", ready_us);
        $finish;
    end

endmodule
