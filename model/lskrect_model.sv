// Real-number model of the analog part of the regulating rectifier, figures from its block runs.
`timescale 1ns / 1ps

module lskrect_model #(
    parameter real   AMP      = 2.85,                // loaded secondary peak (V)
    parameter real   LOAD_A   = 2.0e-3,
    parameter int    CODE     = 8,
    parameter string FIGURES  = "model_figures.txt", // from bench/model.tcl, or +figures=PATH
    parameter real   STEP_NS  = 1.0,
    parameter real   VOUT_START = 0.0
) (
    input  logic short_out,
    output logic clk,
    output logic pwm,
    output logic ready,
    output logic ovp
);

    // FIXED BY DESIGN
    localparam real COUT       = 100e-9;  // output capacitor outside the macro
    localparam real VREF_MAX   = 0.90;    // bench reference, min(vout_peak / 2, 0.90 V)
    localparam real PRESET_TAP = 2.0 / 7; // ea preset divider, tap 2/7 of the way from vea to vdd
    localparam real CZ_HALF    = 0.50;    // plate side of Cz held at 0.50 vdd until ready
    localparam real CZ_MID     = 0.352;   // fixed end of the integrator clamp, share of vdd under load
    localparam real CZ_REPLICA = 0.056;   // ramp floor's replica above the floor (DC run at tt)
    localparam real OVP_ON_S   = 0.5e-6;  // ovp is enabled this long after ready
    localparam real SINK_KNEE  = 0.1;     // load gives way below 0.1 V, as in the start-up bench
    localparam real PI         = 3.14159265358979;
    localparam int  MAX_AMPS   = 4;
    localparam int  MAX_LEVELS = 16;
    localparam int  MAX_SHARES = 8;

    // STATE
    real vout, vea, saw, amp, load_a;
    real vref, vpeak, vfb, vcp, vcz, tap;
    real i_bridge, i_drive, i_controller, p_in, e_in;
    logic por_ok, cmp_rdy, rdy_raw, above;
    real t_clock, t_period, t_conducting, share, t_cross, t_ready;

    // BLOCK FIGURES
    real controller_a;
    real saw_period_s, saw_pulse_s, saw_floor_v, saw_top_v, cmp_delay_s;
    real ea_offset_v, ea_rest_v, ea_gain, ea_gbw_hz;
    real rz_ohm, cz_f, cp_f;
    real div_ratio_code [0:15];
    real div_ratio_hi, div_ratio_lo, div_rth_ohm;
    real por_rise_v, por_fall_v, rdy_offset_v, rdy_delay_s;
    int  amp_count, level_count;
    real amp_at [0:MAX_AMPS-1];
    real level_at [0:MAX_LEVELS-1];
    real bridge_a [0:MAX_AMPS-1][0:MAX_LEVELS-1];
    real bridge_w [0:MAX_AMPS-1][0:MAX_LEVELS-1];
    real drive_a [0:MAX_AMPS-1][0:MAX_LEVELS-1];
    real short_a [0:MAX_AMPS-1];
    real short_w [0:MAX_AMPS-1];
    real short_drive_a [0:MAX_AMPS-1];
    int  share_count;
    real share_at [0:MAX_SHARES-1];
    real gain_a [0:MAX_AMPS-1][0:MAX_SHARES-1];
    real gain_w [0:MAX_AMPS-1][0:MAX_SHARES-1];

    real div_ratio, ramp_slope, wu, wp;
    int  seen;

    // FIGURES FILE
    // Table entries are named BASE_I or BASE_I_J with decimal indices.
    function automatic int trailing_index(input string name);
        int k;
        k = name.len() - 1;
        while (k > 0 && name[k] >= "0" && name[k] <= "9")
            k--;
        return k < name.len() - 1 && name[k] == "_" ? k : -1;
    endfunction

    task automatic store(input string name, input real value);
        string base, digits, key;
        int cut, indices [0:1], count;
        base = name;
        count = 0;
        cut = trailing_index(base);
        while (cut > 0 && count < 2) begin
            digits = base.substr(cut + 1, base.len() - 1);
            indices[1] = indices[0];
            indices[0] = digits.atoi();
            base = base.substr(0, cut - 1);
            count++;
            cut = trailing_index(base);
        end
        if (count == 2 && (indices[0] >= MAX_AMPS || indices[1] >= MAX_LEVELS)
                || count == 1 && indices[0] >= MAX_LEVELS)
            $fatal(1, "lskrect_model: index out of range in %s", name);
        key = $sformatf("%s/%0d", base, count);
        if (key == "div_ratio/1") div_ratio_code[indices[0]] = value;
        else if (key == "bridge_a/2") bridge_a[indices[0]][indices[1]] = value;
        else if (key == "bridge_w/2") bridge_w[indices[0]][indices[1]] = value;
        else if (key == "drive_a/2") drive_a[indices[0]][indices[1]] = value;
        else if (key == "gain_a/2") gain_a[indices[0]][indices[1]] = value;
        else if (key == "gain_w/2") gain_w[indices[0]][indices[1]] = value;
        else if (key == "short_a/1") short_a[indices[0]] = value;
        else if (key == "short_w/1") short_w[indices[0]] = value;
        else if (key == "short_drive_a/1") short_drive_a[indices[0]] = value;
        else if (key == "amp/1") amp_at[indices[0]] = value;
        else if (key == "level/1") level_at[indices[0]] = value;
        else if (key == "share/1") share_at[indices[0]] = value;
        else if (key == "controller_a/0") controller_a = value;
        else if (key == "saw_period_s/0") saw_period_s = value;
        else if (key == "saw_pulse_s/0") saw_pulse_s = value;
        else if (key == "saw_floor_v/0") saw_floor_v = value;
        else if (key == "saw_top_v/0") saw_top_v = value;
        else if (key == "cmp_delay_s/0") cmp_delay_s = value;
        else if (key == "ea_offset_v/0") ea_offset_v = value;
        else if (key == "ea_rest_v/0") ea_rest_v = value;
        else if (key == "ea_gain/0") ea_gain = value;
        else if (key == "ea_gbw_hz/0") ea_gbw_hz = value;
        else if (key == "rz_ohm/0") rz_ohm = value;
        else if (key == "cz_f/0") cz_f = value;
        else if (key == "cp_f/0") cp_f = value;
        else if (key == "div_ratio_hi/0") div_ratio_hi = value;
        else if (key == "div_ratio_lo/0") div_ratio_lo = value;
        else if (key == "div_rth_ohm/0") div_rth_ohm = value;
        else if (key == "por_rise_v/0") por_rise_v = value;
        else if (key == "por_fall_v/0") por_fall_v = value;
        else if (key == "rdy_offset_v/0") rdy_offset_v = value;
        else if (key == "rdy_delay_s/0") rdy_delay_s = value;
        else if (key == "amp_count/0") amp_count = int'(value);
        else if (key == "level_count/0") level_count = int'(value);
        else if (key == "share_count/0") share_count = int'(value);
    endtask

    task automatic read_figures();
        string path, name;
        real value;
        int fd, count;
        if (!$value$plusargs("figures=%s", path))
            path = FIGURES;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "lskrect_model: cannot open %s", path);
        seen = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s = %f\n", name, value);
            if (count == -1)
                break;
            if (count != 2)
                $fatal(1, "lskrect_model: unparsed line in %s after %0d figures", path, seen);
            seen++;
            store(name, value);
        end
        $fclose(fd);
        if (amp_count < 1 || amp_count > MAX_AMPS || level_count < 2 || level_count > MAX_LEVELS
                || share_count < 1 || share_count > MAX_SHARES
                || saw_period_s <= 0 || ea_gbw_hz <= 0 || rz_ohm <= 0 || cz_f <= 0 || cp_f <= 0
                || div_rth_ohm <= 0 || CODE < 0 || CODE > 15 || div_ratio_code[CODE] <= 0)
            $fatal(1, "lskrect_model: %s lacks figures (%0d read)", path, seen);
    endtask

    // TABLE
    // Linear in the output level, then in the amplitude, held at the ends of both.
    localparam int CURRENT = 0, POWER = 1, DRIVE = 2;
    localparam int SHORT_CURRENT = 0, SHORT_POWER = 1, SHORT_DRIVE = 2;

    function automatic real grid(input int which, input int i, input int j);
        case (which)
            CURRENT: return bridge_a[i][j];
            POWER:   return bridge_w[i][j];
            default: return drive_a[i][j];
        endcase
    endfunction

    function automatic real per_amp(input int which, input int i);
        case (which)
            SHORT_CURRENT: return short_a[i];
            SHORT_POWER:   return short_w[i];
            default:       return short_drive_a[i];
        endcase
    endfunction

    function automatic int amp_index(input real a);
        int i;
        if (amp_count == 1)
            return 0;
        for (i = 0; i < amp_count - 2; i++)
            if (a < amp_at[i + 1])
                return i;
        return amp_count - 2;
    endfunction

    function automatic real amp_share(input real a, input int i);
        real fraction;
        fraction = (a - amp_at[i]) / (amp_at[i + 1] - amp_at[i]);
        return fraction < 0 ? 0 : fraction > 1 ? 1 : fraction;
    endfunction

    function automatic real along_levels(input int which, input int i, input real v);
        int j;
        if (v <= level_at[0])
            return grid(which, i, 0);
        for (j = 0; j < level_count - 1; j++)
            if (v < level_at[j + 1])
                return grid(which, i, j) + (v - level_at[j]) / (level_at[j + 1] - level_at[j])
                    * (grid(which, i, j + 1) - grid(which, i, j));
        return grid(which, i, level_count - 1);
    endfunction

    function automatic real lookup(input int which, input real a, input real v);
        real low;
        int i;
        i = amp_index(a);
        low = along_levels(which, i, v);
        if (amp_count == 1)
            return low;
        return low + amp_share(a, i) * (along_levels(which, i + 1, v) - low);
    endfunction

    // PWM factor of a conduction share, 1 at full conduction, held below the lowest share
    function automatic real along_shares(input int which, input int i, input real d);
        int k;
        real here, next, at_next;
        if (d <= share_at[0])
            return which == CURRENT ? gain_a[i][0] : gain_w[i][0];
        for (k = 0; k < share_count; k++) begin
            here = which == CURRENT ? gain_a[i][k] : gain_w[i][k];
            next = k + 1 < share_count ? (which == CURRENT ? gain_a[i][k + 1] : gain_w[i][k + 1]) : 1.0;
            at_next = k + 1 < share_count ? share_at[k + 1] : 1.0;
            if (d < at_next)
                return here + (d - share_at[k]) / (at_next - share_at[k]) * (next - here);
        end
        return 1.0;
    endfunction

    function automatic real factor(input int which, input real a, input real d);
        real low;
        int i;
        i = amp_index(a);
        low = along_shares(which, i, d);
        if (amp_count == 1)
            return low;
        return low + amp_share(a, i) * (along_shares(which, i + 1, d) - low);
    endfunction

    function automatic real near_amp(input int which, input real a);
        int i;
        i = amp_index(a);
        if (amp_count == 1)
            return per_amp(which, 0);
        return per_amp(which, i) + amp_share(a, i) * (per_amp(which, i + 1) - per_amp(which, i));
    endfunction

    function automatic real clamp(input real x, input real low, input real high);
        return x < low ? low : x > high ? high : x;
    endfunction

    // Cz while ready is low: the integrator side midway between the ramp floor's replica and
    // CZ_MID of vdd, the plate side at half of vdd.
    function automatic real hold_vcz(input real v);
        return 0.5 * (saw_floor_v + CZ_REPLICA + CZ_MID * v) - CZ_HALF * v;
    endfunction

    // START
    initial begin
        read_figures();
        amp = AMP;
        load_a = LOAD_A;
        div_ratio = div_ratio_code[CODE];
        ramp_slope = (saw_top_v - saw_floor_v) / (saw_period_s - saw_pulse_s);
        wu = 2 * PI * ea_gbw_hz;
        wp = wu / ea_gain;
        vout = VOUT_START;
        vpeak = VOUT_START;
        vref = 0;
        vfb = div_ratio * vout;
        vea = 0;
        vcp = 0;
        vcz = hold_vcz(vout);
        saw = saw_floor_v;
        tap = 0;
        e_in = 0;
        p_in = 0;
        t_clock = 0;
        t_period = 0;
        t_cross = 0;
        t_conducting = 0;
        share = 1.0;
        clk = 1'b0;
        pwm = 1'b0;
        ready = 1'b0;
        ovp = 1'b0;
        t_ready = 0;
        por_ok = 1'b0;
        cmp_rdy = 1'b0;
        rdy_raw = 1'b0;
        above = 1'b0;
    end

    // TIME STEP
    always #(STEP_NS) begin : step
        real dt, now, i_z, i_div, i_cp, dvea, sink;
        dt = STEP_NS * 1e-9;
        now = $realtime * 1e-9;

        // REFERENCE
        if (vout > vpeak)
            vpeak = vout;
        vref = vpeak / 2 < VREF_MAX ? vpeak / 2 : VREF_MAX;

        // SAWTOOTH
        // The clock pulse dumps the ramp to its floor, and the period starts as it falls.
        if (clk && now - t_clock >= saw_pulse_s) begin
            clk = 1'b0;
            t_clock = now;
            share = t_conducting / (now - t_period);
            t_period = now;
            t_conducting = 0;
        end else if (!clk) begin
            saw = saw_floor_v + ramp_slope * (now - t_clock);
            if (saw >= saw_top_v) begin
                saw = saw_floor_v;
                clk = 1'b1;
                t_clock = now;
            end
        end

        // PWM COMPARATOR
        // The delay read at the ramp crossing applies to the rising edge. The dump overdrives
        // the comparator by hundreds of mV, so pwm falls at once, inside the clock pulse. A
        // crossing closer to the top than the delay never reaches pwm.
        if ((saw > vea) != above) begin
            above = saw > vea;
            t_cross = now;
        end
        pwm = above && now - t_cross >= cmp_delay_s;

        // BRIDGE
        // Steady current and input power at the output level, each times its PWM factor at the
        // conduction share of the last period.
        if (short_out) begin
            i_bridge = near_amp(SHORT_CURRENT, amp);
            i_drive = near_amp(SHORT_DRIVE, amp);
            p_in = near_amp(SHORT_POWER, amp);
        end else begin
            i_bridge = lookup(CURRENT, amp, vout) * factor(CURRENT, amp, share);
            i_drive = lookup(DRIVE, amp, vout);
            p_in = lookup(POWER, amp, vout) * factor(POWER, amp, share);
            t_conducting += dt;
        end
        e_in += p_in * dt;

        // OUTPUT
        // The controller draws as a conductance set at 1.8 V.
        i_controller = controller_a * vout / 1.8;
        sink = load_a * clamp(vout / SINK_KNEE, 0, 1);
        vout += dt / COUT * (i_bridge - i_drive - i_controller - sink);
        if (vout < 0)
            vout = 0;

        // ERROR AMPLIFIER
        // Single-pole amplifier (gain, gain-bandwidth) with Cp and Rz + Cz from vea to vfb.
        // vcp is the voltage on Cp (vea less vfb), vcz that on Cz (integrator less vfb).
        if (ready) begin
            vfb = vea - vcp;
            i_div = (div_ratio * vout - vfb) / div_rth_ohm;
            i_z = (vcp - vcz) / rz_ohm;
            i_cp = -(i_div + i_z);
            dvea = wu * (vref - ea_offset_v - vfb) - wp * (vea - ea_rest_v);
            vea = clamp(vea + dt * dvea, 0, vout);
            vcp += dt * i_cp / cp_f;
            vcz += dt * i_z / cz_f;
        end else begin
            // Preset: the amplifier servos its tap onto vref, Cz is held at its release level.
            vfb = div_ratio * vout;
            vea = clamp((vref - PRESET_TAP * vout) / (1 - PRESET_TAP), 0, vout);
            vcp = vea - vfb;
            vcz = hold_vcz(vout);
        end

        // HOLD
        // Power-on detector with hysteresis, then the ready comparator on tap_hi until ready
        // and on tap_lo after it, where it gives ovp.
        if (!por_ok && vout > por_rise_v)
            por_ok = 1'b1;
        else if (por_ok && vout < por_fall_v)
            por_ok = 1'b0;
        tap = (ready ? div_ratio_lo : div_ratio_hi) * vout;
        if ((tap - vref > rdy_offset_v) != rdy_raw) begin
            rdy_raw = tap - vref > rdy_offset_v;
            cmp_rdy <= #(rdy_delay_s * 1e9) rdy_raw;
        end
        if (!por_ok)
            ready = 1'b0;
        else if (cmp_rdy && !ready) begin
            ready = 1'b1;
            t_ready = now;
        end
        ovp = ready & cmp_rdy & (now - t_ready >= OVP_ON_S);
    end

endmodule
