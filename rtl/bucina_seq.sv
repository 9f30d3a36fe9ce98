// ------------------------------------------------------------------------------
// bucina_seq.sv  Wake-up sequencer of the Q-enhanced filter
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bucina_seq (
    input  logic       CLK,
    input  logic       EN,
    input  logic       MODEIN,
    input  logic [4:0] QTRIM,
    input  logic [4:0] QTRIMW,
    input  logic [4:0] BANKIN,
    output logic       QON,
    output logic [4:0] QCODE,
    output logic [4:0] BANK,
    output logic       MODE,
    output logic       READY
);

    localparam logic [3:0] SETTLE_LAST = 4'd15;
    localparam logic [2:0] BIAS_LAST   = 3'd7;

    logic       gated_clock;
    logic [1:0] reset_pipe;
    logic       reset_n;

    logic [4:0] trim_meta, trim_sync, trim_last;
    logic [4:0] wide_meta, wide_sync, wide_last;
    logic [4:0] bank_meta, bank_sync, bank_last;
    logic       mode_meta, mode_sync, mode_last;
    logic       trim_steady, wide_steady, bank_steady, mode_steady;
    logic       bank_request, mode_request;
    logic [4:0] active_word;
    logic       active_steady;
    logic       bias_wait;

    logic [3:0] settle_count;
    logic [3:0] settle_next;
    logic [2:0] bias_count;
    logic [2:0] bias_next;
    logic       qon_next, mode_next, ready_next;
    logic [4:0] qcode_next, bank_next;
    logic       mode_load;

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
    // MODEIN, QTRIM, QTRIMW and BANKIN are asynchronous. A word is used only
    // when the synchronised word equals the one before it, so no next-state
    // bit ever depends on an input that can move near the clock edge.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            trim_meta <= '0;
            trim_sync <= '0;
            trim_last <= '0;
            wide_meta <= '0;
            wide_sync <= '0;
            wide_last <= '0;
            bank_meta <= '0;
            bank_sync <= '0;
            bank_last <= '0;
            mode_meta <= 1'b0;
            mode_sync <= 1'b0;
            mode_last <= 1'b0;
        end else begin
            trim_meta <= QTRIM;
            trim_sync <= trim_meta;
            trim_last <= trim_sync;
            wide_meta <= QTRIMW;
            wide_sync <= wide_meta;
            wide_last <= wide_sync;
            bank_meta <= BANKIN;
            bank_sync <= bank_meta;
            bank_last <= bank_sync;
            mode_meta <= MODEIN;
            mode_sync <= mode_meta;
            mode_last <= mode_sync;
        end
    end

    assign trim_steady  = (trim_sync == trim_last);
    assign wide_steady  = (wide_sync == wide_last);
    assign bank_steady  = (bank_sync == bank_last);
    assign mode_steady  = (mode_sync == mode_last);
    assign bank_request = bank_steady && (bank_last != BANK);
    assign mode_request = mode_steady && (mode_last != MODE);

    // The word of the other mode never reaches the ramp, so a host may write
    // MODEIN and the two words in any order.
    assign active_word   = MODE ? wide_last   : trim_last;
    assign active_steady = MODE ? wide_steady : trim_steady;
    assign bias_wait     = (bias_count != 3'd0);

    // ------------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------------
    // An unsteady word holds the code where it is. A bank or mode request
    // takes priority over the trim, ramps the code to 0 and loads the words
    // there. A mode change then holds the code at 0 for 8 cycles, and QON
    // low too before its first rise, while the new mode's bias settles.
    always_comb begin
        settle_next = settle_count;
        bias_next   = bias_wait ? bias_count - 3'd1 : bias_count;
        qon_next    = QON;
        qcode_next  = QCODE;
        bank_next   = BANK;
        mode_load   = 1'b0;

        if (!QON) begin
            if (settle_count != SETTLE_LAST) settle_next = settle_count + 4'd1;
            qon_next  = (settle_count == SETTLE_LAST) && !bias_wait && !mode_request;
            mode_load = mode_request;
            if (bank_request) bank_next = bank_last;
        end else if (bank_request || mode_request) begin
            if (QCODE != 5'd0) qcode_next = QCODE - 5'd1;
            else begin
                mode_load = mode_request;
                if (bank_request) bank_next = bank_last;
            end
        end else if (!bias_wait && active_steady) begin
            if      (QCODE < active_word) qcode_next = QCODE + 5'd1;
            else if (QCODE > active_word) qcode_next = QCODE - 5'd1;
        end

        mode_next = mode_load ? mode_last : MODE;
        if (mode_load) bias_next = BIAS_LAST;

        ready_next = READY || (qon_next && !mode_request && active_steady && (qcode_next == active_word));
    end

    // ------------------------------------------------------------------------------
    // State and output registers
    // ------------------------------------------------------------------------------
    // QCODE, QON, BANK and MODE leave straight from these flip-flops. A
    // binary current DAC fed through logic would pass through code 31 at the
    // 15 to 16 carry.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            settle_count <= '0;
            bias_count   <= '0;
            QON          <= 1'b0;
            QCODE        <= '0;
            BANK         <= '0;
            MODE         <= 1'b0;
            READY        <= 1'b0;
        end else begin
            settle_count <= settle_next;
            bias_count   <= bias_next;
            QON          <= qon_next;
            QCODE        <= qcode_next;
            BANK         <= bank_next;
            MODE         <= mode_next;
            READY        <= ready_next;
        end
    end

endmodule
