// Real-number model of Kakvec at gain 40: chopped CCII gain path, output pole and digital lock-in.
`timescale 1ns / 1ps

package kakvec_model_pkg;

    // y' = (u - y) / tau over a step h, with u linear from u0 to u1, solved exactly
    function automatic real one_pole(input real y, input real u0, input real u1,
                                     input real h, input real tau);
        real decay;
        decay = $exp(-h / tau);
        return u1 + (y - u0) * decay - (u1 - u0) * (tau / h) * (1.0 - decay);
    endfunction

    // (1 + s tauz) / (1 + s tau0) is tauz/tau0 of the input plus the rest through one pole
    function automatic real lead_lag(input real u, input real lag, input real tau0, input real tauz);
        return (tauz / tau0) * u + (1.0 - tauz / tau0) * lag;
    endfunction

    // Trapezoid step of I = (2/T) integral(v sin psi) and Q = (2/T) integral(v cos psi)
    task automatic correlate_step(input real v0, input real v1, input real psi0, input real psi1,
                                  input real h, inout real in_phase, inout real quadrature);
        in_phase   = in_phase + 0.5 * h * (v0 * $sin(psi0) + v1 * $sin(psi1));
        quadrature = quadrature + 0.5 * h * (v0 * $cos(psi0) + v1 * $cos(psi1));
    endtask

    function automatic bit is_number(input real x);
        return (x == x) && (x - x == 0.0);
    endfunction

endpackage

module kakvec_model;

    import kakvec_model_pkg::*;

    localparam real PI = 3.14159265358979323846;
    localparam real TCLK_NS = 100.0;        // 10 MHz bench clock
    localparam real NOMINAL_GAIN = 40.0;

    // PARAMETERS FROM THE BLOCK BENCHES
    real gain;              // differential DC gain at code 16, chopped states averaged
    real step_pct;          // gain step per trim code
    real tau0_ns;           // X follower pole
    real tauz_ns;           // conveyor zero
    real rout_kohm;         // output resistance a side
    real cout_pf;           // output capacitance a side, load included

    // RUN SETTINGS
    string params;
    real fsig_hz;
    real amp_v;
    real phase_deg;
    integer div;
    integer chop;
    integer quad;
    integer code;
    integer nsettle;
    integer nwin;
    real step_ns;

    task automatic read_params(input string path);
        integer fd;
        integer count;
        integer line_no;
        integer index;
        string line;
        string name;
        string rest;
        real value;
        reg [5:0] seen;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "kakvec_model: cannot open parameter file %s", path);
        seen = 6'b0;
        line_no = 0;
        while ($fgets(line, fd) > 0) begin
            line_no = line_no + 1;
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 && name == "")
                continue;
            if (count != 2)
                $fatal(1, "kakvec_model: line %0d of %s is not 'name value'", line_no, path);
            if (!is_number(value))
                $fatal(1, "kakvec_model: %s in %s is not a finite number", name, path);
            if (name == "gain") begin index = 0; gain = value; end
            else if (name == "step_pct") begin index = 1; step_pct = value; end
            else if (name == "tau0_ns") begin index = 2; tau0_ns = value; end
            else if (name == "tauz_ns") begin index = 3; tauz_ns = value; end
            else if (name == "rout_kohm") begin index = 4; rout_kohm = value; end
            else if (name == "cout_pf") begin index = 5; cout_pf = value; end
            else $fatal(1, "kakvec_model: unknown parameter %s in %s", name, path);
            if (seen[index])
                $fatal(1, "kakvec_model: %s is given twice in %s", name, path);
            seen[index] = 1'b1;
        end
        $fclose(fd);

        if (seen != 6'b111111)
            $fatal(1, "kakvec_model: %s lacks one of gain, step_pct, tau0_ns, tauz_ns, rout_kohm, cout_pf", path);
        if (gain <= 0.0 || tau0_ns <= 0.0 || rout_kohm <= 0.0 || cout_pf <= 0.0)
            $fatal(1, "kakvec_model: gain, tau0_ns, rout_kohm and cout_pf must be positive in %s", path);
    endtask

    task automatic read_settings;
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "kakvec_model: +params=FILE is required");
        if (!$value$plusargs("fsig=%f", fsig_hz))
            $fatal(1, "kakvec_model: +fsig=HZ is required");
        if (!$value$plusargs("amp=%f", amp_v)) amp_v = 10e-3;
        if (!$value$plusargs("phase=%f", phase_deg)) phase_deg = 30.0;
        if (!$value$plusargs("div=%d", div)) div = 125;
        if (!$value$plusargs("chop=%d", chop)) chop = 1;
        if (!$value$plusargs("quad=%d", quad)) quad = 0;
        if (!$value$plusargs("code=%d", code)) code = 16;
        if (!$value$plusargs("nsettle=%d", nsettle)) nsettle = 1;
        if (!$value$plusargs("nwin=%d", nwin)) nwin = 32;
        if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 5.0;
        if (div < 2) div = 2;
        if (div > 127 || code < 0 || code > 31 || nwin < 1 || nsettle < 0)
            $fatal(1, "kakvec_model: div, code, nwin or nsettle out of range");
        if (step_ns <= 0.0 || TCLK_NS / step_ns != $floor(TCLK_NS / step_ns + 0.5))
            $fatal(1, "kakvec_model: step_ns must divide the 100 ns clk period");
        if (fsig_hz <= 0.0 || amp_v <= 0.0)
            $fatal(1, "kakvec_model: fsig and amp must be positive");
    endtask

    // SIMULATION
    initial begin : run
        integer steps_per_clk;
        integer clocks;
        integer count;
        integer n;
        integer start_step;
        integer stop_step;
        real span_ns;
        real periods;
        real h;
        real omega;
        real psi0, psi1;
        real vin0, vin1;
        real sign_in, sign_out;
        real lag, lag_next;
        real i0, i1;
        real out, out_next;
        real trimmed;
        real tau_out_ns;
        real in_phase, quadrature, dc;
        real magnitude, phase_err;
        bit ck;

        read_settings();
        read_params(params);

        h = step_ns;
        steps_per_clk = $rtoi(TCLK_NS / h + 0.5);
        clocks = 4 * div;
        span_ns = nwin * clocks * TCLK_NS;
        periods = fsig_hz * span_ns * 1e-9;
        if (periods - $floor(periods + 0.5) > 1e-6 || $floor(periods + 0.5) - periods > 1e-6)
            $fatal(1, "kakvec_model: the window of %0d ck periods holds %f signal periods, not a whole number",
                   nwin, periods);
        start_step = nsettle * clocks * steps_per_clk;
        stop_step = start_step + nwin * clocks * steps_per_clk;

        omega = 2.0 * PI * fsig_hz * 1e-9;
        trimmed = gain * (1.0 + 0.01 * step_pct * (code - 16));
        tau_out_ns = rout_kohm * cout_pf;

        // t = 0 is the clk edge on which ck_i first rises, and the input's phase there is phase_deg
        vin0 = amp_v * $sin(phase_deg * PI / 180.0);
        lag = vin0;
        out = trimmed * vin0;
        in_phase = 0.0;
        quadrature = 0.0;
        dc = 0.0;

        for (n = 0; n < stop_step; n = n + 1) begin
            // CLOCK
            // The chop state holds over each step, since its edges fall on the clk grid.
            count = (n / steps_per_clk) % clocks;
            if (quad != 0)
                ck = (count >= 3 * div) || (count < div);
            else
                ck = count < 2 * div;
            sign_out = ck ? 1.0 : -1.0;
            sign_in = (chop != 0) ? sign_out : 1.0;

            // INPUT
            psi0 = omega * n * h + phase_deg * PI / 180.0;
            psi1 = omega * (n + 1) * h + phase_deg * PI / 180.0;
            vin0 = amp_v * $sin(psi0);
            vin1 = amp_v * $sin(psi1);

            // CCII, INPUT AND OUTPUT CHOPPERS
            lag_next = one_pole(lag, sign_in * vin0, sign_in * vin1, h, tau0_ns);
            i0 = sign_out * lead_lag(sign_in * vin0, lag, tau0_ns, tauz_ns);
            i1 = sign_out * lead_lag(sign_in * vin1, lag_next, tau0_ns, tauz_ns);
            lag = lag_next;

            // OUTPUT POLE, R2 TAPS AT THE TRIM CODE
            out_next = one_pole(out, trimmed * i0, trimmed * i1, h, tau_out_ns);

            // DIGITAL LOCK-IN
            if (n >= start_step) begin
                correlate_step(out, out_next, psi0, psi1, h, in_phase, quadrature);
                dc = dc + 0.5 * h * (out + out_next);
            end
            out = out_next;
        end

        in_phase = 2.0 * in_phase / span_ns;
        quadrature = 2.0 * quadrature / span_ns;
        dc = dc / span_ns;
        magnitude = $hypot(in_phase, quadrature);
        phase_err = $atan2(quadrature, in_phase) * 180.0 / PI;

        $display("i_mv = %.8g", 1e3 * in_phase);
        $display("q_mv = %.8g", 1e3 * quadrature);
        $display("mag_mv = %.8g", 1e3 * magnitude);
        $display("mag_err_db = %.8g", 20.0 * $log10(magnitude / (NOMINAL_GAIN * amp_v)));
        $display("phase_err_deg = %.8g", phase_err);
        $display("dc_mv = %.8g", 1e3 * dc);
        $display("steps = %0d", stop_step);
        $finish;
    end

endmodule
