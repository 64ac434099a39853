// Reset test of the test register: no output may stay unknown through and after reset.

`timescale 1ns/1ps

module kholdo_test_register_reset_tb;

    localparam int          STARTS     = 8;
    localparam int          SEED       = 1913;
    localparam logic [7:0]  ATEST_FRAME = 8'b1010_0010;
    localparam time         TIME_LIMIT = 1ms;

    // One register for each starting state, all reset together
    logic [STARTS-1:0] sclk, sdi, sle, rst_n;
    wire  [STARTS-1:0] sdo, pass_on, atest_on, power_down;

    for (genvar start = 0; start < STARTS; start++) begin : registers
        kholdo_test_register dut (
            .sclk(sclk[start]), .sdi(sdi[start]), .sle(sle[start]), .rst_n(rst_n[start]),
            .sdo(sdo[start]), .pass_on(pass_on[start]), .atest_on(atest_on[start]),
            .power_down(power_down[start])
        );
    end

    int unknown_outputs = 0;
    int checks          = 0;

    // RANDOM LEVELS
    int unsigned random_state = SEED;

    function automatic logic random_level();
        case ($urandom(random_state) % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic [STARTS-1:0] random_levels();
        logic [STARTS-1:0] levels;
        for (int start = 0; start < STARTS; start++)
            levels[start] = random_level();
        return levels;
    endfunction

    // CHECKS
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is
    // known, so each output is tested on its own.
    function automatic int unknown(logic level);
        return level !== 1'b0 && level !== 1'b1;
    endfunction

    task automatic check_known(string when);
        int count;
        for (int start = 0; start < STARTS; start++) begin
            count = unknown(sdo[start]) + unknown(pass_on[start])
                  + unknown(atest_on[start]) + unknown(power_down[start]);
            checks += 4;
            if (count > 0) begin
                unknown_outputs += count;
                $display("unknown output at %0d ns %s, start %0d: sdo %b pass_on %b atest_on %b power_down %b",
                         $time, when, start, sdo[start], pass_on[start], atest_on[start], power_down[start]);
            end
        end
    endtask

    // FRAMES
    task automatic shift_bit(logic [STARTS-1:0] bits);
        sdi = bits;
        #4 sclk = '1;
        #9 sclk = '0;
        #5;
    endtask

    task automatic pulse_sle();
        #4 sle = '1;
        #9 sle = '0;
        #5;
    endtask

    // TIME-OUT
    initial begin
        #TIME_LIMIT;
        $display("time-out: the bench did not reach its end in %0d ns", TIME_LIMIT);
        $finish;
    end

    initial begin
        // UNKNOWN START
        // Start 0 keeps every input unknown. The others move sclk, sdi and sle
        // through random levels, x and z among them, and rst_n starts at x, z
        // or 1.
        for (int step = 0; step < 16; step++) begin
            sclk = random_levels();
            sdi  = random_levels();
            sle  = random_levels();
            sclk[0] = 1'bx;
            sdi[0]  = 1'bx;
            sle[0]  = 1'bx;
            if (step == 0)
                for (int start = 0; start < STARTS; start++)
                    rst_n[start] = start % 3 == 0 ? 1'bx : start % 3 == 1 ? 1'bz : 1'b1;
            #3;
        end

        // RESET HELD
        // Inputs keep moving in reset, and sdi stays unknown.
        rst_n = '0;
        #1 check_known("at reset");
        for (int step = 0; step < 16; step++) begin
            sclk = random_levels();
            sle  = random_levels();
            sdi  = 'x;
            #3 check_known("in reset");
        end

        // RELEASE
        // sclk and sle idle low, sdi still unknown
        sclk = '0;
        sle  = '0;
        #5 check_known("in reset with sclk and sle idle");
        rst_n = '1;
        for (int step = 0; step < 10; step++)
            #3 check_known("after release");

        // CLEARED FRAME LOADED
        // The frame holds no valid key after reset, so sle keeps the code
        // that reset gave, and an unreset code reaches the outputs here.
        pulse_sle();
        for (int step = 0; step < 5; step++)
            #3 check_known("after sle with a cleared frame");

        // RESET IN A FRAME
        // atest is set, then reset comes after half of the next frame has
        // shifted with sdi unknown.
        for (int index = 7; index >= 0; index--)
            shift_bit({STARTS{ATEST_FRAME[index]}});
        pulse_sle();
        for (int index = 0; index < 4; index++)
            shift_bit('x);
        check_known("in a frame");
        #4 rst_n = '0;
        for (int step = 0; step < 5; step++)
            #3 check_known("in reset in a frame");
        rst_n = '1;
        for (int step = 0; step < 10; step++)
            #3 check_known("after release in a frame");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
