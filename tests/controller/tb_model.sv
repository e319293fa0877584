// Controller against the Python model: every thermometer pattern, then measurements read from a file
`timescale 1ns / 1ps

module tb_model;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        GO = 1'b0;
    logic        CAL = 1'b1;
    logic [15:1] T = '0;
    logic [7:0]  SEL;
    logic [1:0]  PHASE;
    logic [6:0]  CODE_REF, CODE_DATA, CODE_CLOCK;
    logic [5:0]  SKEW;
    logic        RANGE_ERR, CAL_ERR, DONE;

    controller dut (.*);

    // Levels and thresholds are integers in uV. A case holds the flash input of the six
    // conversions (three search steps, REF, DATA, CLOCK) and the thresholds of all 8 windows.
    int level [0:5];
    int threshold [0:7][1:15];
    logic clock_on = 1'b0;

    always #25 if (clock_on) CLK = ~CLK;

    function automatic int window_of(input logic [7:0] sel);
        for (int i = 0; i < 8; i++)
            if (sel == 8'(1 << i))
                return i;
        return -1;
    endfunction

    // comparators decide at the rising edge on the conversion of the current state
    always @(posedge CLK) begin
        int conversion, k;
        logic [15:1] bits;
        conversion = int'(dut.state) - 1;
        k = window_of(SEL);
        bits = '0;
        if (conversion >= 0 && conversion <= 5 && k >= 0)
            for (int j = 1; j <= 15; j++)
                bits[j] = level[conversion] > threshold[k][j];
        T <= bits;
    end

    initial begin
        int file, cases, status, value;
        string path;

        // encoder, every pattern
        for (int pattern = 0; pattern < 1 << 15; pattern++) begin
            T = 15'(pattern);
            #1 $display("count %0d %0d", pattern, dut.count);
        end
        T = '0;

        if (!$value$plusargs("cases=%s", path)) begin
            $display("error: no +cases=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end
        status = $fscanf(file, "%d", cases);

        clock_on = 1'b1;
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;

        for (int c = 0; c < cases; c++) begin
            // Icarus can't scan into an array word, hence the copy through value.
            for (int i = 0; i < 6; i++) begin
                status = $fscanf(file, "%d", value);
                level[i] = value;
            end
            for (int k = 0; k < 8; k++)
                for (int j = 1; j <= 15; j++) begin
                    status = $fscanf(file, "%d", value);
                    threshold[k][j] = value;
                end
            if (status != 1) begin
                $display("error: case %0d is cut short", c);
                $finish;
            end

            @(negedge CLK) GO = 1'b0;
            @(negedge CLK);
            @(negedge CLK) GO = 1'b1;
            @(posedge DONE);
            $display("case %0d %0d %0d %0d %0d %0d %0d %0d", c, dut.window, CODE_REF, CODE_DATA,
                     CODE_CLOCK, SKEW, RANGE_ERR, CAL_ERR);
        end
        $fclose(file);
        $display("done");
        $finish;
    end

endmodule
