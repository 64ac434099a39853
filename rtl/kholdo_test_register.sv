// Serial test register that selects the regulator's test mode.

`timescale 1ns/1ps

module kholdo_test_register (
    input  logic sclk,
    input  logic sdi,
    input  logic sle,
    input  logic rst_n,
    output logic sdo,
    output logic pass_on,
    output logic atest_on,
    output logic power_down
);

    localparam logic [3:0] KEY = 4'b1010;

    localparam logic [1:0] CODE_NORMAL     = 2'b00;
    localparam logic [1:0] CODE_PASS_ON    = 2'b01;
    localparam logic [1:0] CODE_ATEST      = 2'b10;
    localparam logic [1:0] CODE_POWER_DOWN = 2'b11;

    logic [7:0] frame;
    logic [1:0] code;
    logic       frame_valid;
    logic [1:0] code_next;

    // SHIFT REGISTER
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            frame <= '0;
        else
            frame <= {frame[6:0], sdi};
    end

    assign sdo = frame[7];

    // FRAME CHECK
    assign frame_valid = (frame[7:4] == KEY) && (frame[3:2] == 2'b00);
    assign code_next   = frame_valid ? frame[1:0] : code;

    // LOAD ON SLE
    // sle clocks the code and mode flip-flops directly as a second clock, and
    // its rising edge must keep clear of the rising edges of sclk. The outputs
    // then change only at that edge or at reset, never while a frame shifts.
    always_ff @(posedge sle or negedge rst_n) begin
        if (!rst_n) begin
            code       <= CODE_NORMAL;
            pass_on    <= 1'b0;
            atest_on   <= 1'b0;
            power_down <= 1'b0;
        end else begin
            code       <= code_next;
            pass_on    <= (code_next == CODE_PASS_ON);
            atest_on   <= (code_next == CODE_ATEST);
            power_down <= (code_next == CODE_POWER_DOWN);
        end
    end

endmodule
