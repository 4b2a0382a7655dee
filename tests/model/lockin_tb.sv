// Known answers for the model's lock-in correlation and one-pole update.
`timescale 1ns / 1ps

module lockin_tb;

    import kakvec_model_pkg::*;

    localparam real PI = 3.14159265358979323846;

    initial begin : run
        real amp, phase, h, omega, psi0, psi1, v0, v1, in_phase, quadrature, span;
        real whole, halves, y;
        integer n, steps;

        // SINE OF KNOWN AMPLITUDE AND PHASE
        // 0.3 V at 40 degrees against the reference, over 5 whole periods of 1 MHz
        amp = 0.3;
        phase = 40.0 * PI / 180.0;
        h = 2.0;
        steps = 2500;
        span = steps * h;
        omega = 2.0 * PI * 1e-3;
        in_phase = 0.0;
        quadrature = 0.0;
        for (n = 0; n < steps; n = n + 1) begin
            psi0 = omega * n * h + 0.7;
            psi1 = omega * (n + 1) * h + 0.7;
            v0 = amp * $sin(psi0 + phase);
            v1 = amp * $sin(psi1 + phase);
            correlate_step(v0, v1, psi0, psi1, h, in_phase, quadrature);
        end
        $display("sine_i = %.9f", 2.0 * in_phase / span);
        $display("sine_q = %.9f", 2.0 * quadrature / span);

        // ONE POLE
        // A unit step held for one time constant, and a ramp in one step against two halves
        $display("step_one_tau = %.9f", one_pole(0.0, 1.0, 1.0, 100.0, 100.0));
        whole = one_pole(0.2, 0.0, 1.0, 80.0, 50.0);
        halves = one_pole(one_pole(0.2, 0.0, 0.5, 40.0, 50.0), 0.5, 1.0, 40.0, 50.0);
        $display("ramp_whole = %.9f", whole);
        $display("ramp_halves = %.9f", halves);

        // LEAD-LAG
        // Equal time constants pass the input whatever the lag state holds. A zero at four
        // times the pole passes a quarter of a step at once.
        $display("lead_lag_flat = %.9f", lead_lag(0.25, -1.0, 100.0, 100.0));
        $display("lead_lag_step = %.9f", lead_lag(1.0, 0.0, 100.0, 25.0));
        $finish;
    end

endmodule
