// ----------------------------------------------------------------------------
// segmora_model.sv: behavioural Segmora macro with trim and cell faults
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module segmora_model (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

    // Q is unknown from the hold time to the access time after a read edge
    localparam real HOLD_NS   = 1.0;
    localparam real ACCESS_NS = 4.5;

    logic [15:0] memory [0:15];

    // ------------------------------------------------------------------------
    // Fault settings, written by the testbench
    // ------------------------------------------------------------------------

    // A column reads its own offset value while TRIM is below its code
    int          first_code [0:15];
    logic [15:0] offset_value;

    logic        stuck_enable;
    logic [3:0]  stuck_address;
    int          stuck_bit;
    logic        stuck_value;

    // A rising write on the aggressor bit clears the victim bit
    logic        coupling_enable;
    logic [3:0]  aggressor_address;
    logic [3:0]  victim_address;
    int          coupling_bit;

    // One read, counted from the last clear, returns bit 0 inverted
    int          flipped_read;

    // ------------------------------------------------------------------------
    // Counters read by the testbench
    // ------------------------------------------------------------------------

    int unknown_inputs;
    int trim_changes_in_access;
    int reads;
    logic active;

    task automatic clear_faults();
        for (int column = 0; column < 16; column++)
            first_code[column] = 0;
        offset_value    = 16'h0f33;
        stuck_enable    = 1'b0;
        coupling_enable = 1'b0;
        flipped_read    = -1;
        reads           = 0;
        unknown_inputs  = 0;
        trim_changes_in_access = 0;
    endtask

    initial begin
        clear_faults();
        active = 1'b0;
        Q = 'x;
    end

    // ------------------------------------------------------------------------
    // Access
    // ------------------------------------------------------------------------

    function automatic logic [15:0] stored(input logic [3:0] address);
        logic [15:0] value;
        value = memory[address];
        if (stuck_enable && address == stuck_address)
            value[stuck_bit] = stuck_value;
        return value;
    endfunction

    always @(posedge CLK) begin
        logic [15:0] value;

        // Blocking, so that a TRIM change on this edge sees the new value
        active = (CE === 1'b1);
        if (CE !== 1'b0 && CE !== 1'b1)
            unknown_inputs++;

        if (CE === 1'b1) begin
            // Icarus 13 misreads $isunknown of a concatenation, so each
            // pin is tested on its own.
            if ($isunknown(WE) || $isunknown(A) || $isunknown(TRIM)
                || (WE === 1'b1 && $isunknown(D)))
                unknown_inputs++;

            value = stored(A);
            if (WE === 1'b1) begin
                if (coupling_enable && A == aggressor_address
                    && D[coupling_bit] && !value[coupling_bit])
                    memory[victim_address][coupling_bit] <= 1'b0;
                memory[A] <= D;
            end else begin
                for (int column = 0; column < 16; column++)
                    if (TRIM < first_code[column])
                        value[column] = offset_value[column];
                if (reads == flipped_read)
                    value[0] = !value[0];
                reads++;
                Q <= #(HOLD_NS) 'x;
                Q <= #(ACCESS_NS) value;
            end
        end
    end

    // TRIM must settle before the access that uses it
    always @(TRIM)
        if (active)
            trim_changes_in_access++;

endmodule
