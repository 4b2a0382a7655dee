// Self-checking testbench of kakvec_ctrl against a cycle model of its timing.
`timescale 1ns / 1ps

module kakvec_ctrl_tb;

    `include "kakvec_ctrl_dut.svh"

    always #50 clk = ~clk;

    int failures = 0;
    int compared = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("FAIL at %0t ns: %s", $time, message);
    endtask

    // REFERENCE MODEL
    // The model keeps the position in the period and the settings taken at its start. It
    // has no counter of its own before the first edge after reset, when only the reset
    // values of the outputs hold.
    bit model_running = 1'b0;
    int model_position;
    int model_k;
    bit model_quad;
    bit model_chop;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_running = 1'b0;
        end else if (!model_running || model_position == 4 * model_k - 1) begin
            model_running  = 1'b1;
            model_position = 0;
            model_k        = (div < 2) ? 2 : div;
            model_quad     = quad;
            model_chop     = chop;
        end else begin
            model_position++;
        end
    end

    function automatic bit model_ck_i();
        return model_position < 2 * model_k;
    endfunction

    function automatic bit model_ck_q();
        return model_position >= 3 * model_k || model_position < model_k;
    endfunction

    function automatic bit model_ck();
        if (!model_running)
            return 1'b0;
        return model_quad ? model_ck_q() : model_ck_i();
    endfunction

    function automatic bit model_ckin();
        if (!model_running || !model_chop)
            return 1'b1;
        return model_ck();
    endfunction

    function automatic bit model_sync();
        return model_running && model_position == 0;
    endfunction

    task automatic compare_with_model();
        logic [3:0]  gsel_expected;
        logic [31:0] tsel_expected;

        for (int i = 0; i < 4; i++)
            gsel_expected[i] = (i == gain);
        for (int i = 0; i < 32; i++)
            tsel_expected[i] = (i == trim);

        compared++;
        if (ck !== model_ck())
            fail($sformatf("ck %b, model %b (position %0d, k %0d)", ck, model_ck(), model_position, model_k));
        if (ckin !== model_ckin())
            fail($sformatf("ckin %b, model %b (position %0d, k %0d)", ckin, model_ckin(), model_position, model_k));
        if (sync !== model_sync())
            fail($sformatf("sync %b, model %b (position %0d, k %0d)", sync, model_sync(), model_position, model_k));
        if (gsel !== gsel_expected)
            fail($sformatf("gsel %b for gain %0d", gsel, gain));
        if (tsel !== tsel_expected)
            fail($sformatf("tsel %h for trim %0d", tsel, trim));
    endtask

    // Outputs are compared a quarter period after every rising clk edge. Pins change on the
    // falling edge.
    always @(posedge clk) begin
        #25;
        compare_with_model();
    end

    // EDGES AGAINST CLK
    // Outputs may only move on a rising clk edge, or when reset is asserted.
    realtime last_rise_of_clk = 0;

    always @(posedge clk)
        last_rise_of_clk = $realtime;

    always @(ck or ckin or sync) begin
        if (rst_n === 1'b1 && $realtime != last_rise_of_clk)
            fail("ck, ckin or sync moved away from a rising clk edge");
    end

    // PERIOD MONITOR
    // Counts clk cycles from the cycle in which sync is high, and records on which of them
    // ck and ckin rise and fall. The record of a period is closed by the next sync.
    int position = -1;
    int ck_rises;
    int ck_falls;
    int ck_rise_at;
    int ck_fall_at;
    int ckin_edges;
    bit ck_before;
    bit ckin_before;

    int closed_periods = 0;
    int closed_length;
    int closed_rises;
    int closed_falls;
    int closed_rise_at;
    int closed_fall_at;
    int closed_ckin_edges;

    always @(posedge clk) begin
        #25;
        if (sync === 1'b1) begin
            if (position >= 0) begin
                closed_length     = position + 1;
                closed_rises      = ck_rises;
                closed_falls      = ck_falls;
                closed_rise_at    = ck_rise_at;
                closed_fall_at    = ck_fall_at;
                closed_ckin_edges = ckin_edges;
                closed_periods++;
            end
            position   = 0;
            ck_rises   = 0;
            ck_falls   = 0;
            ck_rise_at = -1;
            ck_fall_at = -1;
            ckin_edges = 0;
        end else if (position >= 0) begin
            position++;
        end
        if (ck === 1'b1 && !ck_before) begin
            ck_rises++;
            ck_rise_at = position;
        end
        if (ck === 1'b0 && ck_before) begin
            ck_falls++;
            ck_fall_at = position;
        end
        if (ckin !== ckin_before)
            ckin_edges++;
        ck_before   = ck;
        ckin_before = ckin;
    end

    // Reset clears the monitor, so that a period cut short by reset is not judged.
    always @(negedge rst_n)
        position = -1;

    // STIMULUS HELPERS
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Waits for the falling edge in the cycle at this position of the period.
    task automatic wait_position(input int target);
        do @(negedge clk); while (position != target);
    endtask

    // Waits until the period that is running now has been closed.
    task automatic wait_period_end();
        int seen;
        seen = closed_periods;
        do @(negedge clk); while (closed_periods == seen);
    endtask

    task automatic expect_length(input string name, input int length);
        if (closed_length != length)
            fail($sformatf("%s: period of %0d clk cycles, expected %0d", name, closed_length, length));
    endtask

    // Judges the edges of a period that followed a period with the same settings.
    task automatic expect_steady_period(input string name, input int k, input bit quad_on, input bit chop_on);
        expect_length(name, 4 * k);
        if (closed_rises != 1 || closed_falls != 1)
            fail($sformatf("%s: ck rose %0d and fell %0d times in a period", name, closed_rises, closed_falls));
        if (!quad_on && (closed_rise_at != 0 || closed_fall_at != 2 * k))
            fail($sformatf("%s: ck_i rose at cycle %0d and fell at %0d, expected 0 and %0d",
                           name, closed_rise_at, closed_fall_at, 2 * k));
        if (quad_on && (closed_rise_at != 3 * k || closed_fall_at != k))
            fail($sformatf("%s: ck_q rose at cycle %0d and fell at %0d, expected %0d and %0d",
                           name, closed_rise_at, closed_fall_at, 3 * k, k));
        if (closed_ckin_edges != (chop_on ? 2 : 0))
            fail($sformatf("%s: ckin moved %0d times in a period with chop %0d", name, closed_ckin_edges, chop_on));
    endtask

    // Applies the settings, lets one period start with them and judges the one after it.
    // div changed at a count within a period: the running period keeps its length and the
    // next one has the new k
    task automatic change_div(input int position, input int value, input int running, input int next);
        string name;
        name = $sformatf("div %0d to %0d at count %0d", div, value, position);
        wait_position(position);
        div = value;
        wait_period_end();
        expect_length({name, ", running period"}, running);
        wait_period_end();
        expect_length({name, ", next period"}, next);
    endtask

    task automatic check_setting(input int div_value, input int k, input bit quad_on, input bit chop_on);
        string name;
        name = $sformatf("div %0d quad %0d chop %0d", div_value, quad_on, chop_on);
        div  = div_value;
        quad = quad_on;
        chop = chop_on;
        wait_period_end();
        wait_period_end();
        wait_period_end();
        expect_steady_period(name, k, quad_on, chop_on);
    endtask

    // Asserts reset a tenth of a period after the falling edge in the cycle at this position.
    task automatic reset_at(input int target, input int held_cycles);
        wait_position(target);
        #10;
        rst_n = 1'b0;
        #1;
        if (ck !== 1'b0 || ckin !== 1'b1 || sync !== 1'b0)
            fail($sformatf("reset asserted: ck %b ckin %b sync %b, expected 0 1 0", ck, ckin, sync));
        cycles(held_cycles);
    endtask

    // Releases reset on a falling edge and checks that the next clk cycle starts a period.
    task automatic release_reset();
        rst_n = 1'b1;
        @(posedge clk);
        #25;
        if (sync !== 1'b1)
            fail("no sync in the first clk cycle after reset");
    endtask

    // CASES
    initial begin
        rst_n = 1'b0;
        div   = 7'd5;
        quad  = 1'b0;
        chop  = 1'b0;
        gain  = 2'd0;
        trim  = 5'd16;
        cycles(3);

        // first period after reset at the pins' k
        release_reset();
        wait_period_end();
        expect_length("first period after reset, div 5", 20);

        // ck_i and ck_q edges for several k
        check_setting(2, 2, 1'b0, 1'b1);
        check_setting(3, 3, 1'b1, 1'b1);
        check_setting(4, 4, 1'b0, 1'b0);
        check_setting(5, 5, 1'b1, 1'b0);
        check_setting(8, 8, 1'b0, 1'b1);
        check_setting(8, 8, 1'b1, 1'b1);
        check_setting(13, 13, 1'b1, 1'b1);
        check_setting(13, 13, 1'b0, 1'b1);
        check_setting(32, 32, 1'b1, 1'b0);
        check_setting(100, 100, 1'b0, 1'b1);

        // div 0 and 1 act as 2, div 127 is the longest period
        check_setting(0, 2, 1'b0, 1'b1);
        check_setting(1, 2, 1'b1, 1'b1);
        check_setting(0, 2, 1'b1, 1'b0);
        check_setting(127, 127, 1'b0, 1'b1);
        check_setting(127, 127, 1'b1, 1'b1);

        // div from 32 to 10 at count 100
        check_setting(32, 32, 1'b0, 1'b1);
        change_div(100, 10, 128, 40);

        // div from 10 to 32 at count 5
        change_div(5, 32, 40, 128);

        // div changed in the last cycle of a period
        check_setting(6, 6, 1'b0, 1'b0);
        change_div(23, 9, 24, 36);

        // div changed twice within a period, only the value at the wrap counts
        check_setting(5, 5, 1'b0, 1'b0);
        wait_position(3);
        div = 7'd20;
        wait_position(10);
        div = 7'd7;
        wait_period_end();
        expect_length("div 5 to 20 to 7, running period", 20);
        wait_period_end();
        expect_length("div 5 to 20 to 7, next period", 28);

        // div 127 to 0 and back at count 300
        check_setting(127, 127, 1'b1, 1'b0);
        change_div(300, 0, 508, 8);
        change_div(3, 127, 8, 508);

        // quad and chop changed within a period take effect at the wrap
        check_setting(8, 8, 1'b0, 1'b0);
        wait_position(5);
        quad = 1'b1;
        chop = 1'b1;
        wait_period_end();
        expect_steady_period("quad and chop set at count 5, running period", 8, 1'b0, 1'b0);
        wait_period_end();
        expect_length("quad and chop set at count 5, next period", 32);
        if (closed_rise_at != 3 * 8 || closed_fall_at != 8)
            fail($sformatf("quad set at count 5: next period's ck rose at %0d and fell at %0d",
                           closed_rise_at, closed_fall_at));
        wait_position(12);
        quad = 1'b0;
        chop = 1'b0;
        wait_period_end();
        expect_steady_period("quad and chop cleared at count 12, running period", 8, 1'b1, 1'b1);
        wait_position(31);
        quad = 1'b1;
        wait_period_end();
        wait_period_end();
        expect_length("quad set in the last cycle, next period", 32);
        if (closed_rise_at != 3 * 8 || closed_fall_at != 8)
            fail($sformatf("quad set in the last cycle: next period's ck rose at %0d and fell at %0d",
                           closed_rise_at, closed_fall_at));

        // reset asserted within a period, pins changed while it is held
        check_setting(32, 32, 1'b0, 1'b1);
        reset_at(50, 4);
        div  = 7'd7;
        quad = 1'b1;
        chop = 1'b1;
        cycles(2);
        release_reset();
        wait_period_end();
        expect_length("first period after reset within a period", 28);
        wait_period_end();
        expect_steady_period("second period after reset within a period", 7, 1'b1, 1'b1);

        // reset asserted in the last cycle of a period
        reset_at(27, 1);
        div  = 7'd1;
        quad = 1'b0;
        chop = 1'b0;
        release_reset();
        wait_period_end();
        expect_length("first period after reset in the last cycle", 8);

        // every gain and trim code
        for (int code = 0; code < 4; code++) begin
            @(negedge clk);
            gain = code;
            @(posedge clk);
            #25;
            if (gsel !== 4'b0001 << code)
                fail($sformatf("gain %0d gives gsel %b", code, gsel));
        end
        for (int code = 0; code < 32; code++) begin
            @(negedge clk);
            trim = code;
            @(posedge clk);
            #25;
            if (tsel !== 32'h1 << code)
                fail($sformatf("trim %0d gives tsel %h", code, tsel));
        end
        cycles(2);

        if (compared < 1000)
            fail($sformatf("only %0d cycles compared with the model", compared));
        $display("compared %0d clk cycles with the model", compared);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung case stops the bench after 60000 clk cycles.
    initial begin
        #(60000 * 100);
        fail("the cases did not finish within 60000 clk cycles");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
