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
    output logic [3:0] trim1,
    output logic [5:0] step0,
    output logic [5:0] step1
);

    localparam logic [3:0] TRIM_RESET   = 4'd8;
    localparam logic [5:0] STEP_RESET   = 6'd32;
    localparam logic [3:0] HEADER_BITS  = 4'd3;
    localparam logic [3:0] FRAME_BITS   = 4'd9;
    localparam logic [3:0] COUNT_LIMIT  = 4'd15;

    logic       fall_toggle;
    logic       seen_toggle;
    logic       frame_start;
    logic [3:0] bit_count;
    logic [8:0] shift;
    logic [5:0] readback;
    logic [5:0] field_value;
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
            bit_count   <= 4'd0;
            shift       <= 9'd0;
        end else begin
            seen_toggle <= fall_toggle;
            if (frame_start) begin
                bit_count <= 4'd1;
                shift     <= {8'd0, sdi};
            end else begin
                if (bit_count != COUNT_LIMIT) bit_count <= bit_count + 4'd1;
                shift <= {shift[7:0], sdi};
            end
        end

    // read-back, clk falling edge
    // The header (read, channel, field) is complete after the third rising edge; the addressed field goes out
    // MSB first on the six rising edges that follow.
    assign field_value = shift[0] ? (shift[1] ? step1 : step0) : {2'b00, shift[1] ? trim1 : trim0};

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            readback <= 6'd0;
        else if (bit_count == HEADER_BITS && shift[2])
            readback <= field_value;
        else
            readback <= {readback[4:0], 1'b0};

    assign sdo = readback[5];

    // code update, csb rising edge
    // The codes load on the rising edge of csb itself, because the serial clock stops with the frame and leaves
    // no clk edge to sample csb with. The port keeps clk low while csb moves, with at least half a period between
    // a csb edge and the nearest rising clk edge (tLEAD, tLAG), and the SDC gives csb the period and waveform of
    // clk, so STA times every crossing between the two.
    // A write to a CM trim field whose two top data bits are not zero loads nothing, so a step code sent with
    // the wrong field bit never lands in a CM trim as its low four bits.
    assign write_frame = !frame_start && bit_count == FRAME_BITS && !shift[8]
                         && (shift[6] || shift[5:4] == 2'b00);

    always_ff @(posedge csb or negedge rst_n)
        if (!rst_n) begin
            trim0 <= TRIM_RESET;
            trim1 <= TRIM_RESET;
            step0 <= STEP_RESET;
            step1 <= STEP_RESET;
        end else if (write_frame) begin
            case (shift[7:6])
                2'b00:   trim0 <= shift[3:0];
                2'b10:   trim1 <= shift[3:0];
                2'b01:   step0 <= shift[5:0];
                default: step1 <= shift[5:0];
            endcase
        end

endmodule
