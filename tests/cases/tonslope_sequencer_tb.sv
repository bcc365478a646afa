// tonslope sequencer testbench

`timescale 1ns/1ps

module tonslope_sequencer_tb;

    localparam int WORDS = 32;
    localparam int MOST_CONVERSIONS = 4096;
    localparam int MOST_EVENTS = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       convert = 1'b0;
    logic       trim_load = 1'b0;
    logic [4:0] trim_in = 5'd0;
    logic       cmp = 1'b0;

    logic       rst, pd_int, pd_clamp, cal_int, cal_dump, ramp_pre, ramp_run;
    logic [4:0] trim;
    logic [7:0] code;
    logic       valid, calibrated;

    tonslope_sequencer dut (.*);

    always #500 clk = !clk;

    // plan of one case
    int case_id, clocks, convert_start, trim_load_start, trim_in_start;
    int override_count, offset_count, event_count;
    int table_signal[WORDS][2];
    int table_reset[WORDS][2];
    int override_signal[MOST_CONVERSIONS];
    int override_reset[MOST_CONVERSIONS];
    bit overridden[MOST_CONVERSIONS];
    int offset_signal[MOST_CONVERSIONS];
    int offset_reset[MOST_CONVERSIONS];
    int event_edge[MOST_EVENTS];
    int event_offset[MOST_EVENTS];
    int event_signal[MOST_EVENTS];
    int event_value[MOST_EVENTS];

    // player state
    int  edge_count;
    int  conversion;
    bit  conversion_calibrating;
    bit  reading_reset;
    bit  reading;
    int  taken;
    int  high_samples;
    int  settle_steps;
    logic [21:0] state, state_last;
    logic [6:0]  controls;
    logic        pd_int_last;

    assign controls = {rst, pd_int, pd_clamp, cal_int, cal_dump, ramp_pre, ramp_run};
    assign state    = {controls, trim, valid, calibrated, code};

    function automatic int limited(int value, int most);
        if (value < 0)
            return 0;
        if (value > most)
            return most;
        return value;
    endfunction

    // Pick the read's count from the plan: an override for this conversion,
    // or the table at the word and calibration seen, plus its offset.
    function automatic int planned_count(bit reset_read, int word);
        int count;
        if (conversion >= 0 && conversion < MOST_CONVERSIONS && overridden[conversion])
            return reset_read ? override_reset[conversion] : override_signal[conversion];
        if (word < 0 || word >= WORDS)
            return 0;
        if (reset_read)
            count = table_reset[word][conversion_calibrating];
        else
            count = table_signal[word][conversion_calibrating];
        if (conversion >= 0 && conversion < MOST_CONVERSIONS)
            count += reset_read ? offset_reset[conversion] : offset_signal[conversion];
        return limited(count, reset_read ? 128 : 384);
    endfunction

    // Play cmp one edge ahead, because the sequencer registers it before
    // counting: high through the last settle step when the ramp starts above
    // the node, then high until high_samples have been counted. Chatter
    // after the crossing, so that a counter that does not stop is seen.
    function automatic logic comparator();
        int ahead;
        if (!reading) begin
            if (settle_steps == 2)
                return logic'(planned_count(reading_reset, trim) > 0);
            return logic'(edge_count % 2);
        end
        ahead = taken + 1;
        if (ahead < high_samples)
            return 1'b1;
        return (ahead > high_samples + 2) && (ahead % 2 == 1);
    endfunction

    task automatic log_state();
        $display("s %0d %b %0d %b %b %0d", edge_count, controls, trim, valid, calibrated, code);
        state_last = state;
    endtask

    // Sample the outputs after each clock edge and play the comparator.
    task automatic after_edge();
        if (state !== state_last)
            log_state();

        if (reading)
            taken++;
        if (ramp_pre === 1'b0 && ramp_run === 1'b0)
            settle_steps++;
        else
            settle_steps = 0;
        if (pd_int === 1'b1 && pd_int_last === 1'b0) begin
            conversion++;
            conversion_calibrating = (cal_int === 1'b1);
            reading_reset = 1'b0;
        end
        if (ramp_run === 1'b1 && !reading) begin
            reading = 1'b1;
            taken = 0;
            high_samples = planned_count(reading_reset, trim);
            $display("p %0d %0d %0d %0d %0d %0d", edge_count, conversion, reading_reset,
                     conversion_calibrating, trim, high_samples);
        end else if (ramp_run !== 1'b1 && reading) begin
            reading = 1'b0;
            reading_reset = 1'b1;
        end
        pd_int_last = pd_int;
        cmp = comparator();
    endtask

    // Read into plain variables first, because Icarus cannot scan into array elements.
    task automatic read_plan(int plan);
        int word, calibrating, index, items, first, second, third, fourth;
        items = $fscanf(plan, " %d %d %d %d %d %d %d %d", case_id, clocks, convert_start,
                        trim_load_start, trim_in_start, override_count, offset_count,
                        event_count);
        if (items != 8)
            $fatal(1, "plan: bad case header");
        for (word = 0; word < WORDS; word++)
            for (calibrating = 0; calibrating < 2; calibrating++)
            begin
                if ($fscanf(plan, " %d %d", first, second) != 2)
                    $fatal(1, "plan: bad table in case %0d", case_id);
                table_signal[word][calibrating] = first;
                table_reset[word][calibrating] = second;
            end
        for (index = 0; index < MOST_CONVERSIONS; index++) begin
            overridden[index] = 1'b0;
            offset_signal[index] = 0;
            offset_reset[index] = 0;
        end
        for (int item = 0; item < override_count; item++) begin
            if ($fscanf(plan, " %d", index) != 1 || index < 0 || index >= MOST_CONVERSIONS)
                $fatal(1, "plan: bad override in case %0d", case_id);
            if ($fscanf(plan, " %d %d", first, second) != 2)
                $fatal(1, "plan: bad override in case %0d", case_id);
            overridden[index] = 1'b1;
            override_signal[index] = first;
            override_reset[index] = second;
        end
        for (int item = 0; item < offset_count; item++) begin
            if ($fscanf(plan, " %d", index) != 1 || index < 0 || index >= MOST_CONVERSIONS)
                $fatal(1, "plan: bad offset in case %0d", case_id);
            if ($fscanf(plan, " %d %d", first, second) != 2)
                $fatal(1, "plan: bad offset in case %0d", case_id);
            offset_signal[index] = first;
            offset_reset[index] = second;
        end
        if (event_count > MOST_EVENTS)
            $fatal(1, "plan: too many events in case %0d", case_id);
        for (int item = 0; item < event_count; item++) begin
            if ($fscanf(plan, " %d %d %d %d", first, second, third, fourth) != 4
                || second < 2 || second > 998)
                $fatal(1, "plan: bad event in case %0d", case_id);
            event_edge[item] = first;
            event_offset[item] = second;
            event_signal[item] = third;
            event_value[item] = fourth;
        end
    endtask

    task automatic apply(int signal, int value);
        case (signal)
            0: convert = value[0];
            1: trim_load = value[0];
            2: trim_in = value[4:0];
            3: rst_n = value[0];
            default: $fatal(1, "plan: unknown signal %0d", signal);
        endcase
    endtask

    // Hold rst_n low for three clocks, release it between edges, then run
    // the planned clocks with the host's events between edges.
    task automatic run_case();
        int next_event, elapsed;
        @(negedge clk);
        rst_n = 1'b0;
        convert = convert_start[0];
        trim_load = trim_load_start[0];
        trim_in = trim_in_start[4:0];
        repeat (3) @(posedge clk);
        #400;
        rst_n = 1'b1;

        $display("c %0d", case_id);
        edge_count = 0;
        conversion = -1;
        conversion_calibrating = 1'b0;
        reading = 1'b0;
        reading_reset = 1'b0;
        taken = 0;
        high_samples = 0;
        settle_steps = 0;
        pd_int_last = pd_int;
        log_state();
        cmp = comparator();

        next_event = 0;
        for (edge_count = 1; edge_count <= clocks; edge_count++) begin
            @(posedge clk);
            #1;
            after_edge();
            elapsed = 1;
            while (next_event < event_count && event_edge[next_event] == edge_count) begin
                #(event_offset[next_event] - elapsed);
                elapsed = event_offset[next_event];
                apply(event_signal[next_event], event_value[next_event]);
                next_event++;
            end
        end
        edge_count = clocks;
        $display("e %0d %0d", case_id, clocks);
    endtask

    initial begin
        string plan_name;
        int plan;
        if (!$value$plusargs("plan=%s", plan_name))
            $fatal(1, "give +plan=FILE");
        plan = $fopen(plan_name, "r");
        if (plan == 0)
            $fatal(1, "cannot open %s", plan_name);
        while (!$feof(plan)) begin
            int peek;
            peek = $fgetc(plan);
            if (peek < 0)
                break;
            if (peek == " " || peek == "\n")
                continue;
            void'($ungetc(peek, plan));
            read_plan(plan);
            run_case();
        end
        $display("done");
        $finish;
    end

endmodule
