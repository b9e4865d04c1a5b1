// ---------------------------------------------------------------------------
// hacor_test   Serial test register and mode decode
// ---------------------------------------------------------------------------

module hacor_test (
    input  logic tck,
    input  logic tdi,
    input  logic tle,
    input  logic pd,
    input  logic por_n,
    output logic en,
    output logic enb,
    output logic sel_iref,
    output logic sel_irefb,
    output logic sel_iq,
    output logic sel_iqb,
    output logic sel_g5,
    output logic sel_g5b
);

    // Test codes
    localparam logic [3:0] CODE_IREF = 4'b0101;
    localparam logic [3:0] CODE_IQ   = 4'b0110;
    localparam logic [3:0] CODE_OFF  = 4'b1001;
    localparam logic [3:0] CODE_G5   = 4'b1110;

    logic [3:0] shift;
    logic [3:0] code;
    logic [2:0] count;

    // Shift, count and load
    // A load takes the shift register only after exactly four edges, and
    // 0000 otherwise, because a missed or extra tck edge leaves a stale bit
    // in the code. The count stops at 7 so that it never wraps back to 4.
    always_ff @(posedge tck or negedge por_n) begin
        if (!por_n) begin
            shift <= 4'b0000;
            code  <= 4'b0000;
            count <= 3'd0;
        end else if (tle) begin
            code  <= (count == 3'd4) ? shift : 4'b0000;
            count <= 3'd0;
        end else begin
            shift <= {shift[2:0], tdi};
            if (count != 3'd7)
                count <= count + 3'd1;
        end
    end

    // Decode
    // The readout selects follow en, because a readout of a powered-down
    // driver carries no current.
    assign en       = !pd && (code != CODE_OFF);
    assign sel_iref = en && (code == CODE_IREF);
    assign sel_iq   = en && (code == CODE_IQ);

    // Range 5 stays selected through pd, so the driver returns in the
    // same range when pd is released.
    assign sel_g5   = (code == CODE_G5);

    // Complements for the differential level shifters
    assign enb       = !en;
    assign sel_irefb = !sel_iref;
    assign sel_iqb   = !sel_iq;
    assign sel_g5b   = !sel_g5;

endmodule
