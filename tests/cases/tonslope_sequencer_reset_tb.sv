// tonslope sequencer reset test

`timescale 1ns/1ps

module tonslope_sequencer_reset_tb;

    localparam int OUTPUT_BITS = 22;
    localparam int STEPS = 667;
    localparam int SEARCH_CONVERSIONS = 11;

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

    tonslope_sequencer dut (.*);

    assign outputs = {rst, pd_int, pd_clamp, cal_int, cal_dump, ramp_pre, ramp_run, trim, code,
                      valid, calibrated};

    always #500 clk = !clk;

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
        end

        // release with known inputs, convert high, and run the search and one conversion
        @(negedge clk);
        convert = 1'b1;
        trim_load = 1'b0;
        trim_in = 5'd0;
        cmp = 1'b0;
        #200;
        rst_n = 1'b1;
        $display("reset: released at %0t ns", $time);
        repeat (65 + (SEARCH_CONVERSIONS + 1) * STEPS + 10) begin
            @(posedge clk);
            #1;
            sample_outputs();
        end
        $display("reset: outputs %b at the end, calibrated %b, trim %0d", outputs, calibrated, trim);
        $display("reset: %0d samples", samples);
        if (calibrated !== 1'b1)
            $display("reset: the search did not finish");
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (unknown[index])
                $display("reset: output bit %0d was unknown", index);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
