// Reset test of the search controller: no output may stay unknown (Icarus, four-state)
`timescale 1ns / 1ps

module tb_reset;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        GO = 1'b0;
    logic        CAL = 1'b1;
    logic [15:1] T = '0;
    logic [7:0]  SEL;
    logic [1:0]  PHASE;
    logic [6:0]  CODE_REF, CODE_DATA, CODE_CLOCK;
    logic [5:0]  SKEW;
    logic        RANGE_ERR, CAL_ERR, DONE;

    controller dut (.*);

    logic [40:0] outputs;
    assign outputs = {SEL, PHASE, CODE_REF, CODE_DATA, CODE_CLOCK, SKEW, RANGE_ERR, CAL_ERR, DONE};

    int unknown_outputs = 0;

    function automatic int unknown_bits(input logic [40:0] value);
        int n;
        n = 0;
        for (int i = 0; i < 41; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                n++;
        return n;
    endfunction

    task automatic expect_known(input string when);
        int n;
        n = unknown_bits(outputs);
        if (n == 0) begin
            $display("PASS %s", when);
        end else begin
            $display("FAIL %s: %0d output bits unknown (%b)", when, n, outputs);
            if (n > unknown_outputs)
                unknown_outputs = n;
        end
    endtask

    task automatic expect_idle(input string when);
        if (SEL === 8'b0000_0001 && PHASE === 2'd0 && DONE === 1'b0 && RANGE_ERR === 1'b0
            && CAL_ERR === 1'b0) begin
            $display("PASS %s", when);
        end else begin
            $display("FAIL %s: SEL %b PHASE %b DONE %b", when, SEL, PHASE, DONE);
            unknown_outputs++;
        end
    endtask

    initial begin
        // The reset is asynchronous, so it must act with the clock stopped.
        #5 RST_N = 1'b0;
        #1 expect_known("reset with the clock stopped");
        expect_idle("idle window and flags after reset");

        // clock running under reset, GO ignored
        fork
            forever #25 CLK = ~CLK;
        join_none
        #40 GO = 1'b1;
        #60 GO = 1'b0;
        expect_known("reset held with the clock running");
        expect_idle("GO ignored under reset");

        // release, start a measurement and reset it halfway
        #4 RST_N = 1'b1;
        #40 GO = 1'b1;
        #20 GO = 1'b0;
        #120 expect_known("outputs during a measurement");
        T = 15'h7fff;
        #20 RST_N = 1'b0;
        #1 expect_known("reset in the middle of a measurement");
        expect_idle("measurement abandoned by reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
