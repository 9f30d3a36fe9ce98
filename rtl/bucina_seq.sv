// ------------------------------------------------------------------------------
// bucina_seq.sv  Wake-up sequencer of the Q-enhanced filter
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bucina_seq (
    input  logic       CLK,
    input  logic       EN,
    input  logic [4:0] QTRIM,
    input  logic [4:0] BANKIN,
    output logic       QON,
    output logic [4:0] QCODE,
    output logic [4:0] BANK,
    output logic       READY
);

    localparam logic [3:0] SETTLE_LAST = 4'd15;

    logic       gated_clock;
    logic [1:0] reset_pipe;
    logic       reset_n;

    logic [4:0] trim_meta, trim_sync, trim_last;
    logic [4:0] bank_meta, bank_sync, bank_last;
    logic       trim_steady, bank_steady, bank_request;

    logic [3:0] settle_count;
    logic [3:0] settle_next;
    logic       qon_next, ready_next;
    logic [4:0] qcode_next, bank_next;

    // ------------------------------------------------------------------------------
    // Clock gate and reset
    // ------------------------------------------------------------------------------
    // The gate keeps every flip-flop idle in power-down, where the clock
    // still runs.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clock),
        .CLK  (CLK),
        .GATE (EN)
    );

    always_ff @(posedge gated_clock or negedge EN) begin
        if (!EN) reset_pipe <= 2'b00;
        else     reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------------
    // QTRIM and BANKIN are asynchronous. A word is used only when the
    // synchronised word equals the one before it, so no next-state bit ever
    // depends on an input that can move near the clock edge.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            trim_meta <= '0;
            trim_sync <= '0;
            trim_last <= '0;
            bank_meta <= '0;
            bank_sync <= '0;
            bank_last <= '0;
        end else begin
            trim_meta <= QTRIM;
            trim_sync <= trim_meta;
            trim_last <= trim_sync;
            bank_meta <= BANKIN;
            bank_sync <= bank_meta;
            bank_last <= bank_sync;
        end
    end

    assign trim_steady  = (trim_sync == trim_last);
    assign bank_steady  = (bank_sync == bank_last);
    assign bank_request = bank_steady && (bank_last != BANK);

    // ------------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------------
    // An unsteady word holds the code where it is. A bank request takes
    // priority over the trim, ramps the code to 0 and loads the bank there.
    always_comb begin
        settle_next = settle_count;
        qon_next    = QON;
        qcode_next  = QCODE;
        bank_next   = BANK;

        if (!QON) begin
            settle_next = settle_count + 4'd1;
            qon_next    = (settle_count == SETTLE_LAST);
            if (bank_request) bank_next = bank_last;
        end else if (bank_request) begin
            if (QCODE != 5'd0) qcode_next = QCODE - 5'd1;
            else               bank_next  = bank_last;
        end else if (trim_steady) begin
            if      (QCODE < trim_last) qcode_next = QCODE + 5'd1;
            else if (QCODE > trim_last) qcode_next = QCODE - 5'd1;
        end

        ready_next = READY || (qon_next && trim_steady && (qcode_next == trim_last));
    end

    // ------------------------------------------------------------------------------
    // State and output registers
    // ------------------------------------------------------------------------------
    // QCODE, QON and BANK leave straight from these flip-flops. A binary
    // current DAC fed through logic would pass through code 31 at the
    // 15 to 16 carry.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            settle_count <= '0;
            QON          <= 1'b0;
            QCODE        <= '0;
            BANK         <= '0;
            READY        <= 1'b0;
        end else begin
            settle_count <= settle_next;
            QON          <= qon_next;
            QCODE        <= qcode_next;
            BANK         <= bank_next;
            READY        <= ready_next;
        end
    end

endmodule
