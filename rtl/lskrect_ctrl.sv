// Controller logic of the regulating rectifier: PWM latch, hold and overvoltage gating, dropout monitor.
module lskrect_ctrl (
    input  logic clk,       // sawtooth reset pulse, high while the ramp is dumped
    input  logic pwm,       // ramp above vea
    input  logic ready,     // reference valid, active-high release of the hold
    input  logic ovp,       // output overvoltage
    input  logic late,      // short delayed by the analog non-overlap block
    output logic short_out,
    output logic p_off,
    output logic n_force,
    output logic pgood,
    output logic dropout
);

    // PWM LATCH
    // The period starts at the falling edge of clk, once the ramp sits at its floor. A ramp still
    // above vea there skips the period. The ramp crossing vea sets the short asynchronously, and
    // the set is gated by ready so that it never meets the hold's reset. The gated set is the
    // event, so that a release of ready with pwm high sets the short in simulation as the cell does.
    logic stopped;
    logic set_short;

    assign set_short = pwm & ready;

    always_ff @(negedge clk or negedge ready or posedge set_short) begin
        if (!ready)
            stopped <= 1'b0;
        else if (set_short)
            stopped <= 1'b1;
        else
            stopped <= 1'b0;
    end

    assign short_out = stopped | ovp;

    // NON-OVERLAP
    // p_off leads and trails the short by the delay, n_force lies inside it.
    assign p_off   = short_out | late;
    assign n_force = short_out & late;

    // DROPOUT MONITOR
    // short_out is sampled where a period ends: a period that had a short still holds it there.
    logic [3:0] quiet_periods;

    always_ff @(negedge clk or negedge ready) begin
        if (!ready) begin
            quiet_periods <= '0;
            dropout       <= 1'b0;
        end else if (short_out) begin
            quiet_periods <= '0;
            dropout       <= 1'b0;
        end else if (quiet_periods == 4'd15) begin
            dropout       <= 1'b1;
        end else begin
            quiet_periods <= quiet_periods + 4'd1;
        end
    end

    assign pgood = ready;

endmodule
