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
    logic       MODEIN;
    logic [4:0] QTRIM;
    logic [4:0] QTRIMW;
    logic [4:0] BANKIN;
    wire        QON;
    wire  [4:0] QCODE;
    wire  [4:0] BANK;
    wire        MODE;
    wire        READY;

    int failures        = 0;
    int unknown_outputs = 0;
    int messages        = 0;
    int seed            = SEED;

    bucina_seq dut (
        .CLK    (CLK),
        .EN     (EN),
        .MODEIN (MODEIN),
        .QTRIM  (QTRIM),
        .QTRIMW (QTRIMW),
        .BANKIN (BANKIN),
        .QON    (QON),
        .QCODE  (QCODE),
        .BANK   (BANK),
        .MODE   (MODE),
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
            $display("UNKNOWN %t %s: QON=%b QCODE=%b BANK=%b MODE=%b READY=%b",
                     $realtime, where, QON, QCODE, BANK, MODE, READY);
        messages++;
    endtask

    // ------------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------------
    // Edges are counted from EN rising, the first edge after it being 1.
    // The reset releases after edge 2, so the input samples start at edge 3,
    // a sample reaches the next-state logic two edges later, and it is used
    // only if the sample one edge older is equal. A MODE change holds QON
    // low and the code at 0 for the next 7 edges, so the earliest step
    // comes 8 edges after it.
    int edge_count    = 0;
    int trim_at [HISTORY];
    int wide_at [HISTORY];
    int bank_at [HISTORY];
    int mode_at [HISTORY];
    int model_qon     = 0;
    int model_qcode   = 0;
    int model_bank    = 0;
    int model_mode    = 0;
    int model_ready   = 0;
    int model_bias    = 0;

    localparam int RELEASE_EDGE = 2;
    localparam int QON_EDGE     = RELEASE_EDGE + 16;
    localparam int BIAS_EDGES   = 8;

    function automatic int trim_sample(input int index);
        return (index > RELEASE_EDGE) ? trim_at[index] : 0;
    endfunction

    function automatic int wide_sample(input int index);
        return (index > RELEASE_EDGE) ? wide_at[index] : 0;
    endfunction

    function automatic int bank_sample(input int index);
        return (index > RELEASE_EDGE) ? bank_at[index] : 0;
    endfunction

    function automatic int mode_sample(input int index);
        return (index > RELEASE_EDGE) ? mode_at[index] : 0;
    endfunction

    task automatic model_clear;
        edge_count  = 0;
        model_qon   = 0;
        model_qcode = 0;
        model_bank  = 0;
        model_mode  = 0;
        model_ready = 0;
        model_bias  = 0;
    endtask

    task automatic model_edge;
        int  trim_word;
        int  wide_word;
        int  bank_word;
        int  mode_word;
        int  active_word;
        bit  trim_taken;
        bit  wide_taken;
        bit  bank_taken;
        bit  mode_taken;
        bit  active_taken;
        bit  bank_request;
        bit  mode_request;
        bit  waiting;
        bit  load;

        edge_count++;
        if (edge_count >= HISTORY) $fatal(1, "model history exceeded");
        trim_at[edge_count] = QTRIM;
        wide_at[edge_count] = QTRIMW;
        bank_at[edge_count] = BANKIN;
        mode_at[edge_count] = MODEIN;
        if (edge_count <= RELEASE_EDGE) return;

        trim_word    = trim_sample(edge_count - 2);
        wide_word    = wide_sample(edge_count - 2);
        bank_word    = bank_sample(edge_count - 2);
        mode_word    = mode_sample(edge_count - 2);
        trim_taken   = (trim_word == trim_sample(edge_count - 3));
        wide_taken   = (wide_word == wide_sample(edge_count - 3));
        bank_taken   = (bank_word == bank_sample(edge_count - 3));
        mode_taken   = (mode_word == mode_sample(edge_count - 3));
        active_word  = model_mode ? wide_word  : trim_word;
        active_taken = model_mode ? wide_taken : trim_taken;
        bank_request = bank_taken && bank_word != model_bank;
        mode_request = mode_taken && mode_word != model_mode;
        waiting      = (model_bias > 0);
        load         = 1'b0;

        if (!model_qon) begin
            if (bank_request) model_bank = bank_word;
            load      = mode_request;
            model_qon = (edge_count >= QON_EDGE) && !waiting && !mode_request;
        end else if (bank_request || mode_request) begin
            if (model_qcode > 0) model_qcode--;
            else begin
                if (bank_request) model_bank = bank_word;
                load = mode_request;
            end
        end else if (!waiting && active_taken) begin
            if      (model_qcode < active_word) model_qcode++;
            else if (model_qcode > active_word) model_qcode--;
        end

        if (waiting) model_bias--;
        if (load) begin
            model_mode = mode_word;
            model_bias = BIAS_EDGES - 1;
        end

        if (model_qon && !mode_request && active_taken && model_qcode == active_word) model_ready = 1;
    endtask

    always @(posedge CLK) if (EN === 1'b1) model_edge();

    always @(negedge EN) model_clear();

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------
    // Icarus 13 gives a wrong $isunknown on a concatenation, so the
    // reduction XOR is used instead.
    function automatic bit unknown(input logic [12:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic logic [12:0] outputs_now;
        return {QON, QCODE, BANK, MODE, READY};
    endfunction

    function automatic logic [12:0] outputs_model;
        return {model_qon[0], model_qcode[4:0], model_bank[4:0], model_mode[0], model_ready[0]};
    endfunction

    task automatic check_outputs(input string where);
        if (unknown(outputs_now())) flag_unknown(where);
        else if (outputs_now() !== outputs_model())
            fail($sformatf({"%s edge %0d: QON=%0d QCODE=%0d BANK=%0d MODE=%0d READY=%0d, ",
                            "model %0d %0d %0d %0d %0d"},
                           where, edge_count, QON, QCODE, BANK, MODE, READY,
                           model_qon, model_qcode, model_bank, model_mode, model_ready));
    endtask

    task automatic check_cleared(input string where);
        if (unknown(outputs_now())) flag_unknown(where);
        else if (outputs_now() !== 13'd0)
            fail($sformatf("%s: outputs not cleared, QON=%0d QCODE=%0d BANK=%0d MODE=%0d READY=%0d",
                           where, QON, QCODE, BANK, MODE, READY));
    endtask

    int checked_cycles = 0;
    always @(negedge CLK) begin
        check_outputs("cycle");
        checked_cycles++;
    end

    // code moves by one at most
    logic [4:0] code_seen = 5'd0;
    always @(QCODE) begin
        if (EN === 1'b1 && !unknown({3'd0, QCODE, code_seen})) begin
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

    // mode moves only at code 0, and the bias gets 8 cycles
    logic       mode_before      = 1'b0;
    logic       qon_before       = 1'b0;
    logic [4:0] code_last        = 5'd0;
    int         mode_change_edge = -1000;
    int         mode_changes     = 0;
    always @(negedge EN) mode_change_edge = -1000;
    always @(negedge CLK) begin
        if (EN === 1'b1) begin
            if (MODE !== mode_before) begin
                if (code_last !== 5'd0 || QCODE !== 5'd0)
                    fail($sformatf("MODE changed to %0d with QCODE %0d then %0d", MODE, code_last, QCODE));
                mode_change_edge = edge_count;
                mode_changes++;
            end
            if (code_last === 5'd0 && QCODE !== 5'd0 && edge_count - mode_change_edge < BIAS_EDGES)
                fail($sformatf("QCODE left 0 %0d cycles after a MODE change",
                               edge_count - mode_change_edge));
            if (qon_before === 1'b0 && QON === 1'b1 && edge_count - mode_change_edge < BIAS_EDGES)
                fail($sformatf("QON rose %0d cycles after a MODE change", edge_count - mode_change_edge));
        end
        mode_before = MODE;
        qon_before  = QON;
        code_last   = QCODE;
    end

    // code moves only toward the word of the mode driven
    // A rising code must not pass the active word as sampled two edges
    // back. A falling code goes toward that word, or toward 0 while a bank
    // or mode word differs from the output.
    logic [4:0] code_prior = 5'd0;
    logic [4:0] bank_prior = 5'd0;
    logic       mode_prior = 1'b0;
    always @(negedge CLK) begin
        int    word;
        bit    pending;
        string name;
        if (EN === 1'b1 && edge_count > RELEASE_EDGE + 3 && QCODE !== code_prior
                && !unknown({3'd0, QCODE, code_prior})) begin
            name    = (MODE === 1'b1) ? "QTRIMW" : "QTRIM";
            word    = MODE ? wide_sample(edge_count - 2) : trim_sample(edge_count - 2);
            pending = (bank_sample(edge_count - 2) != bank_prior)
                   || (mode_sample(edge_count - 2) != mode_prior);
            if (QCODE > code_prior && int'(QCODE) > word)
                fail($sformatf("QCODE rose to %0d past the %s word %0d", QCODE, name, word));
            if (QCODE < code_prior && int'(QCODE) < word && !pending)
                fail($sformatf("QCODE fell to %0d below the %s word %0d", QCODE, name, word));
        end
        code_prior = QCODE;
        bank_prior = BANK;
        mode_prior = MODE;
    end

    // no activity behind the clock gate in power-down
    realtime en_fall_time = 0.0;
    int      gated_edges_off  = 0;
    int      internal_changes = 0;
    always @(negedge EN) en_fall_time = $realtime;
    always @(posedge dut.gated_clock) if (EN !== 1'b1) gated_edges_off++;
    always @(dut.trim_meta or dut.wide_meta or dut.bank_meta or dut.mode_meta or dut.reset_pipe
             or dut.settle_count or dut.bias_count)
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

    function automatic logic [4:0] active_trim;
        return MODEIN ? QTRIMW : QTRIM;
    endfunction

    task automatic wait_settled(input int limit);
        int count = 0;
        while ((QCODE !== active_trim() || BANK !== BANKIN || MODE !== MODEIN || READY !== 1'b1)
               && count < limit) begin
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

    task automatic wake_up(input int trim, input int bank, input bit in_high_phase, input bit wide = 1'b0);
        qon_edge        = -1;
        ready_edge      = -1;
        first_code_edge = -1;
        MODEIN = wide;
        if (wide) QTRIMW = trim[4:0];
        else      QTRIM  = trim[4:0];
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
        if (QCODE !== trim[4:0] || BANK !== bank[4:0] || MODE !== wide)
            fail($sformatf("after wake-up QCODE=%0d BANK=%0d MODE=%0d", QCODE, BANK, MODE));
    endtask

    // A mode request late in the settle cycles holds QON for the bias.
    task automatic wake_up_late_mode;
        qon_edge = -1;
        MODEIN   = 1'b0;
        QTRIM    = 5'd7;
        QTRIMW   = 5'd13;
        after_edge(6.0);
        EN = 1'b1;
        cycles(14);
        #(3.0);
        MODEIN = 1'b1;
        cycles(40);
        if (mode_change_edge != QON_EDGE)
            fail($sformatf("late MODE rose at edge %0d, expected %0d", mode_change_edge, QON_EDGE));
        if (qon_edge != QON_EDGE + BIAS_EDGES)
            fail($sformatf("QON rose at edge %0d after a late mode request, expected %0d",
                           qon_edge, QON_EDGE + BIAS_EDGES));
        wait_settled(40);
    endtask

    // ------------------------------------------------------------------------------
    // Mode changes
    // ------------------------------------------------------------------------------
    // The word of the mode not driven changes and must not move the code.
    task automatic other_word_ignored(input logic [4:0] word);
        logic [4:0] code_held;
        code_held = QCODE;
        after_edge(5.0);
        if (MODE) QTRIM  = word;
        else      QTRIMW = word;
        cycles(8);
        if (QCODE !== code_held) fail($sformatf("%s taken in %s mode", MODE ? "QTRIM" : "QTRIMW",
                                                MODE ? "WB" : "NB"));
    endtask

    // edges from MODE changing to the code leaving 0
    task automatic expect_bias_wait(input string what);
        int count;
        count = 0;
        while (MODE !== MODEIN && count < 80) begin
            @(posedge CLK);
            #(1.0);
            count++;
        end
        if (MODE !== MODEIN) fail($sformatf("%s: MODE not loaded within 80 cycles", what));
        count = 0;
        while (QCODE === 5'd0 && count < 40) begin
            @(posedge CLK);
            #(1.0);
            count++;
        end
        if (count != BIAS_EDGES)
            fail($sformatf("%s: code left 0 %0d cycles after MODE, expected %0d", what, count, BIAS_EDGES));
    endtask

    // J3's case from the review. The host leaves WB mode at code 12, NB onset
    // being code 12 as well, toward an NB word of 6, writing the word 1 us
    // before MODEIN or 1 us after it, while QTRIM still holds the NB word of
    // 4 from before. The way into WB mode is run in the same two orders.
    // In NB mode the code must stay below onset and at or below both NB
    // words, and in WB mode at or below both WB words.
    localparam int NB_ONSET   = 12;
    localparam int WRITE_GAP  = 64;
    localparam int MODE_WATCH = 200;

    task automatic change_mode(input bit wide, input bit words_first, input string what);
        int old_word;
        int new_word;
        int nb_limit;
        int wb_limit;
        int nb_highest;
        int wb_highest;
        int count;

        // start in the other mode, the new mode's word stale
        old_word = wide ? 6  : 12;
        new_word = wide ? 14 : 6;
        nb_limit = 6;
        wb_limit = wide ? 14 : 12;
        MODEIN = !wide;
        QTRIM  = wide ? 5'd6 : 5'd4;
        QTRIMW = wide ? 5'd9 : 5'd12;
        wait_settled(120);
        if (MODE !== !wide || int'(QCODE) != old_word)
            fail($sformatf("%s: not at code %0d before the change", what, old_word));

        // first write, the second one 1 us later
        nb_highest = 0;
        wb_highest = 0;
        after_edge(random_offset());
        if (!words_first) MODEIN = wide;
        else if (wide)    QTRIMW = new_word[4:0];
        else              QTRIM  = new_word[4:0];
        count = 0;
        while (count < MODE_WATCH) begin
            @(negedge CLK);
            count++;
            if (words_first && count < WRITE_GAP && (int'(QCODE) != old_word || MODE !== !wide))
                fail($sformatf("%s: the other mode's word moved the code", what));
            if (count == WRITE_GAP) begin
                if (words_first) MODEIN = wide;
                else if (wide)   QTRIMW = new_word[4:0];
                else             QTRIM  = new_word[4:0];
            end
            if (MODE === 1'b0 && int'(QCODE) > nb_highest) nb_highest = QCODE;
            if (MODE === 1'b1 && int'(QCODE) > wb_highest) wb_highest = QCODE;
        end
        if (nb_highest > nb_limit)
            fail($sformatf("%s: code reached %0d in NB mode, onset at %0d", what, nb_highest, NB_ONSET));
        if (wb_highest > wb_limit)
            fail($sformatf("%s: code reached %0d in WB mode", what, wb_highest));
        if (MODE !== wide || int'(QCODE) != new_word)
            fail($sformatf("%s: ended at MODE %0d code %0d", what, MODE, QCODE));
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
            QTRIMW = random_below(32);
            BANKIN = random_below(32);
            MODEIN = random_below(2);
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
        MODEIN = 1'b0;
        QTRIM  = 5'd20;
        QTRIMW = 5'd3;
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

        // WB word ignored in NB mode, then a mode change to it
        other_word_ignored(5'd21);
        after_edge(7.0);
        MODEIN = 1'b1;
        expect_step_after(4, "mode request");
        expect_bias_wait("NB to WB");
        wait_settled(60);

        // NB word ignored in WB mode, bank change in WB mode
        other_word_ignored(5'd3);
        after_edge(2.0);
        BANKIN = 5'd12;
        wait_settled(80);

        // mode and bank word together, loaded at one code 0
        after_edge(13.0);
        MODEIN = 1'b0;
        BANKIN = 5'd20;
        expect_bias_wait("WB to NB with bank");
        wait_settled(60);

        // mode turned back during the bias wait restarts the wait
        after_edge(4.0);
        MODEIN = 1'b1;
        while (MODE !== 1'b1) @(negedge CLK);
        cycles(3);
        #(2.0);
        MODEIN = 1'b0;
        expect_bias_wait("mode turned back");
        wait_settled(60);

        // MODEIN toggling every cycle is never taken
        begin
            logic [4:0] code_held;
            code_held = QCODE;
            repeat (40) begin
                after_edge(6.0);
                MODEIN = !MODEIN;
                if (QCODE !== code_held || MODE !== 1'b0) fail("toggling MODEIN was taken");
            end
            after_edge(6.0);
            MODEIN = 1'b0;
            wait_settled(40);
        end

        // J3's case both ways, in both write orders
        change_mode(1'b0, 1'b1, "to NB, word 1 us before MODEIN");
        change_mode(1'b0, 1'b0, "to NB, word 1 us after MODEIN");
        change_mode(1'b1, 1'b1, "to WB, word 1 us before MODEIN");
        change_mode(1'b1, 1'b0, "to WB, word 1 us after MODEIN");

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

        // wake-up in WB mode, then a mode request late in the settle cycles
        drop_enable(7.0, "before WB wake-up");
        power_down_check(3, "before WB wake-up");
        wake_up(14, 5, 1'b0, 1'b1);
        drop_enable(3.0, "after WB wake-up");
        check_cleared("after WB wake-up");
        power_down_check(2, "after WB wake-up");
        wake_up_late_mode();

        // random inputs at random phases
        for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
            int choice;
            choice = random_below(100);
            cycles(random_below(30));
            after_edge(random_offset());
            if (choice < 25)
                QTRIM = random_below(32);
            else if (choice < 40)
                QTRIMW = random_below(32);
            else if (choice < 60)
                BANKIN = random_below(32);
            else if (choice < 72)
                MODEIN = !MODEIN;
            else if (choice < 85) begin
                QTRIM  = random_below(32);
                QTRIMW = random_below(32);
                BANKIN = random_below(32);
                MODEIN = random_below(2);
            end else if (choice < 95) begin
                repeat (random_below(6) + 1) begin
                    after_edge(random_offset());
                    QTRIM  = random_below(32);
                    QTRIMW = random_below(32);
                    BANKIN = random_below(32);
                    MODEIN = random_below(2);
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
        $display("mode_changes %0d", mode_changes);
        $display("SEQ_RESULT failures %0d", failures);
        $display("SEQ_RESULT unknown_outputs %0d", unknown_outputs);
        $display("SEQ_DONE");
        $finish;
    end

endmodule
