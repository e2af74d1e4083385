// Reset test of the controller logic: no output stays unknown once ready has been low.
`timescale 1ns / 1ps

module reset_tb;

    // CASES
    // One controller for each value of clk and pwm (0, 1, X) and of ovp and late (0, 1) during the
    // reset, so that every one starts from the unknown state of power-up. clk and pwm may be
    // unknown while ready is low, because the saw and the comparator are still starting. ovp and
    // late reach the outputs through gates alone, so they must be known.
    localparam int CASES = 36;
    localparam int OUTPUTS = 5;
    localparam time PERIOD = 1000;

    logic [CASES-1:0] clk, pwm, ovp, late;
    logic ready;
    wire [OUTPUTS-1:0] outputs [CASES];
    int unknowns = 0;

    function automatic logic level(int code);
        return code == 0 ? 1'b0 : code == 1 ? 1'b1 : 1'bx;
    endfunction

    for (genvar index = 0; index < CASES; index++) begin : controllers
        lskrect_ctrl dut (
            .clk(clk[index]), .pwm(pwm[index]), .ready(ready), .ovp(ovp[index]), .late(late[index]),
            .short_out(outputs[index][4]), .p_off(outputs[index][3]), .n_force(outputs[index][2]),
            .pgood(outputs[index][1]), .dropout(outputs[index][0])
        );
    end

    task automatic count(string phase);
        for (int index = 0; index < CASES; index++) begin
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
                logic value;
                value = outputs[index][bit_index];
                if (value !== 1'b0 && value !== 1'b1) begin
                    unknowns++;
                    $display("%s: case %0d output %0d is %b", phase, index, bit_index, value);
                end
            end
        end
    endtask

    initial begin
        // POWER-UP
        ready = 1'bx;
        clk = 'x;
        pwm = 'x;
        ovp = 'x;
        late = 'x;
        #50;

        // RESET
        ready = 1'b0;
        for (int index = 0; index < CASES; index++) begin
            clk[index] = level(index % 3);
            pwm[index] = level(index / 3 % 3);
            ovp[index] = level(index / 9 % 2);
            late[index] = level(index / 18 % 2);
        end
        #200;
        count("in reset");

        // RELEASE
        // The inputs that were unknown settle low first, as the saw and the comparator do.
        for (int index = 0; index < CASES; index++) begin
            if ($isunknown(clk[index])) clk[index] = 1'b0;
            if ($isunknown(pwm[index])) pwm[index] = 1'b0;
        end
        #100;
        ready = 1'b1;
        #100;
        count("after release");

        // CLOCKED
        // Twenty periods with no short reach the dropout count and its saturation.
        ovp = '0;
        late = '0;
        pwm = '0;
        repeat (20) begin
            clk = '1;
            #35;
            clk = '0;
            #(PERIOD - 35);
        end
        count("after 20 periods");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
