// Reset test of kakvec_ctrl: no output may be unknown once reset has acted.
`timescale 1ns / 1ps

module kakvec_ctrl_reset_tb;

    `include "kakvec_ctrl_dut.svh"

    bit clock_running = 1'b0;

    always #50 if (clock_running) clk = ~clk;

    int unknown_outputs = 0;
    int checks = 0;

    // Each output with an X or Z bit counts once.
    task automatic check_outputs(input string moment);
        checks++;
        if ($isunknown(ck))   unknown(moment, "ck");
        if ($isunknown(ckin)) unknown(moment, "ckin");
        if ($isunknown(sync)) unknown(moment, "sync");
        if ($isunknown(gsel)) unknown(moment, "gsel");
        if ($isunknown(tsel)) unknown(moment, "tsel");
    endtask

    task automatic unknown(input string moment, input string output_name);
        unknown_outputs++;
        if (unknown_outputs <= 30)
            $display("UNKNOWN at %0t ns, %s: %s", $time, moment, output_name);
    endtask

    task automatic apply_pins(input int div_value, input bit quad_value, input bit chop_value,
                              input int gain_value, input int trim_value);
        div  = div_value;
        quad = quad_value;
        chop = chop_value;
        gain = gain_value;
        trim = trim_value;
    endtask

    // Releases reset on a falling clk edge and checks every cycle of two periods and a few
    // cycles more.
    task automatic release_and_watch(input int k);
        rst_n = 1'b1;
        repeat (8 * k + 4) begin
            @(posedge clk);
            #25;
            check_outputs("after release");
        end
    endtask

    task automatic reset_again(input int div_value, input bit quad_value, input bit chop_value,
                               input int gain_value, input int trim_value, input int k);
        @(negedge clk);
        #20;
        rst_n = 1'b0;
        #10;
        apply_pins(div_value, quad_value, chop_value, gain_value, trim_value);
        repeat (2) @(negedge clk);
        check_outputs("end of reset");
        release_and_watch(k);
    endtask

    initial begin
        // Power-up with the clock stopped, so that only the asynchronous reset clears the
        // registers.
        rst_n = 1'bx;
        apply_pins(5, 1'b0, 1'b0, 0, 16);
        #10;
        rst_n = 1'b0;
        #90;
        check_outputs("reset with the clock stopped");
        clock_running = 1'b1;
        repeat (3) @(negedge clk);
        check_outputs("end of reset");
        release_and_watch(5);

        reset_again(0, 1'b1, 1'b1, 3, 31, 2);
        reset_again(1, 1'b0, 1'b1, 1, 0, 2);
        reset_again(127, 1'b1, 1'b0, 2, 7, 127);
        reset_again(2, 1'b1, 1'b1, 0, 1, 2);
        reset_again(64, 1'b0, 1'b1, 1, 30, 64);

        $display("checked the outputs %0d times", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
