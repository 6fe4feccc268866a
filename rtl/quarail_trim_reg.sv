// ----------------------------------------------------------------------------------------------------------------
// quarail_trim_reg.sv  Serial trim register for both Quarail channels
// ----------------------------------------------------------------------------------------------------------------

// d_cosim runs the register in Icarus, which needs a timescale.

`timescale 1ns / 1ps

module quarail_trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       csb,
    input  logic       sdi,
    output logic       sdo,
    output logic [3:0] trim0,
    output logic [3:0] trim1
);

    localparam logic [3:0] RESET_CODE  = 4'd8;
    localparam logic [2:0] FRAME_BITS  = 3'd6;
    localparam logic [2:0] COUNT_LIMIT = 3'd7;

    logic       fall_toggle;
    logic       seen_toggle;
    logic       frame_start;
    logic [2:0] bit_count;
    logic [5:0] shift;
    logic [3:0] readback;
    logic       write_frame;

    // frame start, csb falling edge
    // csb never clears the frame counter, which would race the code load. A toggle pair (fall_toggle here,
    // seen_toggle on clk) marks the first bit of a frame instead.
    always_ff @(negedge csb or negedge rst_n)
        if (!rst_n) fall_toggle <= 1'b0;
        else        fall_toggle <= ~seen_toggle;

    assign frame_start = fall_toggle ^ seen_toggle;

    // bit counter and shift register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            seen_toggle <= 1'b0;
            bit_count   <= 3'd0;
            shift       <= 6'd0;
        end else begin
            seen_toggle <= fall_toggle;
            if (frame_start) begin
                bit_count <= 3'd1;
                shift     <= {5'd0, sdi};
            end else begin
                if (bit_count != COUNT_LIMIT) bit_count <= bit_count + 3'd1;
                shift <= {shift[4:0], sdi};
            end
        end

    // read-back, clk falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            readback <= 4'd0;
        else if (bit_count == 3'd2 && shift[1])
            readback <= shift[0] ? trim1 : trim0;
        else
            readback <= {readback[2:0], 1'b0};

    assign sdo = readback[3];

    // code update, csb rising edge
    // The codes load on the rising edge of csb itself, because the serial clock stops with the frame and leaves
    // no clk edge to sample csb with. The port keeps clk low while csb moves, with at least half a period between
    // a csb edge and the nearest rising clk edge (tLEAD, tLAG), and the SDC gives csb the period and waveform of
    // clk, so STA times every crossing between the two.
    assign write_frame = !frame_start && bit_count == FRAME_BITS && !shift[5];

    always_ff @(posedge csb or negedge rst_n)
        if (!rst_n) begin
            trim0 <= RESET_CODE;
            trim1 <= RESET_CODE;
        end else if (write_frame) begin
            if (shift[4]) trim1 <= shift[3:0];
            else          trim0 <= shift[3:0];
        end

endmodule
