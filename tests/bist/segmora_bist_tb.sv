// ----------------------------------------------------------------------------
// segmora_bist_tb.sv: self-checking testbench of the trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module segmora_bist_tb;

    localparam int OPS_PER_CODE   = 320;
    localparam int CYCLES_PER_RUN = 8 * (OPS_PER_CODE + 8) + 16;
    localparam int WATCHDOG       = 12 * CYCLES_PER_RUN;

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

    int failures;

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
    // Reference March C- sequence of one code
    // ------------------------------------------------------------------------

    logic        reference_write [0:OPS_PER_CODE-1];
    logic [3:0]  reference_address [0:OPS_PER_CODE-1];
    logic [15:0] reference_data [0:OPS_PER_CODE-1];

    task automatic add_op(inout int index, input logic write, input int address,
                          input logic checkerboard, input logic polarity);
        logic [15:0] value;
        value = checkerboard ? ((address % 2) ? 16'haaaa : 16'h5555) : 16'h0000;
        reference_write[index]   = write;
        reference_address[index] = address[3:0];
        reference_data[index]    = polarity ? ~value : value;
        index++;
    endtask

    task automatic build_reference();
        int index;
        index = 0;
        for (int background = 0; background < 2; background++) begin
            for (int word = 0; word < 16; word++)
                add_op(index, 1, word, background, 0);
            for (int word = 0; word < 16; word++) begin
                add_op(index, 0, word, background, 0);
                add_op(index, 1, word, background, 1);
            end
            for (int word = 0; word < 16; word++) begin
                add_op(index, 0, word, background, 1);
                add_op(index, 1, word, background, 0);
            end
            for (int word = 15; word >= 0; word--) begin
                add_op(index, 0, word, background, 0);
                add_op(index, 1, word, background, 1);
            end
            for (int word = 15; word >= 0; word--) begin
                add_op(index, 0, word, background, 1);
                add_op(index, 1, word, background, 0);
            end
            for (int word = 0; word < 16; word++)
                add_op(index, 0, word, background, 0);
        end
        if (index != OPS_PER_CODE)
            $fatal(1, "reference holds %0d operations", index);
    endtask

    // ------------------------------------------------------------------------
    // Access monitor
    // ------------------------------------------------------------------------

    // Every access is checked against the reference, and TRIM against the
    // code that the search should be at.
    int accesses;
    int sequence_errors;

    always @(posedge clk) begin
        int op;
        if (ce === 1'b1) begin
            op = accesses % OPS_PER_CODE;
            if (we !== reference_write[op] || a !== reference_address[op]
                || (we === 1'b1 && d !== reference_data[op])
                || trim !== 3'(accesses / OPS_PER_CODE)) begin
                if (sequence_errors < 5)
                    $display("  access %0d: we %b a %0d d %h trim %0d, expected we %b a %0d d %h trim %0d",
                             accesses, we, a, d, trim, reference_write[op],
                             reference_address[op], reference_data[op],
                             accesses / OPS_PER_CODE);
                sequence_errors++;
            end
            accesses++;
        end
    end

    // ------------------------------------------------------------------------
    // One trim search
    // ------------------------------------------------------------------------

    task automatic check(input string name, input logic condition);
        if (condition !== 1'b1) begin
            $display("  FAIL %s", name);
            failures++;
        end
    endtask

    task automatic run_search(input string name, input int expected_trim,
                              input logic expected_pass, input logic expected_reject,
                              input int codes);
        int cycles;

        accesses        = 0;
        sequence_errors = 0;
        macro.unknown_inputs = 0;
        macro.trim_changes_in_access = 0;

        @(negedge clk);
        start = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLES_PER_RUN) begin
            @(negedge clk);
            cycles++;
        end

        $display("%-12s trim %0d pass %b reject %b after %0d accesses, %0d cycles",
                 name, trim, pass, reject, accesses, cycles);
        check({name, ": done"}, done === 1'b1);
        check({name, ": trim"}, trim === 3'(expected_trim));
        check({name, ": pass"}, pass === expected_pass);
        check({name, ": reject"}, reject === expected_reject);
        check({name, ": codes tried"}, accesses == codes * OPS_PER_CODE);
        check({name, ": March C- sequence"}, sequence_errors == 0);
        check({name, ": macro inputs known"}, macro.unknown_inputs == 0);
        check({name, ": TRIM static in accesses"}, macro.trim_changes_in_access == 0);

        // Results hold through the handshake
        repeat (3) @(negedge clk);
        check({name, ": done held"}, done === 1'b1);
        check({name, ": CE low when done"}, ce === 1'b0);
        start = 1'b0;
        repeat (2) @(negedge clk);
        check({name, ": done released"}, done === 1'b0);
        check({name, ": trim held"}, trim === 3'(expected_trim));
        check({name, ": reject held"}, reject === expected_reject);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // One hex digit a column, column 15 first
    task automatic set_codes(input logic [63:0] first_codes);
        macro.clear_faults();
        for (int column = 0; column < 16; column++)
            macro.first_code[column] = first_codes[4 * column +: 4];
    endtask

    initial begin
        failures = 0;
        build_reference();

        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        set_codes(64'h0000_0000_0000_0000);
        run_search("pass at 0", 1, 1'b1, 1'b0, 1);

        set_codes(64'h0010_0020_0103_0210);
        run_search("pass at 3", 4, 1'b1, 1'b0, 4);

        set_codes(64'h2000_0000_5000_0006);
        run_search("pass at 6", 7, 1'b1, 1'b0, 7);

        set_codes(64'h7000_0000_0000_0000);
        run_search("pass at 7", 7, 1'b1, 1'b1, 8);

        set_codes(64'h0000_0008_0000_0000);
        run_search("no pass", 7, 1'b0, 1'b1, 8);

        set_codes(64'h0000_0000_0000_0000);
        macro.stuck_enable  = 1'b1;
        macro.stuck_address = 4'd9;
        macro.stuck_bit     = 3;
        macro.stuck_value   = 1'b1;
        run_search("stuck bit", 7, 1'b0, 1'b1, 8);

        // Aggressor above the victim, so only the upward r1 element sees it
        set_codes(64'h0000_0000_0000_0000);
        macro.coupling_enable   = 1'b1;
        macro.aggressor_address = 4'd12;
        macro.victim_address    = 4'd4;
        macro.coupling_bit      = 7;
        run_search("coupling", 7, 1'b0, 1'b1, 8);

        // The first and last reads of code 0, each compared once
        set_codes(64'h0000_0000_0000_0000);
        macro.flipped_read = 0;
        run_search("first read", 2, 1'b1, 1'b0, 2);

        set_codes(64'h0000_0000_0000_0000);
        macro.flipped_read = OPS_PER_CODE / 2 - 1;
        run_search("last read", 2, 1'b1, 1'b0, 2);

        // A search after a reject starts clean
        set_codes(64'h0000_0000_0000_0000);
        run_search("pass again", 1, 1'b1, 1'b0, 1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
