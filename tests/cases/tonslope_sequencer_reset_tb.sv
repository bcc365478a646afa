// tonslope sequencer reset test

`timescale 1ns/1ps

module tonslope_sequencer_reset_tb;

    localparam int OUTPUT_BITS = 22;
    localparam int STEPS = 667;
    localparam int SEARCH_CONVERSIONS = 11;

    // rst, pd_int, pd_clamp, cal_int, cal_dump, ramp_pre, ramp_run, trim 16, code 0, valid, calibrated
    localparam logic [OUTPUT_BITS-1:0] RESET_VALUES = {7'b1010110, 5'd16, 8'd0, 1'b0, 1'b0};

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       convert = 1'bx;
    logic       trim_load = 1'bx;
    logic [4:0] trim_in = 5'bx;
    logic       cmp = 1'bx;

    logic       rst, pd_int, pd_clamp, cal_int, cal_dump, ramp_pre, ramp_run;
    logic [4:0] trim;
    logic [7:0] code;
    logic       valid, calibrated;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;
    int wrong_reset_values = 0;

    tonslope_sequencer dut (.*);

    assign outputs = {rst, pd_int, pd_clamp, cal_int, cal_dump, ramp_pre, ramp_run, trim, code,
                      valid, calibrated};

    always #500 clk = !clk;

    // Compare the outputs with the port table's reset values while rst_n is low.
    task automatic check_reset_values(string when);
        if (outputs !== RESET_VALUES) begin
            wrong_reset_values++;
            $display("reset: outputs %b %s, reset values %b", outputs, when, RESET_VALUES);
        end
    endtask

    // Mark each output bit that is x or z at a sample.
    task automatic sample_outputs();
        for (int index = 0; index < OUTPUT_BITS; index++)
            if ($isunknown(outputs[index]))
                unknown[index] = 1'b1;
        samples++;
    endtask

    initial begin
        // assert reset with every input unknown
        #1200;
        rst_n = 1'b0;
        #100;
        sample_outputs();
        $display("reset: outputs %b while rst_n is low", outputs);
        repeat (4) begin
            @(posedge clk);
            #1;
            sample_outputs();
            check_reset_values("with rst_n low at power-up");
        end

        // release with known inputs and convert high, and run the search with cmp low
        @(negedge clk);
        convert = 1'b1;
        trim_load = 1'b0;
        trim_in = 5'd0;
        cmp = 1'b0;
        #200;
        rst_n = 1'b1;
        $display("reset: released at %0t ns", $time);
        for (int clock = 0; clock < 65 + SEARCH_CONVERSIONS * STEPS + 10 && calibrated !== 1'b1; clock++) begin
            @(posedge clk);
            #1;
            sample_outputs();
        end
        if (calibrated !== 1'b1)
            $display("reset: the search did not finish");

        // hold cmp high, so that the next conversion reads full scale, and stop in the one after
        cmp = 1'b1;
        repeat (2 * STEPS - 300) begin
            @(posedge clk);
            #1;
            sample_outputs();
        end
        $display("reset: outputs %b before the second reset, code %0d, trim %0d", outputs, code, trim);
        if (code !== 8'd255)
            $display("reset: the conversion after the search did not read 255");

        // reset again in the middle of a signal read
        #300;
        rst_n = 1'b0;
        #1;
        check_reset_values("just after rst_n fell mid-conversion");
        repeat (3) begin
            @(posedge clk);
            #1;
            sample_outputs();
            check_reset_values("with rst_n low mid-conversion");
        end
        $display("reset: %0d samples", samples);
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (unknown[index])
                $display("reset: output bit %0d was unknown", index);
        $display("wrong_reset_values = %0d", wrong_reset_values);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
