// Self-checking bench of the test register against a model of the frame rules.

`timescale 1ns/1ps

module kholdo_test_register_tb;

    localparam int          SEED         = 4711;
    localparam int          RANDOM_STEPS = 3000;
    localparam logic [3:0]  FRAME_KEY    = 4'b1010;
    localparam time         TIME_LIMIT   = 20ms;

    typedef enum logic [1:0] {
        NORMAL     = 2'b00,
        PASS_ON    = 2'b01,
        ATEST      = 2'b10,
        POWER_DOWN = 2'b11
    } mode_t;

    logic sclk  = 1'b0;
    logic sdi   = 1'b0;
    logic sle   = 1'b0;
    logic rst_n = 1'b1;
    wire  sdo, pass_on, atest_on, power_down;

    kholdo_test_register dut (
        .sclk(sclk), .sdi(sdi), .sle(sle), .rst_n(rst_n),
        .sdo(sdo), .pass_on(pass_on), .atest_on(atest_on), .power_down(power_down)
    );

    int failures = 0;
    int checks   = 0;

    // REFERENCE MODEL
    // The model keeps every bit shifted since the last reset. The frame is the
    // last eight of them, with zeros in front while fewer have been shifted.
    logic  history[$];
    mode_t model_mode = NORMAL;

    function automatic logic [7:0] model_frame();
        logic [7:0] frame = '0;
        for (int age = 0; age < 8 && age < history.size(); age++)
            frame[age] = history[history.size() - 1 - age];
        return frame;
    endfunction

    function automatic mode_t frame_rule(logic [7:0] frame, mode_t kept);
        logic [3:0] key      = frame[7:4];
        logic [1:0] reserved = frame[3:2];
        logic [1:0] code     = frame[1:0];
        if (key == FRAME_KEY && reserved == 2'b00)
            return mode_t'(code);
        return kept;
    endfunction

    // COVERAGE
    bit transition_seen [4][4];
    bit wrong_key_seen  [16];
    bit reserved_seen   [4];
    int short_frames    = 0;
    int long_frames     = 0;
    int mid_frame_loads = 0;
    int resets          = 0;

    function automatic void note_load(logic [7:0] frame, mode_t previous);
        if (frame[7:4] != FRAME_KEY)
            wrong_key_seen[frame[7:4]] = 1'b1;
        else if (frame[3:2] != 2'b00)
            reserved_seen[frame[3:2]] = 1'b1;
        else
            transition_seen[previous][frame[1:0]] = 1'b1;
    endfunction

    // CHECKS
    task automatic compare(string where, string name, logic seen, logic expected);
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("mismatch at %0d ns after %s (model frame %b): %s expected %b, seen %b",
                     $time, where, model_frame(), name, expected, seen);
        end
    endtask

    task automatic check_outputs(string where);
        logic [7:0] frame = model_frame();
        compare(where, "sdo",        sdo,        frame[7]);
        compare(where, "pass_on",    pass_on,    model_mode == PASS_ON);
        compare(where, "atest_on",   atest_on,   model_mode == ATEST);
        compare(where, "power_down", power_down, model_mode == POWER_DOWN);
        // Icarus 13 miscounts $countones of a concatenation, so the high outputs are added up.
        checks++;
        if ((pass_on === 1'b1) + (atest_on === 1'b1) + (power_down === 1'b1) > 1) begin
            failures++;
            $display("mismatch at %0d ns after %s: one-hot expected, seen pass_on %b atest_on %b power_down %b",
                     $time, where, pass_on, atest_on, power_down);
        end
    endtask

    // Mode outputs may move only at a rising edge of sle or at reset.
    time last_sle_rise  = 0;
    time last_reset     = 0;
    bit  watch_outputs  = 1'b0;

    always @(posedge sle)   last_sle_rise = $time;
    always @(negedge rst_n) last_reset = $time;

    always @(pass_on or atest_on or power_down) begin
        if (watch_outputs && $time != last_sle_rise && $time != last_reset) begin
            failures++;
            $display("mismatch at %0d ns: mode outputs expected to hold away from sle rising edges, seen pass_on %b atest_on %b power_down %b",
                     $time, pass_on, atest_on, power_down);
        end
    end

    // PIN EDGES
    // Each edge moves the model as the frame rules say, then the outputs are
    // compared 1 ns later.
    task automatic set_sclk(logic level);
        if (level && !sclk && rst_n)
            history.push_back(sdi);
        sclk = level;
        #1 check_outputs(level ? "sclk rise" : "sclk fall");
    endtask

    task automatic set_sle(logic level);
        if (level && !sle && rst_n) begin
            note_load(model_frame(), model_mode);
            model_mode = frame_rule(model_frame(), model_mode);
        end
        sle = level;
        #1 check_outputs(level ? "sle rise" : "sle fall");
    endtask

    task automatic set_reset(logic level);
        if (!level) begin
            history.delete();
            model_mode = NORMAL;
            resets++;
        end
        rst_n = level;
        #1 check_outputs(level ? "reset release" : "reset");
    endtask

    // FRAMES
    task automatic shift_bit(logic bit_value);
        sdi = bit_value;
        #4 set_sclk(1'b1);
        #9 set_sclk(1'b0);
        #5;
    endtask

    // shifts the low count bits of bits, the highest first
    task automatic shift_frame(logic [15:0] bits, int count);
        for (int index = count - 1; index >= 0; index--)
            shift_bit(bits[index]);
        if (count < 8 && count > 0)
            short_frames++;
        if (count > 8)
            long_frames++;
    endtask

    task automatic pulse_sle();
        #4 set_sle(1'b1);
        #9 set_sle(1'b0);
        #5;
    endtask

    task automatic pulse_reset();
        #4 set_reset(1'b0);
        #9 set_reset(1'b1);
        #5;
    endtask

    task automatic load_frame(logic [7:0] frame);
        shift_frame(frame, 8);
        pulse_sle();
    endtask

    task automatic set_mode(mode_t mode);
        load_frame({FRAME_KEY, 2'b00, mode});
    endtask

    // sle rises after the first part of the frame and stays high while the rest shifts
    task automatic shift_with_sle_high(logic [7:0] frame, int split);
        shift_frame(frame >> (8 - split), split);
        #4 set_sle(1'b1);
        shift_frame(frame, 8 - split);
        #4 set_sle(1'b0);
        #5;
        mid_frame_loads++;
    endtask

    // RANDOM STEPS
    int unsigned random_state = SEED;

    function automatic int unsigned draw_word();
        return $urandom(random_state);
    endfunction

    function automatic int unsigned draw(int unsigned low, int unsigned high);
        return low + draw_word() % (high - low + 1);
    endfunction

    function automatic logic [7:0] random_frame();
        int kind = draw(0, 9);
        logic [7:0] frame = draw_word();
        if (kind < 6)
            frame[7:2] = {FRAME_KEY, 2'b00};
        else if (kind < 8)
            frame[7:4] = FRAME_KEY;
        return frame;
    endfunction

    task automatic random_step();
        int action = draw(0, 99);
        int count;
        if (action < 45) begin
            load_frame(random_frame());
        end else if (action < 60) begin
            count = draw(1, 12);
            shift_frame({random_frame(), random_frame()}, count);
            pulse_sle();
        end else if (action < 70) begin
            shift_frame(draw_word(), draw(1, 7));
        end else if (action < 78) begin
            pulse_sle();
        end else if (action < 86) begin
            shift_with_sle_high(random_frame(), draw(1, 7));
        end else if (action < 94) begin
            shift_frame(draw_word(), draw(0, 7));
            pulse_reset();
        end else begin
            #4 set_sle(1'b1);
            #(draw(1, 5)) set_reset(1'b0);
            #(draw(1, 5)) set_reset(1'b1);
            #(draw(1, 5)) set_sle(1'b0);
            #5;
        end
    endtask

    // TIME-OUT
    initial begin
        #TIME_LIMIT;
        $display("time-out: the bench did not reach its end in %0d ns", TIME_LIMIT);
        $finish;
    end

    initial begin
        logic [7:0] first;

        // START FROM RESET
        #5 set_reset(1'b0);
        #10 set_reset(1'b1);
        watch_outputs = 1'b1;
        #5;

        // EVERY CODE FROM EVERY MODE
        for (int previous = 0; previous < 4; previous++)
            for (int next_code = 0; next_code < 4; next_code++) begin
                set_mode(mode_t'(previous));
                set_mode(mode_t'(next_code));
            end

        // WRONG KEYS
        for (int key = 0; key < 16; key++) begin
            if (key == FRAME_KEY)
                continue;
            for (int previous = 0; previous < 4; previous++)
                for (int code = 0; code < 4; code++) begin
                    set_mode(mode_t'(previous));
                    load_frame({key[3:0], 2'b00, code[1:0]});
                end
        end

        // NON-ZERO RESERVED BITS
        for (int reserved = 1; reserved < 4; reserved++)
            for (int previous = 0; previous < 4; previous++)
                for (int code = 0; code < 4; code++) begin
                    set_mode(mode_t'(previous));
                    load_frame({FRAME_KEY, reserved[1:0], code[1:0]});
                end

        // NINE-BIT FRAMES
        // The first bit falls out, so the last eight apply.
        for (int lead = 0; lead < 2; lead++)
            for (int previous = 0; previous < 4; previous++)
                for (int code = 0; code < 4; code++) begin
                    set_mode(mode_t'(previous));
                    shift_frame({lead[0], FRAME_KEY, 2'b00, code[1:0]}, 9);
                    pulse_sle();
                end

        // SEVEN-BIT FRAMES
        // The last bit of the frame before stays as bit 7. Pass on and power
        // down end in 1, so the key is whole after them and broken otherwise.
        for (int previous = 0; previous < 4; previous++)
            for (int code = 0; code < 4; code++) begin
                set_mode(mode_t'(previous));
                shift_frame({FRAME_KEY[2:0], 2'b00, code[1:0]}, 7);
                pulse_sle();
            end
        load_frame(8'b0000_0101);
        shift_frame(7'b010_0011, 7);
        pulse_sle();
        load_frame(8'b1110_1000);
        shift_frame(7'b010_0001, 7);
        pulse_sle();

        // SLE DURING SHIFTING
        // A pulse after split bits applies what the register holds then.
        for (int split = 1; split < 8; split++)
            for (int previous = 0; previous < 4; previous++) begin
                set_mode(mode_t'(previous));
                first = {FRAME_KEY, 2'b00, 2'(3 - previous)};
                shift_frame(first >> (8 - split), split);
                pulse_sle();
                shift_frame(first, 8 - split);
                pulse_sle();
                mid_frame_loads++;
            end
        // a key and reserved bits made whole by four bits of the next frame
        load_frame(8'b0000_1010);
        shift_frame(4'b0011, 4);
        pulse_sle();
        shift_frame(4'b1010, 4);
        pulse_sle();
        mid_frame_loads++;
        // sle high while the frame shifts, its fall moves nothing
        for (int split = 1; split < 8; split++)
            for (int previous = 0; previous < 4; previous++) begin
                set_mode(mode_t'(previous));
                shift_with_sle_high({FRAME_KEY, 2'b00, 2'(previous + 1)}, split);
                pulse_sle();
            end

        // RESET IN A FRAME
        for (int split = 0; split < 8; split++)
            for (int previous = 1; previous < 4; previous++) begin
                set_mode(mode_t'(previous));
                first = {FRAME_KEY, 2'b00, 2'(previous)};
                shift_frame(first >> (8 - split), split);
                pulse_reset();
                shift_frame(first, 8 - split);
                pulse_sle();
                set_mode(mode_t'(previous));
            end

        // RESET WHILE SCLK RUNS
        // Edges of sclk in reset shift nothing, nor does sclk falling after release.
        for (int previous = 1; previous < 4; previous++) begin
            set_mode(mode_t'(previous));
            #4 set_reset(1'b0);
            shift_frame({FRAME_KEY, 2'b00, 2'(previous)}, 8);
            sdi = 1'b1;
            #4 set_sclk(1'b1);
            #4 set_reset(1'b1);
            #4 set_sclk(1'b0);
            pulse_sle();
            shift_frame(8'b1111_1111, 7);
            pulse_sle();
        end

        // RESET AROUND SLE EDGES
        for (int previous = 1; previous < 4; previous++) begin
            // 1 ns before sle rises, sle rises in reset, release with sle high
            set_mode(mode_t'(previous));
            shift_frame({FRAME_KEY, 2'b00, 2'(previous - 1)}, 8);
            #4 set_reset(1'b0);
            set_sle(1'b1);
            #4 set_reset(1'b1);
            #4 set_sle(1'b0);
            #5;

            // 1 ns after sle rises
            set_mode(mode_t'(previous));
            shift_frame({FRAME_KEY, 2'b00, 2'(previous - 1)}, 8);
            #4 set_sle(1'b1);
            set_reset(1'b0);
            #4 set_reset(1'b1);
            #4 set_sle(1'b0);
            #5;

            // released 1 ns before sle rises
            set_mode(mode_t'(previous));
            #4 set_reset(1'b0);
            #4 set_reset(1'b1);
            set_sle(1'b1);
            #4 set_sle(1'b0);
            shift_frame({FRAME_KEY, 2'b00, 2'(previous)}, 8);
            #4 set_reset(1'b0);
            #4 set_reset(1'b1);
            set_sle(1'b1);
            #4 set_sle(1'b0);
            #5;

            // in reset across a whole sle pulse
            set_mode(mode_t'(previous));
            shift_frame({FRAME_KEY, 2'b00, 2'(previous)}, 8);
            #4 set_reset(1'b0);
            pulse_sle();
            #4 set_reset(1'b1);
            pulse_sle();
            #5;
        end

        // RESET BETWEEN FRAMES
        for (int previous = 0; previous < 4; previous++)
            for (int next_code = 0; next_code < 4; next_code++) begin
                set_mode(mode_t'(previous));
                pulse_reset();
                set_mode(mode_t'(next_code));
            end

        // RANDOM STEPS
        for (int step = 0; step < RANDOM_STEPS; step++)
            random_step();

        // COVERAGE CHECKS
        for (int previous = 0; previous < 4; previous++)
            for (int next_code = 0; next_code < 4; next_code++) begin
                checks++;
                if (!transition_seen[previous][next_code]) begin
                    failures++;
                    $display("mismatch: a valid frame from code %0d to code %0d expected, none seen", previous, next_code);
                end
            end
        for (int key = 0; key < 16; key++) begin
            if (key == FRAME_KEY)
                continue;
            checks++;
            if (!wrong_key_seen[key]) begin
                failures++;
                $display("mismatch: a frame with key %b expected, none seen", key[3:0]);
            end
        end
        for (int reserved = 1; reserved < 4; reserved++) begin
            checks++;
            if (!reserved_seen[reserved]) begin
                failures++;
                $display("mismatch: a frame with reserved bits %b expected, none seen", reserved[1:0]);
            end
        end
        $display("shifts of 7 bits or fewer %0d, of 9 or more %0d, loads inside a frame %0d, resets %0d",
                 short_frames, long_frames, mid_frame_loads, resets);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
