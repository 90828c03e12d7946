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

    // switch vector order: rst sel1 sel2 cb rstf smp trim
    localparam int SWITCHES = 7;

    function automatic logic [2:0] last_count(phase_t phase);
        case (phase)
            WAKE, SETTLE, C1_INTEGRATE, C2_INTEGRATE: last_count = 3'd5;
            C1_RESET, C2_RESET:                       last_count = 3'd1;
            DIFFERENCE:                               last_count = 3'd4;
            HOLD:                                     last_count = 3'd3;
            default:                                  last_count = 3'd0;
        endcase
    endfunction

    function automatic logic [SWITCHES-1:0] switches(phase_t phase);
        case (phase)
            C1_RESET:     switches = 7'b1100110;
            C1_INTEGRATE: switches = 7'b0101110;
            C2_RESET:     switches = 7'b1010000;
            C2_INTEGRATE: switches = 7'b0011000;
            DIFFERENCE,
            HOLD:         switches = 7'b0011011;
            default:      switches = 7'b1000100;
        endcase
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
    logic [2:0] count, count_next;
    logic       narrow, narrow_next;

    // A phase leaves POWER_DOWN on the first cycle en_sync is seen high, so the
    // state register holds the start request and a 2T pulse on en is never lost.
    always_comb begin
        phase_next = phase;
        if (phase == POWER_DOWN) begin
            if (en_sync) phase_next = WAKE;
        end else if (count == 3'd0) begin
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

        count_next  = (phase_next != phase) ? last_count(phase_next) : count - 3'd1;
        narrow_next = (phase_next == C1_RESET && phase != C1_RESET) ? range_sync : narrow;
    end

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            phase  <= POWER_DOWN;
            count  <= 3'd0;
            narrow <= 1'b0;
        end else begin
            phase  <= phase_next;
            count  <= count_next;
            narrow <= narrow_next;
        end

    // OUTPUT REGISTERS
    localparam logic [SWITCHES:0] SWITCHES_OFF = 8'b10000100;  // rst and rstf closed

    logic [SWITCHES:0] close_rise, close_fall;
    logic [SWITCHES-1:0] phase_switches;
    logic pd_rise, pd_fall;

    assign phase_switches = switches(phase_next);

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            close_rise <= SWITCHES_OFF;
            pd_rise    <= 1'b1;
            valid      <= 1'b0;
        end else begin
            close_rise <= {phase_switches[6:3], phase_switches[3] & narrow_next, phase_switches[2:0]};
            pd_rise    <= phase_next == POWER_DOWN;
            valid      <= phase_next == HOLD;
        end

    // Closing edges are held back to the falling clock edge, while opening edges
    // pass at once, so every make follows its break by T/2. Power-down is held
    // back the same way, so the output clamp follows valid's fall by T/2.
    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            close_fall <= SWITCHES_OFF;
            pd_fall    <= 1'b1;
        end else begin
            close_fall <= close_rise;
            pd_fall    <= pd_rise;
        end

    assign {rst, sel1, sel2, cba, cbb, rstf, smp, trim} = close_rise & close_fall;
    assign pd   = pd_rise & pd_fall;
    assign busy = ~pd;  // falls only once pd has risen, so the clock may stop then

endmodule
