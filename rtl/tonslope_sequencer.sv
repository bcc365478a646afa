// tonslope sequencer

// A noise-free transistor run may set CLOSE_PAIRS to 1, which decides every
// step on its first pair, since its repeats would all read the same difference.
module tonslope_sequencer #(
    parameter int CLOSE_PAIRS = 32
) (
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

    // search targets: A - B against 128, and the sum of 32 close pairs against
    // 128 x 32 less half a trim step (0.64 code a pair), so that the word found
    // is the nearer one rather than the last one at or above 128
    localparam logic signed [10:0] CAL_TARGET    = 11'sd128;
    localparam logic signed [10:0] CLOSE_LOW     = 11'sd125;
    localparam logic signed [10:0] CLOSE_HIGH    = 11'sd131;
    localparam logic        [4:0]  CLOSE_LAST    = 5'(CLOSE_PAIRS - 1);
    localparam int                 HALF_STEP_SUM = (64 * CLOSE_PAIRS + 50) / 100;
    localparam logic signed [15:0] CLOSE_TARGET  = 16'(128 * CLOSE_PAIRS - HALF_STEP_SUM);

    typedef enum logic [1:0] {
        WAIT    = 2'd0,
        IDLE    = 2'd1,
        CONVERT = 2'd2
    } mode_t;

    typedef enum logic [1:0] {
        SEARCH_OFF   = 2'd0,
        SEARCH_START = 2'd1,
        SEARCH_A     = 2'd2,
        SEARCH_B     = 2'd3
    } search_t;

    mode_t             mode, mode_next;
    logic        [9:0] step, step_next;
    logic signed [9:0] count, count_next;
    logic              counting, counting_next;
    logic              convert_last;
    logic              request, request_next;
    logic              discard, discard_next;
    logic              trim_loaded;

    logic        [1:0] convert_sync, trim_load_sync;
    logic              cmp_sample;
    logic              convert_synced, trim_load_synced;
    logic              trim_load_last;

    search_t            search, search_next;
    logic         [4:0] word, word_next;
    logic         [4:0] bit_mask, bit_mask_next;
    logic         [4:0] trim_next;
    logic signed  [9:0] count_a, count_a_next;
    logic signed [15:0] close_sum, close_sum_next;
    logic         [4:0] close_pairs, close_pairs_next;
    logic signed [10:0] difference;
    logic signed [15:0] difference_wide;
    logic signed [15:0] close_total;
    logic               last_bit;
    logic               close;
    logic               decide, keep;
    logic               search_done;

    logic convert_rise;
    logic settle_end;
    logic trim_loading;
    logic trim_reload;
    logic conversion_end;
    logic deliver;
    logic signal_reading;
    logic reset_reading;
    logic calibrating;
    logic [7:0] code_next;

    logic rst_next, pd_int_next, pd_clamp_next, cal_int_next, cal_dump_next;
    logic ramp_pre_next, ramp_run_next;

    // Pass the host inputs through two flops each, so that the host may
    // drive them from any clock. trim_in is taken only while trim_load has
    // been high for two clocks, so it must be steady by then.
    assign convert_synced   = convert_sync[1];
    assign trim_load_synced = trim_load_sync[1];

    assign calibrating = (search == SEARCH_A);

    assign convert_rise   = convert_synced && !convert_last;
    assign settle_end     = (mode == WAIT) && (step == POWER_UP_CLOCKS);
    assign trim_loading   = settle_end && trim_load_synced;
    assign conversion_end = (mode == CONVERT) && (step == RESULT_STEP - 10'd1);
    assign deliver        = conversion_end && !discard && (search == SEARCH_OFF);

    // A later rise of trim_load, once calibrated is high, takes trim_in at
    // once and discards the conversion in progress (or the next one when
    // idle). While calibrated is low it is ignored, so it cannot cut into
    // the search.
    assign trim_reload = trim_load_synced && !trim_load_last && calibrated;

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
        if (convert_rise || trim_loading || trim_reload)
            discard_next = 1'b1;
    end

    // judge the search's pairs
    assign difference      = {count_a[9], count_a} - {count_next[9], count_next};
    assign difference_wide = {{5{difference[10]}}, difference};
    assign close_total     = close_sum + difference_wide;
    assign last_bit        = bit_mask[0];
    assign close           = (CLOSE_PAIRS > 1) && (difference >= CLOSE_LOW) && (difference <= CLOSE_HIGH);

    always_comb begin
        search_next      = search;
        word_next        = word;
        bit_mask_next    = bit_mask;
        trim_next        = trim;
        count_a_next     = count_a;
        close_sum_next   = close_sum;
        close_pairs_next = close_pairs;
        decide           = 1'b0;
        keep             = 1'b0;
        search_done      = 1'b0;

        if (trim_loading)
            trim_next = trim_in;
        else if (settle_end)
            search_next = SEARCH_START;

        if (trim_reload)
            trim_next = trim_in;

        if (conversion_end) begin
            case (search)
                SEARCH_START: begin
                    search_next   = SEARCH_A;
                    word_next     = 5'd0;
                    bit_mask_next = 5'b10000;
                    trim_next     = 5'b10000;
                end
                SEARCH_A: begin
                    search_next  = SEARCH_B;
                    count_a_next = count_next;
                end
                SEARCH_B: begin
                    search_next = SEARCH_A;
                    if (close_pairs != 5'd0) begin
                        if (close_pairs == CLOSE_LAST) begin
                            decide = 1'b1;
                            keep   = close_total >= CLOSE_TARGET;
                        end else begin
                            close_sum_next   = close_total;
                            close_pairs_next = close_pairs + 5'd1;
                        end
                    end else if (close) begin
                        close_sum_next   = difference_wide;
                        close_pairs_next = 5'd1;
                    end else begin
                        decide = 1'b1;
                        keep   = difference >= CAL_TARGET;
                    end
                end
                default: ;
            endcase
        end

        // Move to the next bit, or end the search with the final word.
        if (decide) begin
            close_sum_next   = 16'sd0;
            close_pairs_next = 5'd0;
            if (keep)
                word_next = word | bit_mask;
            bit_mask_next = bit_mask >> 1;
            if (last_bit) begin
                search_next = SEARCH_OFF;
                trim_next   = word_next;
                search_done = 1'b1;
            end else begin
                trim_next = word_next | bit_mask_next;
            end
        end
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
                    if (!request_next && !convert_synced && (search == SEARCH_OFF))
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
            if (!cmp_sample)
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
            convert_last <= convert_synced;
            request      <= request_next;
            discard      <= discard_next;
            if (trim_loading)
                trim_loaded <= 1'b1;
        end
    end

    // host input synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            convert_sync   <= 2'b00;
            trim_load_sync <= 2'b00;
            trim_load_last <= 1'b0;
        end else begin
            convert_sync   <= {convert_sync[0], convert};
            trim_load_sync <= {trim_load_sync[0], trim_load};
            trim_load_last <= trim_load_synced;
        end
    end

    // The comparator flips at any time within a step, so cmp is sampled by
    // one flop before the counter and its stop flag use it. A whole clock
    // period resolves a metastable sample. Each read then counts the sample
    // taken as it starts, one more in both reads, which cancels in the code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sample <= 1'b0;
        else
            cmp_sample <= cmp;
    end

    // search state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search      <= SEARCH_OFF;
            word        <= 5'd0;
            bit_mask    <= 5'b10000;
            count_a     <= 10'sd0;
            close_sum   <= 16'sd0;
            close_pairs <= 5'd0;
        end else begin
            search      <= search_next;
            word        <= word_next;
            bit_mask    <= bit_mask_next;
            count_a     <= count_a_next;
            close_sum   <= close_sum_next;
            close_pairs <= close_pairs_next;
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
            trim <= trim_next;
            if (deliver)
                code <= code_next;
            valid <= deliver;
            if ((conversion_end && trim_loaded) || search_done)
                calibrated <= 1'b1;
        end
    end

endmodule
