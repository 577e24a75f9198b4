// ----------------------------------------------------------------------------
// segmora_bist.sv: March C- self-test and trim search
// ----------------------------------------------------------------------------

module segmora_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        done,
    output logic        pass,
    output logic        reject,
    output logic        ce,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q,
    output logic [2:0]  trim
);

    typedef enum logic [1:0] {
        IDLE,
        RUN,
        DRAIN,
        DONE
    } state_t;

    typedef enum logic [2:0] {
        UP_W0,
        UP_R0_W1,
        UP_R1_W0,
        DOWN_R0_W1,
        DOWN_R1_W0,
        UP_R0
    } element_t;

    state_t      state;
    element_t    element;
    logic        checkerboard;
    logic [3:0]  address;
    logic        second;
    logic [1:0]  drain;
    logic        fail;
    logic        check;
    logic [15:0] expect_word;

    // ------------------------------------------------------------------------
    // Current march operation
    // ------------------------------------------------------------------------

    logic        two_ops;
    logic        descending;
    logic        write_op;
    logic        polarity;
    logic        last_address;
    logic        last_op;
    logic [15:0] word;
    logic        mismatch;

    assign two_ops    = (element != UP_W0) && (element != UP_R0);
    assign descending = (element == DOWN_R0_W1) || (element == DOWN_R1_W0);
    assign write_op   = (element == UP_W0) || second;

    // r1 elements start on the inverse, and every second op inverts
    assign polarity = ((element == UP_R1_W0) || (element == DOWN_R1_W0)) ^ second;

    assign word = (checkerboard ? (address[0] ? 16'haaaa : 16'h5555) : 16'h0000)
                  ^ {16{polarity}};

    assign last_address = descending ? (address == 4'd0) : (address == 4'd15);
    assign last_op      = last_address && (element == UP_R0) && checkerboard;

    // An X on Q must reach fail, so the compare is ORed in rather than
    // tested with an if.
    assign mismatch = check && (q != expect_word);

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state        <= IDLE;
            element      <= UP_W0;
            checkerboard <= 1'b0;
            address      <= 4'd0;
            second       <= 1'b0;
            drain        <= 2'd0;
            fail         <= 1'b0;
            trim         <= 3'd0;
            done         <= 1'b0;
            pass         <= 1'b0;
            reject       <= 1'b0;
        end else begin
            fail <= fail | mismatch;

            case (state)
                IDLE: begin
                    if (start) begin
                        state        <= RUN;
                        element      <= UP_W0;
                        checkerboard <= 1'b0;
                        address      <= 4'd0;
                        second       <= 1'b0;
                        fail         <= 1'b0;
                        trim         <= 3'd0;
                        pass         <= 1'b0;
                        reject       <= 1'b0;
                    end
                end

                RUN: begin
                    if (two_ops && !second) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        if (!last_address) begin
                            address <= descending ? address - 4'd1 : address + 4'd1;
                        end else begin
                            case (element)
                                UP_W0:      element <= UP_R0_W1;
                                UP_R0_W1:   element <= UP_R1_W0;
                                UP_R1_W0:   element <= DOWN_R0_W1;
                                DOWN_R0_W1: element <= DOWN_R1_W0;
                                DOWN_R1_W0: element <= UP_R0;
                                default:    element <= UP_W0;
                            endcase
                            address <= (element == UP_R1_W0 || element == DOWN_R0_W1)
                                       ? 4'd15 : 4'd0;
                            if (element == UP_R0)
                                checkerboard <= !checkerboard;
                        end
                    end
                    if (last_op) begin
                        state <= DRAIN;
                        drain <= 2'd0;
                    end
                end

                // The last read is compared two edges after it is issued,
                // and TRIM may change only on an edge where the macro idles.
                DRAIN: begin
                    drain <= drain + 2'd1;
                    if (drain == 2'd2) begin
                        if (!fail) begin
                            state <= DONE;
                            done  <= 1'b1;
                            pass  <= 1'b1;
                            if (trim == 3'd7)
                                reject <= 1'b1;
                            else
                                trim <= trim + 3'd1;
                        end else if (trim == 3'd7) begin
                            state  <= DONE;
                            done   <= 1'b1;
                            reject <= 1'b1;
                        end else begin
                            state <= RUN;
                            fail  <= 1'b0;
                            trim  <= trim + 3'd1;
                        end
                    end
                end

                DONE: begin
                    if (!start) begin
                        state <= IDLE;
                        done  <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Macro pins and read compare
    // ------------------------------------------------------------------------

    // D carries the expected word during reads, so the compare stage takes
    // it from there.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            ce          <= 1'b0;
            we          <= 1'b0;
            a           <= 4'd0;
            d           <= 16'h0000;
            check       <= 1'b0;
            expect_word <= 16'h0000;
        end else begin
            ce          <= (state == RUN);
            we          <= (state == RUN) && write_op;
            a           <= address;
            d           <= word;
            check       <= ce && !we;
            expect_word <= d;
        end
    end

endmodule
