// ------------------------------------------------------------------------------
// bucina_seq_tb.sv  Self-checking testbench of the wake-up sequencer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bucina_seq_tb;

    localparam int    SEED          = 1471;
    localparam int    RANDOM_EVENTS = 400;
    localparam int    HISTORY       = 16384;
    localparam int    SHOWN         = 25;
    localparam real   HALF_LOW      = 7.812;
    localparam real   HALF_HIGH     = 7.813;
    localparam real   EDGE_GUARD    = 0.2;
    localparam real   WATCHDOG      = 1.0e6;

    logic       CLK           = 1'b0;
    logic       clock_running = 1'b1;
    logic       EN;
    logic [4:0] QTRIM;
    logic [4:0] BANKIN;
    wire        QON;
    wire  [4:0] QCODE;
    wire  [4:0] BANK;
    wire        READY;

    int failures        = 0;
    int unknown_outputs = 0;
    int messages        = 0;
    int seed            = SEED;

    bucina_seq dut (
        .CLK    (CLK),
        .EN     (EN),
        .QTRIM  (QTRIM),
        .BANKIN (BANKIN),
        .QON    (QON),
        .QCODE  (QCODE),
        .BANK   (BANK),
        .READY  (READY)
    );

    // ------------------------------------------------------------------------------
    // Clock, 64 MHz
    // ------------------------------------------------------------------------------
    // The period is split 7.812 + 7.813 ns to stay on the 1 ps grid.
    always begin
        #(HALF_LOW)  CLK = clock_running;
        #(HALF_HIGH) CLK = 1'b0;
    end

    // ------------------------------------------------------------------------------
    // Reporting
    // ------------------------------------------------------------------------------
    task automatic fail(input string what);
        failures++;
        if (messages < SHOWN) $display("FAIL %t: %s", $realtime, what);
        messages++;
    endtask

    task automatic flag_unknown(input string where);
        unknown_outputs++;
        if (messages < SHOWN)
            $display("UNKNOWN %t %s: QON=%b QCODE=%b BANK=%b READY=%b",
                     $realtime, where, QON, QCODE, BANK, READY);
        messages++;
    endtask

    // ------------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------------
    // Edges are counted from EN rising, the first edge after it being 1.
    // The reset releases after edge 2, so the input samples start at edge 3,
    // a sample reaches the next-state logic two edges later, and it is used
    // only if the sample one edge older is equal.
    int edge_count    = 0;
    int trim_at [HISTORY];
    int bank_at [HISTORY];
    int model_qon     = 0;
    int model_qcode   = 0;
    int model_bank    = 0;
    int model_ready   = 0;

    localparam int RELEASE_EDGE = 2;
    localparam int QON_EDGE     = RELEASE_EDGE + 16;

    function automatic int trim_sample(input int index);
        return (index > RELEASE_EDGE) ? trim_at[index] : 0;
    endfunction

    function automatic int bank_sample(input int index);
        return (index > RELEASE_EDGE) ? bank_at[index] : 0;
    endfunction

    task automatic model_clear;
        edge_count  = 0;
        model_qon   = 0;
        model_qcode = 0;
        model_bank  = 0;
        model_ready = 0;
    endtask

    task automatic model_edge;
        int  trim_word;
        int  bank_word;
        bit  trim_taken;
        bit  bank_taken;

        edge_count++;
        if (edge_count >= HISTORY) $fatal(1, "model history exceeded");
        trim_at[edge_count] = QTRIM;
        bank_at[edge_count] = BANKIN;
        if (edge_count <= RELEASE_EDGE) return;

        trim_word  = trim_sample(edge_count - 2);
        bank_word  = bank_sample(edge_count - 2);
        trim_taken = (trim_word == trim_sample(edge_count - 3));
        bank_taken = (bank_word == bank_sample(edge_count - 3));

        if (!model_qon) begin
            if (bank_taken && bank_word != model_bank) model_bank = bank_word;
            model_qon = (edge_count >= QON_EDGE);
        end else if (bank_taken && bank_word != model_bank) begin
            if (model_qcode > 0) model_qcode--;
            else                 model_bank = bank_word;
        end else if (trim_taken) begin
            if      (model_qcode < trim_word) model_qcode++;
            else if (model_qcode > trim_word) model_qcode--;
        end

        if (model_qon && trim_taken && model_qcode == trim_word) model_ready = 1;
    endtask

    always @(posedge CLK) if (EN === 1'b1) model_edge();

    always @(negedge EN) model_clear();

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------
    // Icarus 13 gives a wrong $isunknown on a concatenation, so the
    // reduction XOR is used instead.
    function automatic bit unknown(input logic [11:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic logic [11:0] outputs_now;
        return {QON, QCODE, BANK, READY};
    endfunction

    function automatic logic [11:0] outputs_model;
        return {model_qon[0], model_qcode[4:0], model_bank[4:0], model_ready[0]};
    endfunction

    task automatic check_outputs(input string where);
        if (unknown(outputs_now())) flag_unknown(where);
        else if (outputs_now() !== outputs_model())
            fail($sformatf("%s edge %0d: QON=%0d QCODE=%0d BANK=%0d READY=%0d, model %0d %0d %0d %0d",
                           where, edge_count, QON, QCODE, BANK, READY,
                           model_qon, model_qcode, model_bank, model_ready));
    endtask

    task automatic check_cleared(input string where);
        if (unknown(outputs_now())) flag_unknown(where);
        else if (outputs_now() !== 12'd0)
            fail($sformatf("%s: outputs not cleared, QON=%0d QCODE=%0d BANK=%0d READY=%0d",
                           where, QON, QCODE, BANK, READY));
    endtask

    int checked_cycles = 0;
    always @(negedge CLK) begin
        check_outputs("cycle");
        checked_cycles++;
    end

    // code moves by one at most
    logic [4:0] code_seen = 5'd0;
    always @(QCODE) begin
        if (EN === 1'b1 && !unknown({7'd0, QCODE, code_seen})) begin
            if (int'(QCODE) > int'(code_seen) + 1 || int'(code_seen) > int'(QCODE) + 1)
                fail($sformatf("QCODE jumped from %0d to %0d", code_seen, QCODE));
        end
        code_seen = QCODE;
    end

    // bank moves only at code 0
    logic [4:0] code_before = 5'd0;
    logic [4:0] bank_before = 5'd0;
    always @(negedge CLK) begin
        if (EN === 1'b1 && BANK !== bank_before && (code_before !== 5'd0 || QCODE !== 5'd0))
            fail($sformatf("BANK changed %0d to %0d with QCODE %0d then %0d",
                           bank_before, BANK, code_before, QCODE));
        code_before = QCODE;
        bank_before = BANK;
    end

    // no activity behind the clock gate in power-down
    realtime en_fall_time = 0.0;
    int      gated_edges_off  = 0;
    int      internal_changes = 0;
    always @(negedge EN) en_fall_time = $realtime;
    always @(posedge dut.gated_clock) if (EN !== 1'b1) gated_edges_off++;
    always @(dut.trim_meta or dut.bank_meta or dut.reset_pipe or dut.settle_count)
        if (EN !== 1'b1 && $realtime > en_fall_time + 0.01) internal_changes++;

    // ------------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // Inputs and EN move at a given time after a rising edge, kept clear of
    // the edges so that the model and the design sample the same value.
    task automatic after_edge(input real delay);
        @(posedge CLK);
        #(delay);
    endtask

    function automatic real random_offset;
        int span;
        span = int'((2.0 * HALF_LOW - 2.0 * EDGE_GUARD) * 1000.0);
        return EDGE_GUARD + ($unsigned($random(seed)) % span) / 1000.0;
    endfunction

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic wait_settled(input int limit);
        int count = 0;
        while ((QCODE !== QTRIM || BANK !== BANKIN || READY !== 1'b1) && count < limit) begin
            @(posedge CLK);
            count++;
        end
        cycles(2);
        if (count >= limit) fail($sformatf("not settled within %0d cycles", limit));
    endtask

    // edges from an input change to the first QCODE step
    task automatic expect_step_after(input int edges, input string what);
        logic [4:0] start_code;
        int         count;
        start_code = QCODE;
        count      = 0;
        while (QCODE === start_code && count < edges + 8) begin
            @(posedge CLK);
            #(1.0);
            count++;
        end
        if (count != edges)
            fail($sformatf("%s: first step after %0d edges, expected %0d", what, count, edges));
    endtask

    // ------------------------------------------------------------------------------
    // Wake-up
    // ------------------------------------------------------------------------------
    int qon_edge   = -1;
    int ready_edge = -1;
    int first_code_edge = -1;
    always @(posedge QON)   qon_edge   = edge_count;
    always @(posedge READY) ready_edge = edge_count;
    always @(QCODE) if (QCODE === 5'd1 && first_code_edge < 0) first_code_edge = edge_count;

    task automatic wake_up(input int trim, input int bank, input bit in_high_phase);
        qon_edge        = -1;
        ready_edge      = -1;
        first_code_edge = -1;
        QTRIM  = trim[4:0];
        BANKIN = bank[4:0];
        after_edge(in_high_phase ? 2.0 : 10.0);
        EN = 1'b1;
        #(0.5);
        check_cleared("EN just risen");
        cycles(RELEASE_EDGE);
        #(1.0);
        if (dut.reset_n !== 1'b1) fail("reset not released two edges after EN");
        check_cleared("reset released");
        cycles(70);
        if (qon_edge != QON_EDGE)
            fail($sformatf("QON rose at edge %0d, expected %0d", qon_edge, QON_EDGE));
        if (trim > 0 && first_code_edge != QON_EDGE + 1)
            fail($sformatf("QCODE left 0 at edge %0d, expected %0d", first_code_edge, QON_EDGE + 1));
        if (ready_edge != QON_EDGE + trim)
            fail($sformatf("READY rose at edge %0d, expected %0d", ready_edge, QON_EDGE + trim));
        if (QCODE !== trim[4:0] || BANK !== bank[4:0])
            fail($sformatf("after wake-up QCODE=%0d BANK=%0d", QCODE, BANK));
    endtask

    // ------------------------------------------------------------------------------
    // Power-down
    // ------------------------------------------------------------------------------
    task automatic power_down_check(input int count, input string where);
        int edges_before;
        int changes_before;
        edges_before   = gated_edges_off;
        changes_before = internal_changes;
        repeat (count) begin
            after_edge(random_offset());
            QTRIM  = random_below(32);
            BANKIN = random_below(32);
            check_cleared(where);
        end
        if (gated_edges_off != edges_before)
            fail($sformatf("%s: %0d gated clock edges with EN low", where,
                           gated_edges_off - edges_before));
        if (internal_changes != changes_before)
            fail($sformatf("%s: %0d internal changes with EN low", where,
                           internal_changes - changes_before));
    endtask

    // EN low must clear the outputs with no clock edge in between.
    task automatic drop_enable(input real delay, input string where);
        after_edge(delay);
        EN = 1'b0;
        #(0.001);
        check_cleared(where);
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------
    // A hung wait ends the run without a result line.
    initial begin
        #(WATCHDOG);
        $display("SEQ_TIMEOUT at %t", $realtime);
        $finish;
    end

    initial begin
        $timeformat(-9, 3, " ns", 12);
        EN     = 1'b0;
        QTRIM  = 5'd20;
        BANKIN = 5'd9;

        // power-down from start
        #(1.0);
        check_cleared("EN low at start");
        power_down_check(12, "EN low at start");

        // wake-up, EN rising in the low phase
        wake_up(20, 9, 1'b0);

        // trim up and down
        after_edge(5.0);
        QTRIM = 5'd27;
        expect_step_after(4, "trim up");
        wait_settled(60);
        after_edge(12.0);
        QTRIM = 5'd5;
        wait_settled(60);
        after_edge(3.0);
        QTRIM = 5'd31;
        wait_settled(60);
        after_edge(9.0);
        QTRIM = 5'd0;
        wait_settled(60);
        after_edge(9.0);
        QTRIM = 5'd12;
        wait_settled(60);

        // bank change ramps down and back up
        after_edge(6.0);
        BANKIN = 5'd22;
        expect_step_after(4, "bank change");
        wait_settled(80);

        // word changing every cycle is never taken
        begin
            logic [4:0] code_held;
            logic [4:0] bank_held;
            code_held = QCODE;
            bank_held = BANK;
            repeat (40) begin
                after_edge(4.0);
                QTRIM = (QTRIM == 5'd30) ? 5'd3 : 5'd30;
                if (QCODE !== code_held) fail("toggling trim word was taken");
            end
            after_edge(4.0);
            QTRIM = 5'd7;
            expect_step_after(4, "steady trim after toggling");
            wait_settled(40);

            code_held = QCODE;
            repeat (40) begin
                after_edge(11.0);
                BANKIN = (BANKIN == 5'd1) ? 5'd30 : 5'd1;
                if (BANK !== bank_held) fail("toggling bank word was taken");
            end
            after_edge(11.0);
            BANKIN = 5'd17;
            expect_step_after(4, "steady bank after toggling");
            wait_settled(60);
        end

        // bank word arriving just before an edge at code 16
        after_edge(3.0);
        QTRIM = 5'd16;
        wait_settled(60);
        after_edge(2.0 * HALF_LOW - 0.001);
        BANKIN = 5'd4;
        cycles(50);
        wait_settled(60);

        // EN low at once, in either clock phase and with the clock stopped
        drop_enable(2.0, "EN low in high phase");
        power_down_check(10, "power-down after high-phase drop");
        wake_up(25, 11, 1'b1);
        drop_enable(11.0, "EN low in low phase");
        power_down_check(10, "power-down after low-phase drop");
        wake_up(31, 0, 1'b0);

        after_edge(3.0);
        clock_running = 1'b0;
        #(40.0);
        EN = 1'b0;
        #(0.001);
        check_cleared("EN low, clock stopped");
        #(100.0);
        check_cleared("EN low, clock stopped, 100 ns later");
        QTRIM  = 5'd14;
        BANKIN = 5'd6;
        EN     = 1'b1;
        #(50.0);
        check_cleared("EN high, clock stopped");
        clock_running = 1'b1;
        cycles(70);
        if (qon_edge != QON_EDGE) fail("wake-up after stopped clock");
        wait_settled(40);

        // short EN pulse
        drop_enable(5.0, "before short pulse");
        after_edge(4.0);
        EN = 1'b1;
        after_edge(1.0);
        EN = 1'b0;
        #(0.001);
        check_cleared("after short pulse");
        power_down_check(5, "after short pulse");
        wake_up(0, 27, 1'b1);
        drop_enable(9.0, "after wake-up at trim 0");
        power_down_check(3, "after wake-up at trim 0");
        wake_up(9, 27, 1'b0);

        // random inputs at random phases
        for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
            int choice;
            choice = random_below(100);
            cycles(random_below(30));
            after_edge(random_offset());
            if (choice < 40)
                QTRIM = random_below(32);
            else if (choice < 70)
                BANKIN = random_below(32);
            else if (choice < 85) begin
                QTRIM  = random_below(32);
                BANKIN = random_below(32);
            end else if (choice < 95) begin
                repeat (random_below(6) + 1) begin
                    after_edge(random_offset());
                    QTRIM  = random_below(32);
                    BANKIN = random_below(32);
                end
            end else begin
                EN = 1'b0;
                #(0.001);
                check_cleared("random EN low");
                power_down_check(random_below(4) + 1, "random power-down");
                after_edge(random_offset());
                EN = 1'b1;
            end
        end
        cycles(100);

        $display("gated_edges_with_EN_low %0d", gated_edges_off);
        $display("internal_changes_with_EN_low %0d", internal_changes);
        $display("checked_cycles %0d", checked_cycles);
        $display("SEQ_RESULT failures %0d", failures);
        $display("SEQ_RESULT unknown_outputs %0d", unknown_outputs);
        $display("SEQ_DONE");
        $finish;
    end

endmodule
