// ----------------------------------------------------------------------------------------------------------------
// quarail_trim_reg_tb.sv  Self-checking testbench of the trim register
// ----------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module quarail_trim_reg_tb;

    localparam real PERIOD = 100.0;
    localparam int  FRAME  = 9;
    localparam int  LONGEST = 12;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       csb = 1'b1;
    logic       sdi = 1'b0;
    logic       sdo;
    logic [3:0] trim0;
    logic [3:0] trim1;
    logic [5:0] step0;
    logic [5:0] step1;

    int failures = 0;
    int checks = 0;

    quarail_trim_reg dut (.*);

    // checks
    task automatic check(input string what, input logic [5:0] got, input logic [5:0] expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: %b, expected %b", what, got, expected);
        end
    endtask

    // every output against the four expected codes: {trim0, trim1, step0, step1}
    task automatic check_codes(input string what, input logic [3:0] t0, input logic [3:0] t1,
                               input logic [5:0] s0, input logic [5:0] s1);
        check({what, ", trim0"}, {2'b00, trim0}, {2'b00, t0});
        check({what, ", trim1"}, {2'b00, trim1}, {2'b00, t1});
        check({what, ", step0"}, step0, s0);
        check({what, ", step1"}, step1, s1);
    endtask

    // one frame of nbits, first bit in bits[nbits-1]; sdo sampled at each rising edge
    task automatic frame(input int nbits, input logic [LONGEST-1:0] bits, output logic [LONGEST-1:0] sampled);
        sampled = '0;
        csb = 1'b0;
        #(PERIOD / 2);
        for (int i = nbits - 1; i >= 0; i--) begin
            sdi = bits[i];
            #(PERIOD / 2);
            clk = 1'b1;
            sampled[i] = sdo;
            #(PERIOD / 2);
            clk = 1'b0;
        end
        #(PERIOD / 2);
        csb = 1'b1;
        sdi = 1'b0;
        #(PERIOD);
    endtask

    // field 0 is the CM trim code, field 1 the step code
    function automatic logic [8:0] header(input logic read, input logic channel, input logic field,
                                          input logic [5:0] data);
        return {read, channel, field, data};
    endfunction

    task automatic write_field(input logic channel, input logic field, input logic [5:0] data);
        logic [LONGEST-1:0] sampled;
        frame(FRAME, LONGEST'(header(1'b0, channel, field, data)), sampled);
    endtask

    task automatic read_field(input logic channel, input logic field, output logic [5:0] data);
        logic [LONGEST-1:0] sampled;
        frame(FRAME, LONGEST'(header(1'b1, channel, field, 6'b000000)), sampled);
        data = sampled[5:0];
    endtask

    // the output that a field drives, and the value read back from it
    function automatic logic [5:0] field_output(input int channel, input int field);
        case ({channel[0], field[0]})
            2'b00:   return {2'b00, trim0};
            2'b10:   return {2'b00, trim1};
            2'b01:   return step0;
            default: return step1;
        endcase
    endfunction

    // every field read back against its output
    task automatic check_read_back(input string what);
        logic [5:0] data;
        logic [3:0] t0, t1;
        logic [5:0] s0, s1;
        t0 = trim0;
        t1 = trim1;
        s0 = step0;
        s1 = step1;
        for (int channel = 0; channel < 2; channel++)
            for (int field = 0; field < 2; field++) begin
                read_field(channel[0], field[0], data);
                check($sformatf("%s, read-back of channel %0d field %0d", what, channel, field), data,
                      field_output(channel, field));
            end
        check_codes({what, ", after the reads"}, t0, t1, s0, s1);
    endtask

    // stimulus
    initial begin
        logic [5:0] data;
        logic [3:0] t0, t1;
        logic [5:0] s0, s1;
        logic [LONGEST-1:0] sampled;
        logic [LONGEST-1:0] bits;
        logic [8:0] word;
        int top;

        // power-up: rst_n leaves x only after the flops' processes have started
        #(PERIOD / 10);
        rst_n = 1'b0;
        #(3 * PERIOD);
        rst_n = 1'b1;
        #(PERIOD);

        // reset codes
        check_codes("after reset", 4'd8, 4'd8, 6'd32, 6'd32);
        check_read_back("after reset");

        // every code of every field on both channels; the other three fields keep theirs
        for (int channel = 0; channel < 2; channel++)
            for (int field = 0; field < 2; field++) begin
                top = field ? 64 : 16;
                for (int value = 0; value < top; value++) begin
                    t0 = trim0;
                    t1 = trim1;
                    s0 = step0;
                    s1 = step1;
                    case ({channel[0], field[0]})
                        2'b00:   t0 = value[3:0];
                        2'b10:   t1 = value[3:0];
                        2'b01:   s0 = value[5:0];
                        default: s1 = value[5:0];
                    endcase
                    write_field(channel[0], field[0], value[5:0]);
                    check_codes($sformatf("write %0d to channel %0d field %0d", value, channel, field),
                                t0, t1, s0, s1);
                    read_field(channel[0], field[0], data);
                    check($sformatf("read-back of %0d from channel %0d field %0d", value, channel, field), data,
                          value[5:0]);
                    check_codes($sformatf("after reading %0d from channel %0d field %0d", value, channel, field),
                                t0, t1, s0, s1);
                end
                check_read_back($sformatf("after the writes to channel %0d field %0d", channel, field));
            end

        // distinct codes in the four fields
        write_field(1'b0, 1'b0, 6'd5);
        write_field(1'b1, 1'b0, 6'd10);
        write_field(1'b0, 1'b1, 6'd45);
        write_field(1'b1, 1'b1, 6'd19);
        check_codes("four distinct codes", 4'd5, 4'd10, 6'd45, 6'd19);
        check_read_back("four distinct codes");

        // read frames whose data bits are not zero
        for (int channel = 0; channel < 2; channel++)
            for (int field = 0; field < 2; field++) begin
                frame(FRAME, LONGEST'(header(1'b1, channel[0], field[0], 6'b111111)), sampled);
                check_codes("after a read frame with data bits 111111", 4'd5, 4'd10, 6'd45, 6'd19);
                check($sformatf("read-back of channel %0d field %0d with data bits 111111", channel, field),
                      sampled[5:0], field_output(channel, field));
            end

        // a CM trim write whose top data bits are not zero
        for (int channel = 0; channel < 2; channel++)
            for (int high = 1; high < 4; high++) begin
                write_field(channel[0], 1'b0, {high[1:0], 4'b0011});
                check_codes($sformatf("after a CM write to channel %0d with top bits %0d", channel, high),
                            4'd5, 4'd10, 6'd45, 6'd19);
            end

        // aborted frames of every other length, write and read
        for (int read = 0; read < 2; read++)
            for (int channel = 0; channel < 2; channel++)
                for (int field = 0; field < 2; field++)
                    for (int nbits = 0; nbits <= LONGEST; nbits++) begin
                        if (nbits == FRAME) continue;
                        word = header(read[0], channel[0], field[0], 6'b000011);
                        if (nbits > FRAME) bits = {word, 3'b111} >> (LONGEST - nbits);
                        else               bits = LONGEST'(word >> (FRAME - nbits));
                        frame(nbits, bits, sampled);
                        check_codes($sformatf("after an aborted %0d-bit %s frame to channel %0d field %0d", nbits,
                                              read ? "read" : "write", channel, field), 4'd5, 4'd10, 6'd45, 6'd19);
                    end

        // longer frames whose last nine bits form a write frame
        for (int nbits = FRAME + 1; nbits <= LONGEST; nbits++)
            for (int channel = 0; channel < 2; channel++)
                for (int field = 0; field < 2; field++) begin
                    bits = LONGEST'(header(1'b0, channel[0], field[0], 6'b000011));
                    frame(nbits, bits, sampled);
                    check_codes($sformatf("after a %0d-bit frame ending in a write to channel %0d field %0d",
                                          nbits, channel, field), 4'd5, 4'd10, 6'd45, 6'd19);
                end

        // a frame of more bits than the counter holds
        csb = 1'b0;
        #(PERIOD / 2);
        for (int i = 0; i < 25; i++) begin
            sdi = (i >= 16) ? header(1'b0, 1'b0, 1'b1, 6'b000011) >> (24 - i) : 1'b0;
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        #(PERIOD / 2) csb = 1'b1;
        sdi = 1'b0;
        #(PERIOD);
        check_codes("after a 25-bit frame ending in a write frame", 4'd5, 4'd10, 6'd45, 6'd19);

        // complete writes after the aborted frames
        write_field(1'b1, 1'b0, 6'd3);
        write_field(1'b0, 1'b1, 6'd0);
        check_codes("writes after aborted frames", 4'd5, 4'd3, 6'd0, 6'd19);
        check_read_back("writes after aborted frames");

        // asynchronous reset back to 8 and 32
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(PERIOD / 3);
        check_codes("during reset", 4'd8, 4'd8, 6'd32, 6'd32);
        rst_n = 1'b1;
        #(PERIOD);
        check_read_back("after the second reset");
        write_field(1'b0, 1'b0, 6'd12);
        write_field(1'b1, 1'b1, 6'd63);
        check_codes("first writes after reset", 4'd12, 4'd8, 6'd32, 6'd63);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
