// ----------------------------------------------------------------------------
// segmora_bist_reset_tb.sv: unknown outputs after one reset edge
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module segmora_bist_reset_tb;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        done;
    logic        pass;
    logic        reject;
    logic        ce;
    logic        we;
    logic [3:0]  a;
    logic [15:0] d;
    logic [15:0] q;
    logic [2:0]  trim;

    int unknowns;

    segmora_bist dut (.*);

    task automatic count(input logic unknown);
        if (unknown !== 1'b0)
            unknowns++;
    endtask

    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        start = 'x;
        q     = 'x;
        unknowns = 0;

        #5 clk = 1'b1;
        #1;

        count($isunknown(done));
        count($isunknown(pass));
        count($isunknown(reject));
        count($isunknown(ce));
        count($isunknown(we));
        count($isunknown(a));
        count($isunknown(d));
        count($isunknown(trim));

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
