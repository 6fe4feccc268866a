// ----------------------------------------------------------------------------------------------------------------
// quarail_trim_reg_reset_tb.sv  Reset test: no unknown output after reset
// ----------------------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module quarail_trim_reg_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk;
    logic       rst_n;
    logic       csb;
    logic       sdi;
    logic       sdo;
    logic [3:0] trim0;
    logic [3:0] trim1;
    logic [5:0] step0;
    logic [5:0] step1;

    int unknowns = 0;
    int samples = 0;

    quarail_trim_reg dut (.*);

    task automatic sample_outputs(input string when);
        samples++;
        if ((^{sdo, trim0, trim1, step0, step1}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %s: sdo %b, trim0 %b, trim1 %b, step0 %b, step1 %b", when, sdo, trim0, trim1, step0,
                     step1);
        end
    endtask

    // The inputs power up unknown and reach their idle levels only while rst_n is low.
    initial begin
        #(PERIOD / 10);
        rst_n = 1'b0;
        #(PERIOD);
        clk = 1'b0;
        csb = 1'b1;
        sdi = 1'b0;
        #(PERIOD);
        sample_outputs("in reset");
        rst_n = 1'b1;
        #(PERIOD);
        sample_outputs("after reset");

        // clk running with csb high
        repeat (8) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            sample_outputs("clk running, csb high");
        end

        // an empty frame
        #(PERIOD) csb = 1'b0;
        #(PERIOD) csb = 1'b1;
        #(PERIOD);
        sample_outputs("after an empty frame");

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
