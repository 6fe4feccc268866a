// ----------------------------------------------------------------------------------------------------------------
// quarail_trim_reg_tb.sv  Self-checking testbench of the trim register
// ----------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module quarail_trim_reg_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       csb = 1'b1;
    logic       sdi = 1'b0;
    logic       sdo;
    logic [3:0] trim0;
    logic [3:0] trim1;

    int failures = 0;
    int checks = 0;

    quarail_trim_reg dut (.*);

    // checks
    task automatic check(input string what, input logic [3:0] got, input logic [3:0] expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: %b, expected %b", what, got, expected);
        end
    endtask

    task automatic check_codes(input string what, input logic [3:0] code0, input logic [3:0] code1);
        check({what, ", trim0"}, trim0, code0);
        check({what, ", trim1"}, trim1, code1);
    endtask

    // one frame of nbits, first bit in bits[nbits-1]; sdo sampled at each rising edge
    task automatic frame(input int nbits, input logic [7:0] bits, output logic [7:0] sampled);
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

    task automatic write_code(input logic channel, input logic [3:0] code);
        logic [7:0] sampled;
        frame(6, {2'b00, 1'b0, channel, code}, sampled);
    endtask

    task automatic read_code(input logic channel, output logic [3:0] code);
        logic [7:0] sampled;
        frame(6, {2'b00, 1'b1, channel, 4'b0000}, sampled);
        code = sampled[3:0];
    endtask

    // stimulus
    initial begin
        logic [3:0] code;
        logic [3:0] other;
        logic [3:0] expected0;
        logic [3:0] expected1;
        logic [7:0] sampled;
        logic [7:0] bits;

        // power-up: rst_n leaves x only after the flops' processes have started
        #(PERIOD / 10);
        rst_n = 1'b0;
        #(3 * PERIOD);
        rst_n = 1'b1;
        #(PERIOD);

        // reset code
        check_codes("after reset", 4'd8, 4'd8);
        read_code(1'b0, code);
        check("read-back of channel 0 after reset", code, 4'd8);
        read_code(1'b1, code);
        check("read-back of channel 1 after reset", code, 4'd8);

        // every code on both channels
        for (int channel = 0; channel < 2; channel++)
            for (int value = 0; value < 16; value++) begin
                other = channel ? trim0 : trim1;
                write_code(channel[0], value[3:0]);
                if (channel) check_codes($sformatf("write %0d to channel 1", value), other, value[3:0]);
                else         check_codes($sformatf("write %0d to channel 0", value), value[3:0], other);
                expected0 = trim0;
                expected1 = trim1;
                read_code(channel[0], code);
                check($sformatf("read-back of %0d from channel %0d", value, channel), code, value[3:0]);
                check_codes($sformatf("after reading channel %0d", channel), expected0, expected1);
                read_code(!channel[0], code);
                check($sformatf("read-back of the other channel after writing %0d", value), code,
                      channel ? expected0 : expected1);
                check_codes("after reading the other channel", expected0, expected1);
            end

        // read frames whose code bits are not zero
        write_code(1'b0, 4'd5);
        write_code(1'b1, 4'd10);
        for (int channel = 0; channel < 2; channel++) begin
            frame(6, {2'b00, 1'b1, channel[0], 4'b1111}, sampled);
            check_codes("after a read frame with code bits 1111", 4'd5, 4'd10);
            check($sformatf("read-back of channel %0d with code bits 1111", channel), sampled[3:0],
                  channel ? 4'd10 : 4'd5);
        end

        // aborted write frames of every other length
        for (int channel = 0; channel < 2; channel++)
            for (int nbits = 0; nbits <= 8; nbits++) begin
                if (nbits == 6) continue;
                bits = {2'b00, 1'b0, channel[0], 4'b0011};
                if (nbits > 6) bits = {bits[5:0], 2'b11} >> (8 - nbits);
                else           bits = bits >> (6 - nbits);
                frame(nbits, bits, sampled);
                check_codes($sformatf("after an aborted %0d-bit write frame to channel %0d", nbits, channel),
                            4'd5, 4'd10);
            end

        // a 7- or 8-bit frame whose last six bits form a write frame
        frame(7, {1'b0, 1'b0, 6'b000011}, sampled);
        check_codes("after a 7-bit frame ending in a write frame", 4'd5, 4'd10);
        frame(8, {2'b00, 6'b010011}, sampled);
        check_codes("after an 8-bit frame ending in a write frame", 4'd5, 4'd10);

        // aborted read frames
        for (int nbits = 0; nbits <= 8; nbits++) begin
            if (nbits == 6) continue;
            bits = {2'b00, 6'b110000};
            if (nbits > 6) bits = {bits[5:0], 2'b00} >> (8 - nbits);
            else           bits = bits >> (6 - nbits);
            frame(nbits, bits, sampled);
            check_codes($sformatf("after an aborted %0d-bit read frame", nbits), 4'd5, 4'd10);
        end

        // a complete write after the aborted frames
        write_code(1'b1, 4'd3);
        check_codes("write after aborted frames", 4'd5, 4'd3);

        // asynchronous reset back to 8
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(PERIOD / 3);
        check_codes("during reset", 4'd8, 4'd8);
        rst_n = 1'b1;
        #(PERIOD);
        write_code(1'b0, 4'd12);
        check_codes("first write after reset", 4'd12, 4'd8);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
