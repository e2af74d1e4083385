// Self-checking run of the controller logic on the real-number model.
`timescale 1ns / 1ps

module ctrl_tb;

    localparam real START_AMP = 2.4;
    localparam real START_LOAD = 1.0e-3;
    localparam real LATE_NS = 5.0;          // analog non-overlap delay
    localparam real SLACK_NS = 2.0;         // gate delays of a netlist run
    localparam real EDGE_NS = 10.0;         // clk edge to the logic's response
    localparam real VOUT_TARGET = 1.80;
    localparam real VOUT_WINDOW = 0.060;
    localparam real DUTY_LOW = 5.0;
    localparam real DUTY_HIGH = 95.0;
    localparam int  QUIET_LIMIT = 16;       // periods with no short before dropout
    localparam int  WAIT_PERIODS = 200;
    localparam real STOP_US = 400;          // model time at which the run is abandoned

    logic short_out, clk, pwm, ready, ovp, late;
    logic p_off, n_force, pgood, dropout;

    lskrect_model #(.AMP(START_AMP), .LOAD_A(START_LOAD),
        .FIGURES("tests/cases/model_figures_tt.txt")  // from the project root
    ) dut (
        .short_out(short_out), .clk(clk), .pwm(pwm), .ready(ready), .ovp(ovp)
    );

    lskrect_ctrl ctrl (
        .clk(clk), .pwm(pwm), .ready(ready), .ovp(ovp), .late(late),
        .short_out(short_out), .p_off(p_off), .n_force(n_force), .pgood(pgood), .dropout(dropout)
    );

    assign #(LATE_NS) late = short_out;

    // FAILURE KINDS
    localparam int UNKNOWN = 0, HOLD_SHORT = 1, HOLD_DROPOUT = 2, PGOOD = 3, OVERLAP = 4,
                   NFORCE_LEAD = 5, NFORCE_TRAIL = 6, READY_LATE = 7, VOUT_MEAN = 8, DUTY = 9,
                   PERIOD_START = 10, NO_SKIP = 11, OVP_SHORT = 12, OVP_MISSING = 13,
                   OVP_STUCK = 14, DROPOUT_COUNT = 15, DROPOUT_MISSING = 16, DROPOUT_SHORT = 17,
                   DROPOUT_CLEAR = 18, RESET = 19, KINDS = 20;

    int    misses [KINDS];
    string first_note [KINDS];
    real   first_us [KINDS];

    task automatic fail(input int kind, input string note);
        if (misses[kind] == 0) begin
            first_note[kind] = note;
            first_us[kind] = $realtime / 1000;
        end
        misses[kind]++;
    endtask

    // RECORDS
    real last_clk_fall, last_ovp_fall;
    logic short_before, conducted, shorted, started;
    int  quiet_periods, periods, skipped;
    bit  window_open;
    real sum_vout, sum_short, samples;

    initial begin
        for (int kind = 0; kind < KINDS; kind++) begin
            misses[kind] = 0;
            first_note[kind] = "";
        end
        last_clk_fall = -1e9;
        last_ovp_fall = -1e9;
        short_before = 1'b0;
        conducted = 1'b0;
        shorted = 1'b0;
        started = 1'b0;
        quiet_periods = 0;
        periods = 0;
        skipped = 0;
        window_open = 1'b0;
        sum_vout = 0;
        sum_short = 0;
        samples = 0;
    end

    // SAMPLES
    // Taken half a model step late, so that each sees its step settled. The model drives ready
    // low from time zero, which the logic sees as no edge, so unknown outputs are counted from the
    // second falling clk edge on. The reduction stands in for $isunknown, which Icarus 13 gets
    // wrong on a concatenation.
    initial begin
        #(dut.STEP_NS / 2);
        forever begin
            if (started && (^{short_out, p_off, n_force, pgood, dropout}) === 1'bx)
                fail(UNKNOWN, $sformatf("outputs %b", {short_out, p_off, n_force, pgood, dropout}));
            if (!ready && !ovp && short_out)
                fail(HOLD_SHORT, "short_out high while ready is low");
            if (!ready && dropout)
                fail(HOLD_DROPOUT, "dropout high while ready is low");
            if (pgood !== ready)
                fail(PGOOD, $sformatf("pgood %b, ready %b", pgood, ready));
            if (n_force && !p_off)
                fail(OVERLAP, "n_force high while p_off is low");
            if (ovp && !short_out)
                fail(OVP_SHORT, "short_out low while ovp is high");
            if (!short_out)
                conducted = 1'b1;
            else
                shorted = 1'b1;
            if (window_open) begin
                sum_vout += dut.vout;
                sum_short += short_out;
                samples += 1;
            end
            short_before = short_out;
            #(dut.STEP_NS);
        end
    end

    // NON-OVERLAP EDGES
    // n_force must rise once p_off has been high for most of the delay, and p_off must fall once
    // n_force has been low as long. The edges are compared with delayed copies rather than with
    // edge times, because two edges in one time step run in no fixed order.
    logic p_off_before, n_force_before;

    assign #(LATE_NS - SLACK_NS) p_off_before = p_off;
    assign #(LATE_NS - SLACK_NS) n_force_before = n_force;

    always @(posedge n_force)
        if (p_off_before !== 1'b1)
            fail(NFORCE_LEAD, "n_force rose within the non-overlap delay of p_off");

    always @(negedge p_off)
        if (n_force_before !== 1'b0 || n_force !== 1'b0)
            fail(NFORCE_TRAIL, "p_off fell within the non-overlap delay of n_force");

    // PERIOD START
    // Conduction starts only at a falling clk edge, apart from the release of ovp and the hold.
    always @(negedge ovp)
        last_ovp_fall = $realtime;

    always @(negedge short_out)
        if (ready && $realtime - last_clk_fall > EDGE_NS && $realtime - last_ovp_fall > EDGE_NS)
            fail(PERIOD_START, $sformatf("conduction started %.1f ns after the clk edge",
                $realtime - last_clk_fall));

    // PERIODS AND DROPOUT COUNT
    // The short is read just before the edge, as the monitor reads it. dropout is compared with
    // the count kept here once the logic has had time to respond.
    always @(negedge ready)
        quiet_periods = 0;

    always @(negedge clk) begin
        if (last_clk_fall > 0)
            started = 1'b1;
        last_clk_fall = $realtime;
        if (ready) begin
            quiet_periods = short_before ? 0 : quiet_periods + 1;
            if (window_open) begin
                periods++;
                if (!conducted)
                    skipped++;
            end
        end
        conducted = 1'b0;
        #(EDGE_NS);
        if (ready && dropout !== (quiet_periods >= QUIET_LIMIT))
            fail(DROPOUT_COUNT, $sformatf("dropout %b after %0d periods with no short",
                dropout, quiet_periods));
    end

    // WINDOWS
    task automatic open_window();
        sum_vout = 0;
        sum_short = 0;
        samples = 0;
        periods = 0;
        skipped = 0;
        window_open = 1'b1;
    endtask

    task automatic close_window(input string name, input bit check_duty);
        real vout_mean, duty;
        window_open = 1'b0;
        if (samples < 1)
            $fatal(1, "ctrl_tb: no samples in the %s window", name);
        vout_mean = sum_vout / samples;
        duty = 100 * sum_short / samples;
        $display("%s: vout %.4f V, short duty %.1f %%, %0d of %0d periods skipped",
            name, vout_mean, duty, skipped, periods);
        if (vout_mean < VOUT_TARGET - VOUT_WINDOW || vout_mean > VOUT_TARGET + VOUT_WINDOW)
            fail(VOUT_MEAN, $sformatf("%s: vout mean %.4f V", name, vout_mean));
        if (check_duty && (duty < DUTY_LOW || duty > DUTY_HIGH))
            fail(DUTY, $sformatf("%s: short duty %.1f %%", name, duty));
    endtask

    // READY BOUND
    // The hold keeps the bridge in full conduction, so vout charges the output capacitor with at
    // least the least net current between 0 V and the ready level. The ready comparator sees
    // div_ratio_hi * vout against vref, which stops at 0.9 V, and adds its delay. One saw period
    // is allowed for the conduction share the model averages over a period.
    function automatic real ready_bound_us();
        real v_ready, v, net, least;
        if (dut.div_ratio_hi >= 0.5)
            $fatal(1, "ctrl_tb: div_ratio_hi %f leaves no ready level", dut.div_ratio_hi);
        v_ready = (dut.VREF_MAX + dut.rdy_offset_v) / dut.div_ratio_hi;
        if (v_ready < dut.por_rise_v)
            v_ready = dut.por_rise_v;
        least = 1;
        for (int k = 0; k <= 400; k++) begin
            v = v_ready * k / 400;
            net = dut.lookup(dut.CURRENT, START_AMP, v) - dut.lookup(dut.DRIVE, START_AMP, v)
                - dut.controller_a * v / 1.8 - START_LOAD;
            if (net < least)
                least = net;
        end
        if (least <= 0)
            $fatal(1, "ctrl_tb: the bridge cannot charge the output at %.2f V", START_AMP);
        return 1e6 * (dut.COUT * v_ready / least + dut.rdy_delay_s + dut.saw_period_s);
    endfunction

    // AMPLIFIER STEP
    // The model's comparator leaves pwm high for good when the ramp meets vea within the comparator
    // delay of the dump, which holds the short on. vea is stepped across that band instead of
    // slewing through it, with Cp and Cz shifted alike so that vfb and the current in Rz hold.
    task automatic step_amplifier(input real target);
        real shift;
        shift = target - dut.vea;
        dut.vea = target;
        dut.vcp += shift;
        dut.vcz += shift;
    endtask

    // RUN
    // Changes fall half a model step after the whole nanosecond, between two model steps.
    real bound_us, ready_us, start_us, dropout_us;
    int  found, quiet_at_dropout, total;

    initial begin
        #(STOP_US * 1000);
        $fatal(1, "ctrl_tb: run not finished at %.0f us", STOP_US);
    end

    task automatic at_us(input real time_us);
        if (time_us * 1000 + dut.STEP_NS / 2 < $realtime)
            $fatal(1, "ctrl_tb: schedule behind at %.3f us", $realtime / 1000);
        #(time_us * 1000 + dut.STEP_NS / 2 - $realtime);
    endtask

    task automatic between_steps();
        real phase;
        phase = $realtime - dut.STEP_NS * $floor($realtime / dut.STEP_NS);
        #((phase <= dut.STEP_NS / 2 ? 0 : dut.STEP_NS) + dut.STEP_NS / 2 - phase);
    endtask

    // The model holds its bridge at the lowest table amplitude below 2.4 V, so the amplitude falls
    // to 2.4 V under a 6 mA load, which that amplitude cannot carry at 1.8 V.
    task automatic enter_dropout();
        between_steps();
        dut.amp = 2.4;
        dut.load_a = 6.0e-3;
        step_amplifier(dut.saw_top_v + 0.1);
        for (int k = 0; k < WAIT_PERIODS && !dropout; k++) begin
            @(negedge clk);
            #(EDGE_NS);
        end
    endtask

    initial begin
        // START-UP
        // 2.4 V and 1 mA from 0 V
        at_us(0);
        bound_us = ready_bound_us();
        while (!ready && $realtime < bound_us * 1000)
            #(dut.STEP_NS);
        ready_us = $realtime / 1000;
        if (!ready)
            fail(READY_LATE, $sformatf("ready still low at %.1f us", bound_us));
        $display("start-up: ready at %.2f us, bound %.2f us", ready_us, bound_us);

        // REGULATION
        // The loop takes about 40 us to settle after a step.
        at_us(35);
        dut.amp = 2.85;
        dut.load_a = 2.0e-3;
        at_us(75);
        open_window();
        at_us(90);
        close_window("2.85 V, 2 mA", 1);
        dut.load_a = 0.5e-3;
        at_us(130);
        open_window();
        at_us(145);
        close_window("2.85 V, 0.5 mA", 1);
        dut.load_a = 5.0e-3;
        at_us(185);
        open_window();
        at_us(200);
        close_window("2.85 V, 5 mA", 1);

        // PULSE SKIPPING
        dut.amp = 3.3;
        dut.load_a = 0;
        at_us(205);
        open_window();
        at_us(220);
        window_open = 1'b0;
        $display("3.3 V, no load: %0d of %0d periods skipped", skipped, periods);
        if (skipped == 0)
            fail(NO_SKIP, $sformatf("no period skipped out of %0d at no load", periods));

        // OVERVOLTAGE
        // vout is pushed to 2.0 V, above the ovp level, and discharges through the load.
        dut.amp = 2.85;
        dut.load_a = 2.0e-3;
        at_us(225);
        dut.vout = 2.0;
        for (int k = 0; k < 1000 && !ovp; k++)
            #(dut.STEP_NS);
        if (!ovp)
            fail(OVP_MISSING, "ovp low 1 us after vout was set to 2.0 V");
        start_us = $realtime / 1000;
        for (int k = 0; k < 20 && ovp; k++)
            @(negedge clk);
        if (ovp)
            fail(OVP_STUCK, "ovp still high 20 periods after it asserted");
        $display("overvoltage: ovp high for %.2f us", $realtime / 1000 - start_us);

        // DROPOUT
        at_us(240);
        enter_dropout();
        quiet_at_dropout = quiet_periods;
        dropout_us = $realtime / 1000;
        if (!dropout)
            fail(DROPOUT_MISSING, $sformatf("no dropout %0d periods after the amplitude fell",
                WAIT_PERIODS));
        else if (quiet_at_dropout != QUIET_LIMIT)
            fail(DROPOUT_COUNT, $sformatf("dropout rose after %0d periods with no short",
                quiet_at_dropout));
        $display("dropout: asserted at %.2f us after %0d periods with no short",
            dropout_us, quiet_at_dropout);
        shorted = 1'b0;
        repeat (3) @(negedge clk);
        if (shorted || !dropout)
            fail(DROPOUT_SHORT, "a short or a release of dropout with the amplitude low");

        between_steps();
        dut.amp = 2.85;
        dut.load_a = 2.0e-3;
        step_amplifier((dut.saw_floor_v + dut.saw_top_v) / 2);
        found = 0;
        for (int k = 0; k < WAIT_PERIODS && !found; k++) begin
            @(negedge clk);
            found = short_before;
            #(EDGE_NS);
        end
        if (!found || dropout)
            fail(DROPOUT_CLEAR, $sformatf("dropout %b at the end of the first period with a short",
                dropout));
        else
            $display("dropout: cleared at %.2f us", $realtime / 1000);

        // RESET
        // Dropout again, then vout is pulled below the power-on fall level to drop ready.
        enter_dropout();
        if (!dropout)
            fail(DROPOUT_MISSING, "no dropout on the second fall of the amplitude");
        repeat (3) @(negedge clk);
        between_steps();
        dut.vout = 1.0;
        dut.amp = 2.85;
        dut.load_a = 2.0e-3;
        #(dut.STEP_NS);
        if (ready || dropout || short_out)
            fail(RESET, $sformatf("ready %b, dropout %b, short_out %b after vout fell to 1.0 V",
                ready, dropout, short_out));
        start_us = $realtime / 1000;
        for (int k = 0; k < WAIT_PERIODS && !ready; k++)
            @(negedge clk);
        if (!ready)
            fail(RESET, "ready did not return");
        $display("reset: ready low for %.2f us", $realtime / 1000 - start_us);
        repeat (20) @(negedge clk);

        // RESULT
        total = 0;
        for (int kind = 0; kind < KINDS; kind++)
            if (misses[kind] > 0) begin
                $display("FAIL %s (%0d times, first at %.3f us)", first_note[kind], misses[kind],
                    first_us[kind]);
                total += misses[kind];
            end
        $display("failures = %0d", total);
        $finish;
    end

endmodule
