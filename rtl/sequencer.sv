// Phase sequencer of the capacitance-to-voltage front end.
`timescale 1ns / 1ns

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic range_sel,
    output logic pd,
    output logic rst,
    output logic sel1,
    output logic sel2,
    output logic cba,
    output logic cbb,
    output logic rstf,
    output logic smp,
    output logic trim,
    output logic valid,
    output logic busy
);

    typedef enum logic [3:0] {
        POWER_DOWN,
        WAKE,
        SETTLE,
        C1_RESET,
        C1_INTEGRATE,
        C2_RESET,
        C2_INTEGRATE,
        DIFFERENCE,
        HOLD
    } phase_t;

    typedef struct packed {
        logic pd;
        logic rst;
        logic sel1;
        logic sel2;
        logic cba;
        logic cbb;
        logic rstf;
        logic smp;
        logic trim;
        logic valid;
    } lines_t;

    localparam lines_t POWER_DOWN_LINES = 10'b1100001000;  // pd, rst and rstf

    function automatic logic [2:0] last_cycle(phase_t phase);
        case (phase)
            WAKE, SETTLE, C1_INTEGRATE, C2_INTEGRATE: last_cycle = 3'd5;
            C1_RESET, C2_RESET:                       last_cycle = 3'd1;
            DIFFERENCE:                               last_cycle = 3'd4;
            HOLD:                                     last_cycle = 3'd3;
            default:                                  last_cycle = 3'd0;
        endcase
    endfunction

    // HALF-CYCLE SCHEDULE
    // Line levels for the half cycle after a rising edge (late = 0) or a falling edge
    // (late = 1). Where an integrate phase ends, M3 closes T/2 before the electrode switch
    // opens (make before break), and C_B returns to vss on the edge that opens it, so the
    // summing node always has a path to vs and the island has 1.5T to settle before M3
    // opens. V_S1 is sampled by the C_F reset opening T/2 before the C_V input opens, which
    // is T/2 before vs moves. valid falls a whole cycle before the next line moves, because
    // T/2 at the 1.2 V side leaves the 3.3 V gates only the shifter's delay less valid's
    // buffer delay of margin.
    function automatic lines_t schedule(phase_t phase, logic [2:0] cycle, logic late,
                                        logic narrow, lines_t held);
        lines_t l;
        logic   first, last;
        l     = '0;
        first = cycle == 3'd0 && !late;
        last  = cycle == last_cycle(phase) && late;

        case (phase)
            POWER_DOWN:
                if (late) l = POWER_DOWN_LINES;
                else begin
                    l       = held;
                    l.rst   = 1'b1;
                    l.valid = 1'b0;
                end

            WAKE, SETTLE: begin
                l.rst  = 1'b1;
                l.rstf = 1'b1;
            end

            C1_RESET:
                if (first) begin
                    l       = held;
                    l.pd    = 1'b0;
                    l.rst   = 1'b1;
                    l.valid = 1'b0;
                end else begin
                    l.rst  = 1'b1;
                    l.sel1 = cycle != 3'd0;
                    l.rstf = 1'b1;
                    l.smp  = 1'b1;
                end

            C1_INTEGRATE: begin
                l.sel1 = 1'b1;
                l.cba  = !first;
                l.cbb  = !first && narrow;
                l.rstf = !last;
                l.smp  = 1'b1;
            end

            C2_RESET:
                if (first) begin
                    l.sel1 = 1'b1;
                    l.cba  = 1'b1;
                    l.cbb  = narrow;
                end else if (cycle == 3'd0) begin
                    l.rst  = 1'b1;
                    l.sel1 = 1'b1;
                    l.cba  = 1'b1;
                    l.cbb  = narrow;
                end else begin
                    l.rst  = 1'b1;
                    l.sel2 = late;
                end

            C2_INTEGRATE: begin
                l.rst  = first;
                l.sel2 = 1'b1;
                l.cba  = cycle != 3'd0;
                l.cbb  = cycle != 3'd0 && narrow;
            end

            DIFFERENCE, HOLD: begin
                l.sel2  = 1'b1;
                l.cba   = 1'b1;
                l.cbb   = narrow;
                l.smp   = 1'b1;
                l.trim  = 1'b1;
                l.valid = phase == HOLD && cycle != last_cycle(HOLD);
            end

            default: l = POWER_DOWN_LINES;
        endcase
        schedule = l;
    endfunction

    // RESET RELEASE SYNCHRONISER
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // INPUT SYNCHRONISERS
    logic en_meta, en_sync, range_meta, range_sync;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            {en_sync, en_meta}       <= 2'b00;
            {range_sync, range_meta} <= 2'b00;
        end else begin
            {en_sync, en_meta}       <= {en_meta, en};
            {range_sync, range_meta} <= {range_meta, range_sel};
        end

    // PHASE COUNTER
    phase_t     phase, phase_next;
    logic [2:0] cycle, cycle_next;
    logic       narrow, narrow_next;

    // A phase leaves POWER_DOWN on the first cycle en_sync is seen high, so the
    // state register holds the start request and a 2T pulse on en is never lost.
    always_comb begin
        phase_next = phase;
        if (phase == POWER_DOWN) begin
            if (en_sync) phase_next = WAKE;
        end else if (cycle == last_cycle(phase)) begin
            case (phase)
                WAKE:         phase_next = SETTLE;
                SETTLE:       phase_next = C1_RESET;
                C1_RESET:     phase_next = C1_INTEGRATE;
                C1_INTEGRATE: phase_next = C2_RESET;
                C2_RESET:     phase_next = C2_INTEGRATE;
                C2_INTEGRATE: phase_next = DIFFERENCE;
                DIFFERENCE:   phase_next = HOLD;
                HOLD:         if (en_sync) phase_next = C1_RESET;
                              else         phase_next = POWER_DOWN;
                default:      phase_next = POWER_DOWN;
            endcase
        end

        cycle_next  = (phase_next != phase) ? 3'd0 : cycle + 3'd1;
        narrow_next = (phase_next == C1_RESET && phase != C1_RESET) ? range_sync : narrow;
    end

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            phase  <= POWER_DOWN;
            cycle  <= 3'd0;
            narrow <= 1'b0;
        end else begin
            phase  <= phase_next;
            cycle  <= cycle_next;
            narrow <= narrow_next;
        end

    // OUTPUT LINES
    // Each line is the exclusive-or of a rising-edge and a falling-edge register, so it
    // takes its scheduled level on either edge. Only one of the two registers toggles at
    // a time, so a line never glitches.
    lines_t rise_q, fall_q, lines;

    assign lines = rise_q ^ fall_q;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) rise_q <= POWER_DOWN_LINES;
        else rise_q <= schedule(phase_next, cycle_next, 1'b0, narrow_next, lines) ^ fall_q;

    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n) fall_q <= '0;
        else fall_q <= schedule(phase, cycle, 1'b1, narrow, lines) ^ rise_q;

    assign {pd, rst, sel1, sel2, cba, cbb, rstf, smp, trim, valid} = lines;
    assign busy = ~pd;  // falls only once pd has risen, so the clock may stop then

endmodule
