// Directed tests of the search controller around a behavioural flash
`timescale 1ns / 1ps

module tb_controller;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        GO = 1'b0;
    logic        CAL = 1'b0;
    logic [15:1] T = '0;
    logic [7:0]  SEL;
    logic [1:0]  PHASE;
    logic [6:0]  CODE_REF, CODE_DATA, CODE_CLOCK;
    logic [5:0]  SKEW;
    logic        RANGE_ERR, CAL_ERR, DONE;

    controller dut (.*);

    // 20 MHz, rising at 0, 50, 100 ns
    initial begin
        #0 CLK = 1'b1;
        forever #25 CLK = ~CLK;
    end

    // Flash model. Pulse heights are in LSB (q = 8 LSB), so tap j of window k sits at
    // 8k + j plus that comparator's offset. The comparators decide on the rising edge and
    // hold until the next one.
    localparam real LSB_MV = 6.85;
    real height_ref = 0.0, height_data = 0.0, height_clock = 0.0;
    real offset [1:15];

    initial
        for (int j = 1; j <= 15; j++)
            offset[j] = 0.0;
    logic        stuck_high = 1'b0;
    logic [15:1] bubble = '0;

    function automatic int window_of(input logic [7:0] sel);
        int k;
        k = -1;
        for (int i = 0; i < 8; i++)
            if (sel[i])
                k = (k == -1) ? i : -2;
        return k;
    endfunction

    function automatic logic [15:1] flash(input real height, input int k);
        logic [15:1] t;
        for (int j = 1; j <= 15; j++)
            t[j] = height > real'(8 * k + j) + offset[j];
        return t;
    endfunction

    int sel_errors = 0;

    always @(posedge CLK) begin
        real height;
        int k;
        case (PHASE)
            2'd1:    height = height_ref;
            2'd2:    height = height_data;
            2'd3:    height = height_clock;
            default: height = 0.0;
        endcase
        k = window_of(SEL);
        if (RST_N && k < 0)
            sel_errors++;
        if (stuck_high)
            T <= '1;
        else
            T <= flash(height, k < 0 ? 0 : k) | bubble;
    end

    // checking
    int failures = 0;
    int checks = 0;

    task automatic check(input string what, input int got, input int expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", what, got, expected);
        end
    endtask

    task automatic verdict(input string name, input int failures_previous);
        if (failures == failures_previous)
            $display("PASS %s", name);
        else
            $display("FAIL %s (%0d mismatches)", name, failures - failures_previous);
    endtask

    // Reference model: the search leaves the reference between (k + 0.5) q and (k + 1.5) q.
    function automatic int expected_window(input real ref_height);
        int k;
        k = $rtoi($floor(ref_height / 8.0 - 0.5));
        if (k < 0) k = 0;
        if (k > 7) k = 7;
        return k;
    endfunction

    function automatic int expected_count(input real height, input int k);
        int t;
        t = $rtoi($floor(height - 8.0 * k));
        if (t < 0) t = 0;
        if (t > 15) t = 15;
        return t;
    endfunction

    // GO across one rising edge, away from the falling edge
    task automatic start(input logic cal);
        @(negedge CLK);
        #5 GO = 1'b1;
        CAL = cal;
        @(posedge CLK);
        #10 GO = 1'b0;
    endtask

    task automatic wait_done();
        int cycles;
        cycles = 0;
        do begin
            @(negedge CLK);
            #1 cycles++;
        end while (!DONE && cycles < 40);
        if (!DONE) begin
            failures++;
            $display("FAIL DONE never rose");
        end
    endtask

    task automatic measure(input string name, input logic cal, input real r, input real d,
                           input real c, input int k);
        int previous, t_ref, t_data, t_clock, code_data, code_clock, skew;
        previous = failures;
        height_ref = r;
        height_data = d;
        height_clock = c;
        start(cal);
        wait_done();
        t_ref = expected_count(r, k);
        t_data = expected_count(d, k);
        t_clock = expected_count(c, k);
        code_data = 8 * k + t_data;
        code_clock = 8 * k + t_clock;
        skew = code_clock - code_data;
        check({name, " CODE_REF"}, CODE_REF, 8 * k + t_ref);
        check({name, " CODE_DATA"}, CODE_DATA, code_data);
        check({name, " CODE_CLOCK"}, CODE_CLOCK, code_clock);
        check({name, " SKEW"}, $signed(SKEW), skew);
        check({name, " CAL_ERR"}, CAL_ERR, (t_ref < 3 || t_ref > 12 || k == 0) ? 1 : 0);
        check({name, " RANGE_ERR"}, RANGE_ERR,
              (t_data == 0 || t_data == 15 || t_clock == 0 || t_clock == 15) ? 1 : 0);
        check({name, " window"}, window_of(SEL), k);
        verdict(name, previous);
    endtask

    // a measurement with every pulse missing, the cap empty at vbuf's offset
    task automatic dead_path(input logic cal);
        height_ref = 7.4;
        height_data = 7.4;
        height_clock = 7.4;
        start(cal);
        wait_done();
    endtask

    // probe: PHASE, SEL window and DONE at a given time
    task automatic expect_at(input real at, input int phase, input int k, input int done);
        #(at - $realtime);
        check($sformatf("timeline %0.0f ns PHASE", at), PHASE, phase);
        if (k >= 0)
            check($sformatf("timeline %0.0f ns window", at), window_of(SEL), k);
        check($sformatf("timeline %0.0f ns DONE", at), DONE, done);
    endtask

    initial begin
        int previous;

        // reset and the timeline: GO 40..60 ns with CAL, then 390..410 ns without
        height_ref = 29.5;
        height_data = 27.5;
        height_clock = 31.5;
        #30 RST_N = 1'b1;
        #10 GO = 1'b1;
        CAL = 1'b1;
        #20 GO = 1'b0;
        previous = failures;
        expect_at(70, 0, 0, 0);
        expect_at(80, 1, 4, 0);    // SEARCH1, reference 3.7 q is below 4.5 q
        expect_at(130, 1, 2, 0);   // SEARCH2
        expect_at(180, 1, 3, 0);   // SEARCH3
        expect_at(230, 1, 3, 0);   // REF
        expect_at(280, 2, 3, 0);   // DATA
        expect_at(330, 3, 3, 0);   // CLOCK
        expect_at(370, 3, 3, 0);
        expect_at(380, 0, 3, 1);   // DONE from 375 ns
        check("timeline CODE_REF", CODE_REF, 29);
        check("timeline CODE_DATA", CODE_DATA, 27);
        check("timeline CODE_CLOCK", CODE_CLOCK, 31);
        check("timeline SKEW", $signed(SKEW), 4);
        #10 GO = 1'b1;             // 390 ns
        CAL = 1'b0;
        #20 GO = 1'b0;
        height_data = 31.5;
        height_clock = 27.5;
        expect_at(420, 0, 3, 1);   // results held until the measurement starts
        expect_at(430, 1, 3, 0);   // REF
        expect_at(480, 2, 3, 0);   // DATA
        expect_at(530, 3, 3, 0);   // CLOCK
        expect_at(570, 3, 3, 0);
        expect_at(580, 0, 3, 1);   // DONE from 575 ns
        check("timeline second SKEW", $signed(SKEW), -4);
        verdict("timeline of a calibrated and a reused-window measurement", previous);

        // normal measurements, both skew signs
        measure("normal positive skew", 1'b1, 29.5, 27.5, 31.5, 3);
        measure("normal negative skew", 1'b1, 29.5, 32.5, 26.5, 3);

        // The reference has moved to where a search would give window 2, but CAL low keeps 3.
        measure("CAL low reuses the window", 1'b0, 27.5, 25.5, 29.5, 3);
        measure("CAL high searches again", 1'b1, 27.5, 25.5, 29.5, 2);

        // every window and every reference position in it
        previous = failures;
        for (int step = 1; step < 72; step++) begin
            real r;
            int k;
            r = step + 0.5;
            k = expected_window(r);
            measure($sformatf("sweep reference %0.1f LSB", r), 1'b1, r, r - 3.0, r + 3.0, k);
        end
        verdict("search over every reference position", previous);

        // faults
        measure("missing reference gives CAL_ERR", 1'b1, 0.0, 20.5, 24.5, 0);
        measure("over-range pulse gives RANGE_ERR", 1'b1, 29.5, 27.5, 45.5, 3);
        measure("under-range pulse gives RANGE_ERR", 1'b1, 29.5, 20.5, 31.5, 3);

        // A comparator row stuck high ends the search in window 7 with t = 15 everywhere.
        previous = failures;
        stuck_high = 1'b1;
        start(1'b1);
        wait_done();
        stuck_high = 1'b0;
        check("stuck-high CODE_DATA", CODE_DATA, 71);
        check("stuck-high CODE_CLOCK", CODE_CLOCK, 71);
        check("stuck-high SKEW", SKEW, 0);
        check("stuck-high RANGE_ERR", RANGE_ERR, 1);
        check("stuck-high CAL_ERR", CAL_ERR, 1);
        verdict("stuck-high thermometer gives RANGE_ERR", previous);

        // lone ones among zeros are ignored, a valid t = 1 is kept
        bubble = 15'b000_0010_0000_0000;
        measure("bubble at T10 ignored", 1'b1, 29.5, 28.5, 30.5, 3);
        bubble = 15'b100_0000_0000_0000;
        measure("bubble at T15 ignored", 1'b1, 29.5, 28.5, 30.5, 3);
        bubble = '0;
        measure("t = 1 kept", 1'b1, 29.5, 25.5, 30.5, 3);

        // Comparator 4 at +2 mV and comparator 12 at -2 mV, reference at 3.5 q: the search
        // ends in window 2 and REF reads t = 12, a usable window.
        offset[4] = 2.0 / LSB_MV;
        offset[12] = -2.0 / LSB_MV;
        measure("offsets at the window boundary leave CAL_ERR low", 1'b1, 28.0, 26.2, 30.2, 2);
        check("offsets at the window boundary t_ref", CODE_REF, 8 * 2 + 12);
        for (int j = 1; j <= 15; j++)
            offset[j] = 0.0;

        // A dead pulse path leaves the cap at vbuf's offset, about 0.93 q. The search ends in
        // window 0, where that level reads t = 7 for every pulse, so CAL_ERR must flag it.
        previous = failures;
        dead_path(1'b1);
        check("no pulses window", window_of(SEL), 0);
        check("no pulses CODE_DATA", CODE_DATA, 7);
        check("no pulses SKEW", SKEW, 0);
        check("no pulses CAL_ERR", CAL_ERR, 1);
        verdict("no pulses at all gives CAL_ERR", previous);

        // the same dead path with a good window reused reads t = 0
        measure("good window before a dead path", 1'b1, 29.5, 27.5, 31.5, 3);
        previous = failures;
        dead_path(1'b0);
        check("no pulses in window 3 CODE_REF", CODE_REF, 24);
        check("no pulses in window 3 RANGE_ERR", RANGE_ERR, 1);
        check("no pulses in window 3 CAL_ERR", CAL_ERR, 1);
        verdict("no pulses with the window reused gives both flags", previous);

        // GO held high for 20 periods starts one measurement, whose results stay
        previous = failures;
        height_ref = 29.5;
        height_data = 27.5;
        height_clock = 31.5;
        @(negedge CLK);
        #5 GO = 1'b1;
        CAL = 1'b1;
        begin : held_go
            int done_cycles, drops, starts;
            logic done_before;
            done_cycles = 0;
            drops = 0;
            starts = 0;
            done_before = 1'b0;
            for (int cycle = 0; cycle < 20; cycle++) begin
                @(negedge CLK);
                #1;
                if (done_before && !DONE)
                    drops++;
                if (DONE)
                    done_cycles++;
                if (PHASE == 2'd1 && window_of(SEL) == 4)
                    starts++;
                done_before = DONE;
            end
            check("GO held high DONE drops", drops, 0);
            check("GO held high searches", starts, 1);
            check("GO held high DONE at the end", DONE, 1);
            check("GO held high periods with DONE", done_cycles, 14);
            check("GO held high SKEW", $signed(SKEW), 4);
        end
        GO = 1'b0;
        verdict("GO held high for 20 periods keeps DONE", previous);

        check("SEL one-hot throughout", sel_errors, 0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS all controller tests");
        else
            $display("FAIL controller tests");
        $finish;
    end

endmodule
