// tonslope sequencer

module tonslope_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       convert,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    input  logic       cmp,
    output logic       rst,
    output logic       pd_int,
    output logic       pd_clamp,
    output logic       cal_int,
    output logic       cal_dump,
    output logic       ramp_pre,
    output logic       ramp_run,
    output logic [4:0] trim,
    output logic [7:0] code,
    output logic       valid,
    output logic       calibrated
);

    // phase boundaries, in steps from the start of a conversion
    localparam logic [9:0] INTEGRATE_START    = 10'd24;
    localparam logic [9:0] HOLD_START         = 10'd124;
    localparam logic [9:0] SETTLE_START       = 10'd126;
    localparam logic [9:0] SIGNAL_READ_START  = 10'd128;
    localparam logic [9:0] NODE_RESET_START   = 10'd512;
    localparam logic [9:0] RESET_SETTLE_START = 10'd536;
    localparam logic [9:0] RESET_READ_START   = 10'd538;
    localparam logic [9:0] RESULT_STEP        = 10'd666;

    localparam logic [9:0] POWER_UP_CLOCKS = 10'd64;
    localparam logic [4:0] TRIM_DEFAULT    = 5'b10000;

    typedef enum logic [1:0] {
        WAIT    = 2'd0,
        IDLE    = 2'd1,
        CONVERT = 2'd2
    } mode_t;

    mode_t             mode, mode_next;
    logic        [9:0] step, step_next;
    logic signed [9:0] count, count_next;
    logic              counting, counting_next;
    logic              convert_last;
    logic              request, request_next;
    logic              discard, discard_next;
    logic              trim_loaded;

    logic convert_rise;
    logic first_clock;
    logic trim_loading;
    logic conversion_end;
    logic deliver;
    logic signal_reading;
    logic reset_reading;
    logic calibrating;
    logic [7:0] code_next;

    logic rst_next, pd_int_next, pd_clamp_next, cal_int_next, cal_dump_next;
    logic ramp_pre_next, ramp_run_next;

    // Tie calibrating low until the trim search drives it.
    assign calibrating = 1'b0;

    assign convert_rise   = convert && !convert_last;
    assign first_clock    = (mode == WAIT) && (step == 10'd0);
    assign trim_loading   = first_clock && trim_load;
    assign conversion_end = (mode == CONVERT) && (step == RESULT_STEP - 10'd1);
    assign deliver        = conversion_end && !discard;

    assign signal_reading = (mode == CONVERT) && (step >= SIGNAL_READ_START)
                            && (step < NODE_RESET_START);
    assign reset_reading  = (mode == CONVERT) && (step >= RESET_READ_START)
                            && (step < RESULT_STEP);

    // track requests and discards
    always_comb begin
        request_next = request;
        if (deliver)
            request_next = 1'b0;
        if (convert_rise)
            request_next = 1'b1;

        discard_next = discard;
        if (conversion_end)
            discard_next = 1'b0;
        if (convert_rise || trim_loading)
            discard_next = 1'b1;
    end

    // advance the sequence
    always_comb begin
        mode_next = mode;
        step_next = step + 10'd1;
        case (mode)
            WAIT: begin
                if (step == POWER_UP_CLOCKS) begin
                    mode_next = CONVERT;
                    step_next = 10'd0;
                end
            end
            IDLE: begin
                step_next = 10'd0;
                if (request_next)
                    mode_next = CONVERT;
            end
            CONVERT: begin
                if (step == RESULT_STEP) begin
                    step_next = 10'd0;
                    if (!request_next && !convert)
                        mode_next = IDLE;
                end
            end
            default: begin
                mode_next = IDLE;
                step_next = 10'd0;
            end
        endcase
    end

    // count ramp steps
    always_comb begin
        count_next    = count;
        counting_next = counting;

        if ((signal_reading || reset_reading) && counting) begin
            if (!cmp)
                counting_next = 1'b0;
            else if (signal_reading)
                count_next = count + 10'sd1;
            else
                count_next = count - 10'sd1;
        end

        if ((mode_next == CONVERT) && ((step_next == SIGNAL_READ_START)
                                       || (step_next == RESET_READ_START)))
            counting_next = 1'b1;

        if ((mode_next == CONVERT) && (step_next < INTEGRATE_START))
            count_next = 10'sd0;
    end

    // Limit count_next rather than count, so that the sample taken on the
    // edge that enters the result step is part of the code.
    assign code_next = count_next[9] ? 8'd0
                     : count_next[8] ? 8'd255
                     : count_next[7:0];

    // decode the controls for the next step
    always_comb begin
        rst_next      = 1'b1;
        pd_int_next   = 1'b0;
        pd_clamp_next = 1'b1;
        cal_int_next  = 1'b0;
        cal_dump_next = 1'b1;
        ramp_pre_next = 1'b1;
        ramp_run_next = 1'b0;

        if (mode_next == CONVERT) begin
            if (step_next < HOLD_START) begin
                rst_next      = step_next < INTEGRATE_START;
                pd_int_next   = step_next != 10'd0;
                pd_clamp_next = step_next == 10'd0;
                cal_int_next  = calibrating;
                cal_dump_next = !calibrating;
            end else if (step_next == HOLD_START) begin
                rst_next      = 1'b0;
                pd_clamp_next = 1'b0;
                cal_dump_next = 1'b0;
            end else if (step_next < SETTLE_START) begin
                rst_next = 1'b0;
            end else if (step_next < SIGNAL_READ_START) begin
                rst_next      = 1'b0;
                ramp_pre_next = 1'b0;
            end else if (step_next < NODE_RESET_START) begin
                rst_next      = 1'b0;
                ramp_pre_next = 1'b0;
                ramp_run_next = 1'b1;
            end else if (step_next < RESET_SETTLE_START) begin
                rst_next = 1'b1;
            end else if (step_next < RESET_READ_START) begin
                rst_next      = 1'b0;
                ramp_pre_next = 1'b0;
            end else if (step_next < RESULT_STEP) begin
                rst_next      = 1'b0;
                ramp_pre_next = 1'b0;
                ramp_run_next = 1'b1;
            end else begin
                rst_next = 1'b0;
            end
        end
    end

    // sequence state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode         <= WAIT;
            step         <= 10'd0;
            count        <= 10'sd0;
            counting     <= 1'b0;
            convert_last <= 1'b0;
            request      <= 1'b0;
            discard      <= 1'b1;
            trim_loaded  <= 1'b0;
        end else begin
            mode         <= mode_next;
            step         <= step_next;
            count        <= count_next;
            counting     <= counting_next;
            convert_last <= convert;
            request      <= request_next;
            discard      <= discard_next;
            if (trim_loading)
                trim_loaded <= 1'b1;
        end
    end

    // analog controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst      <= 1'b1;
            pd_int   <= 1'b0;
            pd_clamp <= 1'b1;
            cal_int  <= 1'b0;
            cal_dump <= 1'b1;
            ramp_pre <= 1'b1;
            ramp_run <= 1'b0;
        end else begin
            rst      <= rst_next;
            pd_int   <= pd_int_next;
            pd_clamp <= pd_clamp_next;
            cal_int  <= cal_int_next;
            cal_dump <= cal_dump_next;
            ramp_pre <= ramp_pre_next;
            ramp_run <= ramp_run_next;
        end
    end

    // trim word and result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim       <= TRIM_DEFAULT;
            code       <= 8'd0;
            valid      <= 1'b0;
            calibrated <= 1'b0;
        end else begin
            if (trim_loading)
                trim <= trim_in;
            if (deliver)
                code <= code_next;
            valid <= deliver;
            if (conversion_end && trim_loaded)
                calibrated <= 1'b1;
        end
    end

endmodule
