// tonslope sequencer testbench

`timescale 1ns/1ps

module tonslope_sequencer_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       convert = 1'b0;
    logic       trim_load = 1'b0;
    logic [4:0] trim_in = 5'd0;
    logic       cmp;

    logic       rst, pd_int, pd_clamp, cal_int, cal_dump, ramp_pre, ramp_run;
    logic [4:0] trim;
    logic [7:0] code;
    logic       valid, calibrated;

    tonslope_sequencer dut (.*);

    always #500 clk = !clk;

    // comparator plan per conversion, in samples taken while cmp is high
    int signal_plan[$] = '{400, 40, 5, 300, 0, 384, 200, 17, 128, 90};
    int reset_plan[$]  = '{130, 10, 20, 0, 0, 128, 128, 2, 130, 90};

    int errors = 0;
    int edge_index;
    int conversion;
    int start_edge;
    int sample;
    int limit;
    logic reading_reset;
    logic [6:0] controls, controls_last;
    string trace;
    string expected_trace;
    string start_edges;
    string valid_edges;
    string calibrated_edges;
    logic calibrated_last;

    assign controls = {rst, pd_int, pd_clamp, cal_int, cal_dump, ramp_pre, ramp_run};

    function automatic int plan_code(int index);
        int signal_count, reset_count, count;
        signal_count = signal_plan[index % signal_plan.size()];
        reset_count  = reset_plan[index % reset_plan.size()];
        if (signal_count > 384)
            signal_count = 384;
        if (reset_count > 128)
            reset_count = 128;
        count = signal_count - reset_count;
        if (count < 0)
            return 0;
        if (count > 255)
            return 255;
        return count;
    endfunction

    // Toggle cmp again after the counter has stopped, to show that it stays stopped.
    function automatic logic comparator(int taken, int high_samples);
        if (taken < high_samples)
            return 1'b1;
        return (taken > high_samples + 2) && (taken % 2 == 1);
    endfunction

    task automatic fail(input string message);
        errors++;
        $display("FAIL at %0t ns, edge %0d: %s", $time, edge_index, message);
    endtask

    task automatic note(input string name);
        trace = {trace, $sformatf(" %s@%0d", name, edge_index - start_edge)};
    endtask

    task automatic check_trace();
        if (trace == "")
            return;
        if (trace != expected_trace) begin
            fail($sformatf("conversion %0d trace", conversion));
            $display("  got     %s", trace);
            $display("  expected%s", expected_trace);
        end
        trace = "";
    endtask

    // Build the control trace of one conversion, relative to the pd_int rise.
    initial begin
        expected_trace = {
            " rst_fall@23",
            " pd_int_fall@123 cal_dump_fall@123",
            " pd_clamp_rise@124 cal_dump_rise@124",
            " ramp_pre_fall@125",
            " ramp_run_rise@127",
            " rst_rise@511 ramp_pre_rise@511 ramp_run_fall@511",
            " rst_fall@535 ramp_pre_fall@535",
            " ramp_run_rise@537",
            " ramp_pre_rise@665 ramp_run_fall@665"
        };
    end

    // monitor and comparator model
    always @(posedge clk) begin
        #1;
        if (rst_n) begin
            edge_index++;

            if (pd_int && pd_clamp)
                fail("pd_int and pd_clamp both high");
            if (cal_int && cal_dump)
                fail("cal_int and cal_dump both high");
            if (cal_int)
                fail("cal_int high without calibration");

            // conversion start
            if (pd_int && !controls_last[5]) begin
                check_trace();
                if (conversion >= 0 && edge_index - start_edge < 667)
                    fail("conversion shorter than 667 steps");
                conversion++;
                start_edge = edge_index;
                start_edges = {start_edges, $sformatf(" %0d", edge_index)};
                reading_reset = 1'b0;
            end

            // control edges
            if (conversion >= 0) begin
                if (!rst && controls_last[6]) note("rst_fall");
                if (rst && !controls_last[6] && edge_index - start_edge < 666) note("rst_rise");
                if (!pd_int && controls_last[5]) note("pd_int_fall");
                if (pd_clamp && !controls_last[4]) note("pd_clamp_rise");
                if (!cal_dump && controls_last[2]) note("cal_dump_fall");
                if (cal_dump && !controls_last[2]) note("cal_dump_rise");
                if (!ramp_pre && controls_last[1]) note("ramp_pre_fall");
                if (ramp_pre && !controls_last[1]) note("ramp_pre_rise");
                if (ramp_run && !controls_last[0]) note("ramp_run_rise");
                if (!ramp_run && controls_last[0]) note("ramp_run_fall");
            end

            // comparator samples
            if (controls_last[0])
                sample++;
            if (ramp_run && !controls_last[0]) begin
                sample = 0;
                limit = reading_reset ? reset_plan[conversion % reset_plan.size()]
                                      : signal_plan[conversion % signal_plan.size()];
                reading_reset = 1'b1;
            end

            // results
            if (valid) begin
                valid_edges = {valid_edges, $sformatf(" %0d", edge_index)};
                if (edge_index - start_edge != 665)
                    fail("valid outside the result step");
                if (code != plan_code(conversion))
                    fail($sformatf("code %0d, expected %0d", code, plan_code(conversion)));
            end
            if (calibrated && !calibrated_last)
                calibrated_edges = {calibrated_edges, $sformatf(" %0d", edge_index)};
            calibrated_last = calibrated;
        end
        controls_last = controls;
        cmp = comparator(sample, limit);
    end

    task automatic restart(input logic convert_level, input logic load, input logic [4:0] word);
        #137;
        rst_n = 1'b0;
        #1;
        if (controls !== 7'b1010110 || trim !== 5'd16 || code !== 8'd0 || valid !== 1'b0
            || calibrated !== 1'b0)
            fail("outputs not at reset values while rst_n is low");
        convert = convert_level;
        trim_load = load;
        trim_in = word;
        repeat (3) @(posedge clk);
        #250;
        if (conversion >= 0 && edge_index - start_edge >= 666)
            check_trace();
        trace = "";
        edge_index = 0;
        conversion = -1;
        start_edge = 0;
        sample = 0;
        limit = 0;
        calibrated_last = 1'b0;
        start_edges = "";
        valid_edges = "";
        calibrated_edges = "";
        controls_last = controls;
        rst_n = 1'b1;
    endtask

    task automatic expect_list(input string name, input string got, input string wanted);
        if (got != wanted) begin
            fail($sformatf("%s edges", name));
            $display("  got     %s", got);
            $display("  expected%s", wanted);
        end
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    initial begin
        conversion = -1;
        cmp = 1'b0;

        $display("convert held high from reset");
        restart(1'b1, 1'b0, 5'd0);
        wait_edges(64 + 4 * 667 + 300);
        if (trim !== 5'd16 || calibrated !== 1'b0)
            fail("trim word or calibrated changed without trim_load");
        convert = 1'b0;
        wait_edges(2000);
        expect_list("start", start_edges, " 66 733 1400 2067 2734");
        expect_list("valid", valid_edges, " 1398 2065 2732 3399");
        if (controls !== 7'b1010110)
            fail("not idle after convert fell");

        $display("trim_load at reset release, then one-clock convert pulse");
        restart(1'b0, 1'b1, 5'd7);
        wait_edges(1);
        if (trim !== 5'd7)
            fail("trim_in not loaded");
        wait_edges(1000);
        expect_list("start", start_edges, " 66");
        expect_list("valid", valid_edges, "");
        expect_list("calibrated", calibrated_edges, " 731");
        @(negedge clk);
        convert = 1'b1;
        @(negedge clk);
        convert = 1'b0;
        wait_edges(2000);
        expect_list("start", start_edges, " 66 1003 1670");
        expect_list("valid", valid_edges, " 2335");
        if (trim !== 5'd7 || calibrated !== 1'b1)
            fail("trim word or calibrated lost");

        $display("convert pulse during the power-up conversion");
        restart(1'b0, 1'b0, 5'd9);
        wait_edges(300);
        convert = 1'b1;
        wait_edges(1);
        convert = 1'b0;
        wait_edges(2000);
        expect_list("start", start_edges, " 66 733");
        expect_list("valid", valid_edges, " 1398");
        if (trim !== 5'd16 || calibrated !== 1'b0)
            fail("trim word or calibrated changed without trim_load");

        $display("convert low and high again during a conversion");
        restart(1'b1, 1'b0, 5'd0);
        wait_edges(64 + 667 + 667 + 100);
        convert = 1'b0;
        wait_edges(3);
        convert = 1'b1;
        wait_edges(2 * 667 + 100);
        expect_list("start", start_edges, " 66 733 1400 2067 2734");
        expect_list("valid", valid_edges, " 1398 2732");

        $display("reset in the middle of a read");
        restart(1'b1, 1'b0, 5'd0);
        wait_edges(64 + 300);
        #200;
        rst_n = 1'b0;
        #1;
        if (controls !== 7'b1010110 || valid !== 1'b0)
            fail("asynchronous reset did not clear the controls");
        trace = "";

        if (errors == 0)
            $display("PASS: tonslope_sequencer_tb");
        else
            $display("FAIL: tonslope_sequencer_tb, %0d errors", errors);
        $finish;
    end

endmodule
