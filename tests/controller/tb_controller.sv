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
    // 8k + j plus that comparator's offset. The selector routes the path that PHASE names at
    // the earliest START, 2 ns after the fall, and the comparators decide on that pulse at the
    // rising edge and hold until the next one.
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
    real height = 0.0;

    always @(negedge CLK) begin
        #2;
        case (PHASE)
            2'd1:    height = height_ref;
            2'd2:    height = height_data;
            2'd3:    height = height_clock;
            default: height = 0.0;
        endcase
    end

    always @(posedge CLK) begin
        int k;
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
              (t_data == 0 || t_data == 15 || t_clock == 0 || t_clock == 15
               || code_data < 12 || code_clock < 12) ? 1 : 0);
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

    // PHASE over one measurement, sampled from the rising edge that sees GO. Each value must
    // be there 1 ns after a rise and held through the low phase that follows, where START
    // and STOP come 2 to 5.6 ns after the fall, until just before the next rise. The values
    // are SEARCH1 to SEARCH3, REF, DATA, CLOCK and then none, and CAL low starts at REF.
    task automatic phase_steps(input string name, input logic cal);
        int previous, first;
        int announced [0:7] = '{1, 1, 1, 1, 2, 3, 0, 0};
        previous = failures;
        first = cal ? 0 : 3;
        @(negedge CLK);
        #5 GO = 1'b1;
        CAL = cal;
        #19.5 check({name, " before the rise that sees GO"}, PHASE, 0);
        @(posedge CLK);
        for (int step = first; step < 8; step++) begin
            string what;
            int expected;
            what = $sformatf("%s step %0d PHASE", name, step);
            expected = announced[step];
            #1 check({what, " after the rise"}, PHASE, expected);
            if (step == first)
                #9 GO = 1'b0;
            else
                #9;
            #14 check({what, " before the fall"}, PHASE, expected);
            #3 check({what, " at the earliest START"}, PHASE, expected);
            #2 check({what, " at the latest START"}, PHASE, expected);
            #2 check({what, " after the latest STOP"}, PHASE, expected);
            #18.5 check({what, " before the next rise"}, PHASE, expected);
            @(posedge CLK);
        end
        wait_done();
        verdict(name, previous);
    endtask

    // probe: PHASE, SEL window and DONE at a given time
    task automatic expect_at(input real at, input int phase, input int k, input int done);
        // A probe placed in the past would wait for ever on a negative delay.
        if (at < $realtime) begin
            failures++;
            $display("FAIL timeline probe at %0.0f ns comes after %0.0f ns", at, $realtime);
            return;
        end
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
        previous = failures;
        expect_at(45, 0, 0, 0);
        #15 GO = 1'b0;
        expect_at(70, 1, 4, 0);    // SEARCH1 announced at the 50 ns rise, with its window
        expect_at(80, 1, 4, 0);    // SEARCH1, reference 3.7 q is below 4.5 q
        expect_at(130, 1, 2, 0);   // SEARCH2
        expect_at(180, 1, 3, 0);   // SEARCH3
        expect_at(230, 1, 3, 0);   // REF
        expect_at(280, 2, 3, 0);   // DATA
        expect_at(330, 3, 3, 0);   // CLOCK
        expect_at(345, 3, 3, 0);
        expect_at(370, 0, 3, 0);   // nothing announced from the 350 ns rise
        expect_at(380, 0, 3, 1);   // DONE from 375 ns
        check("timeline CODE_REF", CODE_REF, 29);
        check("timeline CODE_DATA", CODE_DATA, 27);
        check("timeline CODE_CLOCK", CODE_CLOCK, 31);
        check("timeline SKEW", $signed(SKEW), 4);
        #10 GO = 1'b1;             // 390 ns
        CAL = 1'b0;
        expect_at(395, 0, 3, 1);
        #15 GO = 1'b0;
        height_data = 31.5;
        height_clock = 27.5;
        expect_at(420, 1, 3, 1);   // REF announced at the 400 ns rise, results still held
        expect_at(430, 1, 3, 0);   // REF
        expect_at(480, 2, 3, 0);   // DATA
        expect_at(530, 3, 3, 0);   // CLOCK
        expect_at(545, 3, 3, 0);
        expect_at(570, 0, 3, 0);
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
        check("no pulses RANGE_ERR", RANGE_ERR, 1);
        verdict("no pulses at all gives CAL_ERR", previous);

        // the same dead path with a good window reused reads t = 0
        measure("good window before a dead path", 1'b1, 29.5, 27.5, 31.5, 3);
        previous = failures;
        dead_path(1'b0);
        check("no pulses in window 3 CODE_REF", CODE_REF, 24);
        check("no pulses in window 3 RANGE_ERR", RANGE_ERR, 1);
        check("no pulses in window 3 CAL_ERR", CAL_ERR, 1);
        verdict("no pulses with the window reused gives both flags", previous);

        // A 0.4 ns reference at ss_hot (19.5 LSB) ends the search in window 1 with t_ref = 11.
        // With the data and clock paths dead the cap stays at about 1.17q, which reads t = 1
        // there, so only the 1.5q floor flags it.
        previous = failures;
        height_ref = 19.5;
        height_data = 1.17 * 8.0;
        height_clock = 1.17 * 8.0;
        start(1'b1);
        wait_done();
        check("dead data and clock in window 1 window", window_of(SEL), 1);
        check("dead data and clock in window 1 CODE_REF", CODE_REF, 19);
        check("dead data and clock in window 1 CODE_DATA", CODE_DATA, 9);
        check("dead data and clock in window 1 CODE_CLOCK", CODE_CLOCK, 9);
        check("dead data and clock in window 1 SKEW", SKEW, 0);
        check("dead data and clock in window 1 CAL_ERR", CAL_ERR, 0);
        check("dead data and clock in window 1 RANGE_ERR", RANGE_ERR, 1);
        verdict("dead data and clock in window 1 gives RANGE_ERR", previous);

        // codes 11 and 12 on either side of the floor, each for data and for clock
        previous = failures;
        measure("code 12 data", 1'b1, 19.5, 12.5, 14.5, 1);
        check("code 12 data RANGE_ERR", RANGE_ERR, 0);
        measure("code 12 clock", 1'b1, 19.5, 14.5, 12.5, 1);
        check("code 12 clock RANGE_ERR", RANGE_ERR, 0);
        measure("code 11 data", 1'b1, 19.5, 11.5, 14.5, 1);
        check("code 11 data RANGE_ERR", RANGE_ERR, 1);
        measure("code 11 clock", 1'b1, 19.5, 14.5, 11.5, 1);
        check("code 11 clock RANGE_ERR", RANGE_ERR, 1);
        verdict("RANGE_ERR below code 12 and not at it", previous);

        // PHASE for each conversion, with and without the search
        height_ref = 29.5;
        height_data = 27.5;
        height_clock = 31.5;
        phase_steps("PHASE announces each pulse at the rise before it, CAL high", 1'b1);
        phase_steps("PHASE announces each pulse at the rise before it, CAL low", 1'b0);
        check("PHASE steps CODE_DATA", CODE_DATA, 27);
        check("PHASE steps SKEW", $signed(SKEW), 4);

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
