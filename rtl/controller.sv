// Search controller of the akimbo-gauge skew monitor.
//
// A measurement converts the reference pulse three times to find the ladder window by
// successive approximation (comparator 4 in windows 4, 4*b2+2 and 4*b2+2*b1+1), then
// converts the reference, the data pulse and the clock pulse in the final window k and
// reports each as 8k + t. With CAL low the search is skipped and the last window is reused.
// Every conversion lasts one clock period: on a falling edge the controller samples T and sets
// SEL for the next low phase, and PHASE announces that low phase's pulse at the rising edge
// before it, just after the comparators decide. The first search step's window 4 goes out
// with that announcement, half a period early. A measurement starts on a rising edge of GO,
// and the results and DONE hold until the next one.

module controller (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        GO,
    input  logic        CAL,
    input  logic [15:1] T,
    output logic [7:0]  SEL,
    output logic [1:0]  PHASE,
    output logic [6:0]  CODE_REF,
    output logic [6:0]  CODE_DATA,
    output logic [6:0]  CODE_CLOCK,
    output logic [5:0]  SKEW,
    output logic        RANGE_ERR,
    output logic        CAL_ERR,
    output logic        DONE
);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SEARCH1 = 3'd1,
        SEARCH2 = 3'd2,
        SEARCH3 = 3'd3,
        REF     = 3'd4,
        DATA    = 3'd5,
        CLOCK   = 3'd6
    } state_t;

    localparam logic [1:0] PHASE_NONE = 2'd0;
    localparam logic [1:0] PHASE_REF = 2'd1;
    localparam logic [1:0] PHASE_DATA = 2'd2;
    localparam logic [1:0] PHASE_CLOCK = 2'd3;

    // start request: GO low at one rising edge and high at the next
    // GO counts as low while RST_N is low, so a GO held high through reset starts once.
    logic go_seen, go_before, cal_seen, start;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            go_seen   <= 1'b0;
            go_before <= 1'b0;
            cal_seen  <= 1'b0;
        end else begin
            go_seen   <= GO;
            go_before <= go_seen;
            cal_seen  <= CAL;
        end
    end

    assign start = go_seen && !go_before;

    // thermometer count, T[0] = 1 and T[16] = 0
    logic [16:0] therm;
    logic [15:1] cleaned;
    logic [3:0]  count;

    assign therm = {1'b0, T, 1'b1};

    always_comb begin
        // A lone one among zeros is a bubble and is dropped.
        for (int j = 1; j <= 15; j++)
            cleaned[j] = therm[j] & (therm[j-1] | therm[j+1]);

        count = 4'd0;
        for (int j = 1; j <= 15; j++)
            if (cleaned[j])
                count = 4'(j);
    end

    // state that the next falling edge enters, given the start request of the rising edge before
    function automatic state_t following(input state_t current, input logic starting,
                                         input logic calibrate);
        case (current)
            IDLE:
                if (!starting)
                    following = IDLE;
                else if (calibrate)
                    following = SEARCH1;
                else
                    following = REF;
            SEARCH1: following = SEARCH2;
            SEARCH2: following = SEARCH3;
            SEARCH3: following = REF;
            REF:     following = DATA;
            DATA:    following = CLOCK;
            default: following = IDLE;
        endcase
    endfunction

    // sequencer
    state_t     state, state_next;
    logic [2:0] window, window_next;
    logic [6:0] code;
    logic       out_of_range;

    // Comparator 4 sits at k + 0.5 q, so it gives the search bit.
    logic above, window_top, window_middle;

    assign above = T[4];
    assign window_top = window[2];
    assign window_middle = window[1];

    assign code = {window, 3'b000} + {3'b000, count};

    // An empty cap reads about 1.17q, which is t = 1 in window 1, so a code below 1.5q is
    // flagged as well. No legal pulse reads below 2q.
    assign out_of_range = (count == 4'd0) || (count == 4'd15) || (code < 7'd12);

    assign state_next = following(state, start, cal_seen);

    always_comb begin
        window_next = window;
        case (state)
            IDLE:    if (start && cal_seen) window_next = 3'd4;
            SEARCH1: window_next = {above, 2'b10};
            SEARCH2: window_next = {window_top, above, 1'b1};
            SEARCH3: window_next = {window_top, window_middle, above};
            default: ;
        endcase
    end

    logic [7:0] sel_held;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state    <= IDLE;
            window   <= 3'd0;
            sel_held <= 8'b0000_0001;
        end else begin
            state    <= state_next;
            window   <= window_next;
            sel_held <= 8'b0000_0001 << window_next;
        end
    end

    // pulse announcement
    // PHASE is set at the rising edge, half a period ahead of the state, so the SoC's selector
    // has the high phase to route the path. start and cal_seen take GO and CAL only at this
    // edge, so the announcement takes them from the pins.
    state_t announced;

    assign announced = following(state, GO && !go_seen, CAL);

    // early window for the first search step
    // The move from the last window to window 4 is the ladder's longest, and a middle window
    // settles slowest, so window 4 is selected at the rise that announces the step. The
    // comparators' decision at that rise belongs to an idle conversion.
    logic preselect;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            preselect <= 1'b0;
        else
            preselect <= (announced == SEARCH1);
    end

    assign SEL = preselect ? 8'b0001_0000 : sel_held;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            PHASE <= PHASE_NONE;
        end else begin
            case (announced)
                SEARCH1, SEARCH2, SEARCH3, REF: PHASE <= PHASE_REF;
                DATA:                           PHASE <= PHASE_DATA;
                CLOCK:                          PHASE <= PHASE_CLOCK;
                default:                        PHASE <= PHASE_NONE;
            endcase
        end
    end

    // results
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            CODE_REF   <= 7'd0;
            CODE_DATA  <= 7'd0;
            CODE_CLOCK <= 7'd0;
            SKEW       <= 6'd0;
            RANGE_ERR  <= 1'b0;
            CAL_ERR    <= 1'b0;
            DONE       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        RANGE_ERR <= 1'b0;
                        CAL_ERR   <= 1'b0;
                        DONE      <= 1'b0;
                    end
                end
                // The search reads comparator 4 alone, so offsets and noise at its threshold
                // can leave a usable window with t = 3 or 12. Window 0 means a dead pulse path,
                // because every legal reference gives more than 2q.
                REF: begin
                    CODE_REF <= code;
                    CAL_ERR  <= (count < 4'd3) || (count > 4'd12) || (window == 3'd0);
                end
                DATA: begin
                    CODE_DATA <= code;
                    RANGE_ERR <= out_of_range;
                end
                CLOCK: begin
                    CODE_CLOCK <= code;
                    SKEW       <= 6'(code - CODE_DATA);
                    RANGE_ERR  <= RANGE_ERR | out_of_range;
                    DONE       <= 1'b1;
                end
                default: ;
            endcase
        end
    end

endmodule
