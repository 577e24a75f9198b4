// ----------------------------------------------------------------------------
// segmora_bist_replay_tb.sv: trim search replayed on a probe's pass mask
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module segmora_bist_replay_tb;

    localparam int OPS_PER_CODE   = 320;
    localparam int CYCLES_PER_RUN = 8 * (OPS_PER_CODE + 8) + 16;
    localparam int WATCHDOG       = 2 * CYCLES_PER_RUN;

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

    int          mask_value;
    logic [7:0]  mask;

    segmora_bist dut (.*);

    segmora_model macro (
        .CLK  (clk),
        .CE   (ce),
        .WE   (we),
        .A    (a),
        .D    (d),
        .TRIM (trim),
        .Q    (q)
    );

    initial clk = 1'b0;
    always #5 clk = !clk;

    initial begin
        repeat (WATCHDOG) @(posedge clk);
        $fatal(1, "watchdog: no end after %0d cycles", WATCHDOG);
    end

    // ------------------------------------------------------------------------
    // Pass mask
    // ------------------------------------------------------------------------

    // Icarus reads a garbled %d plusarg as 0 with only a warning, so the
    // mask is taken as text and its digits are checked here.
    initial begin
        string text;
        logic  valid;

        if (!$value$plusargs("mask=%s", text))
            $fatal(1, "no +mask=N given");
        valid = (text.len() >= 1) && (text.len() <= 3);
        for (int index = 0; index < text.len(); index++)
            if (text[index] < "0" || text[index] > "9")
                valid = 1'b0;
        mask_value = valid ? text.atoi() : 256;
        if (mask_value > 255)
            $fatal(1, "mask '%s' is not an 8-bit decimal value", text);
        mask = mask_value[7:0];
    end

    // At a failing code every column reads its offset value. The fault is
    // set again on every TRIM change, so the macro follows the code that the
    // controller drives, and a fail above a pass stays as probed.
    task automatic apply_code();
        for (int column = 0; column < 16; column++)
            macro.first_code[column] = (mask[trim] === 1'b1) ? 0 : 8;
    endtask

    always @(trim)
        apply_code();

    // ------------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------------

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        apply_code();

        @(negedge clk);
        start = 1'b1;
        while (done !== 1'b1)
            @(negedge clk);

        $display("trim = %0d", trim);
        $display("reject = %0d", reject);
        $display("done = %0d", done);
        $finish;
    end

endmodule
