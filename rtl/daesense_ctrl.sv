// Conversion controller of the daesense read front end. It runs one ratioed dual-slope
// conversion per start: precharge, park on the comparator, settle on the cell, integrate
// for 64 clocks, settle on the reference and de-integrate until the comparator trips.
// The de-integration time is counted in clocks and rounded to the nearest clock with a
// falling-edge sample. Every switch control leaves from a flip-flop, except rev_int, which
// is gated by the raw comparator so that PARK and DEINT stop without waiting for a clock.
// PD and RST_N both reset it at once, and it runs again two clocks after both are released.

module daesense_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic       range_b,
    input  logic       cmp,

    output logic       sel_cell,
    output logic       sel_ref,
    output logic       gate_low,
    output logic       po_int,
    output logic       po_nin,
    output logic       po_dump,
    output logic       rev_int,
    output logic       rev_hold,
    output logic       pre,
    output logic       rb,
    output logic [7:0] code,
    output logic       done,
    output logic       over,
    output logic       err
);

    typedef enum logic [2:0] {
        IDLE        = 3'd0,
        PRECHARGE   = 3'd1,
        PARK        = 3'd2,
        SETTLE_CELL = 3'd3,
        INTEGRATE   = 3'd4,
        SETTLE_REF  = 3'd5,
        DEINT       = 3'd6,
        DONE        = 3'd7
    } phase_t;

    // Last count of each phase
    localparam logic [8:0] PRECHARGE_LAST   = 9'd63;
    localparam logic [8:0] SETTLE_CELL_LAST = 9'd31;
    localparam logic [8:0] INTEGRATE_LAST   = 9'd63;
    localparam logic [8:0] SETTLE_REF_LAST  = 9'd15;

    // A race (PARK or DEINT) lets the reversing mirror sink from int for at most its window.
    // The trip of a late crossing reaches the state machine two clocks later, so the race
    // waits that long before it gives up.
    localparam logic [8:0] PARK_WINDOW_LAST  = 9'd63;
    localparam logic [8:0] PARK_GIVE_UP      = 9'd65;
    localparam logic [8:0] DEINT_WINDOW_LAST = 9'd254;
    localparam logic [8:0] DEINT_GIVE_UP     = 9'd256;
    localparam logic [9:0] LATENCY           = 10'd2;

    // Reset release, on the always-on supply
    logic reset_n;

    daesense_reset_sync release_sync (
        .clk(clk), .rst_n(rst_n), .pd(pd), .reset_n(reset_n)
    );

    // Comparator samples
    logic cmp_meta;
    logic cmp_sync;
    logic cmp_fall;
    logic cmp_fall_sync;
    logic cmp_fall_prev;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cmp_meta      <= 1'b0;
            cmp_sync      <= 1'b0;
            cmp_fall_sync <= 1'b0;
            cmp_fall_prev <= 1'b0;
        end else begin
            cmp_meta      <= cmp;
            cmp_sync      <= cmp_meta;
            cmp_fall_sync <= cmp_fall;
            cmp_fall_prev <= cmp_fall_sync;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            cmp_fall <= 1'b0;
        else
            cmp_fall <= cmp;
    end

    // Phase machine
    phase_t     phase;
    phase_t     phase_next;
    logic [8:0] count;
    logic [8:0] count_next;
    logic       race;
    logic       race_next;
    logic       rb_next;
    logic [7:0] code_next;
    logic       done_next;
    logic       over_next;
    logic       err_next;

    // Rounded count
    // At the edge that first sees cmp_sync low, count is one less than the rising edges since
    // the race began, and the first low rising sample was two edges earlier. cmp_fall_prev then
    // holds the falling-edge sample just before that rising sample, and adds the half clock.
    logic [9:0] rounded;
    logic [7:0] race_code;

    assign rounded   = {1'b0, count} + {9'd0, cmp_fall_prev};
    assign race_code = (rounded < LATENCY) ? 8'd0 : 8'(rounded - LATENCY);

    always_comb begin
        phase_next = phase;
        count_next = count + 9'd1;
        race_next  = race;
        rb_next    = rb;
        code_next  = code;
        done_next  = done;
        over_next  = over;
        err_next   = err;

        case (phase)
            IDLE, DONE: begin
                count_next = count;
                if (start) begin
                    phase_next = PRECHARGE;
                    count_next = 9'd0;
                    rb_next    = range_b;
                    done_next  = 1'b0;
                    over_next  = 1'b0;
                    err_next   = 1'b0;
                end
            end

            PRECHARGE: begin
                if (count == PRECHARGE_LAST) begin
                    phase_next = PARK;
                    count_next = 9'd0;
                    race_next  = 1'b1;
                end
            end

            // A comparator already low on the first edge of PARK means int never rose above the
            // trip, and a park that never trips means it never comes down. Both end the
            // conversion with err set and code 0, because no later phase can give a valid code.
            PARK: begin
                if (!cmp_sync) begin
                    race_next  = 1'b0;
                    count_next = 9'd0;
                    if (count == 9'd0) begin
                        phase_next = DONE;
                        code_next  = 8'd0;
                        done_next  = 1'b1;
                        err_next   = 1'b1;
                    end else begin
                        phase_next = SETTLE_CELL;
                    end
                end else if (count == PARK_GIVE_UP) begin
                    phase_next = DONE;
                    count_next = 9'd0;
                    code_next  = 8'd0;
                    done_next  = 1'b1;
                    err_next   = 1'b1;
                end else if (count == PARK_WINDOW_LAST) begin
                    race_next = 1'b0;
                end
            end

            SETTLE_CELL: begin
                if (count == SETTLE_CELL_LAST) begin
                    phase_next = INTEGRATE;
                    count_next = 9'd0;
                end
            end

            INTEGRATE: begin
                if (count == INTEGRATE_LAST) begin
                    phase_next = SETTLE_REF;
                    count_next = 9'd0;
                end
            end

            SETTLE_REF: begin
                if (count == SETTLE_REF_LAST) begin
                    phase_next = DEINT;
                    count_next = 9'd0;
                    race_next  = 1'b1;
                end
            end

            DEINT: begin
                if (!cmp_sync) begin
                    phase_next = DONE;
                    count_next = 9'd0;
                    race_next  = 1'b0;
                    code_next  = race_code;
                    done_next  = 1'b1;
                end else if (count == DEINT_GIVE_UP) begin
                    phase_next = DONE;
                    count_next = 9'd0;
                    code_next  = 8'd255;
                    done_next  = 1'b1;
                    over_next  = 1'b1;
                end else if (count == DEINT_WINDOW_LAST) begin
                    race_next = 1'b0;
                end
            end

            default: begin
                phase_next = IDLE;
                count_next = 9'd0;
                race_next  = 1'b0;
            end
        endcase
    end

    // Switch controls for the coming clock. gate_low is asserted for the first clock of every
    // rise of sel_cell, whatever the phase before it, so the cell is always met from below.
    logic first_clock;
    logic sel_cell_next;
    logic sel_ref_next;
    logic po_int_next;
    logic po_dump_next;
    logic hold_next;

    always_comb begin
        first_clock   = (count_next == 9'd0);
        po_int_next   = (phase_next == INTEGRATE);
        // The output branch leaves INT for the dump, not straight for the reversing mirror,
        // for the first clock of SETTLE_REF. Its input sits near VSS after the hold, and any
        // overlap of po_int with po_nin there would pull charge off INT (a few LSB for 5 ns).
        po_dump_next  = (phase_next == SETTLE_CELL) || ((phase_next == SETTLE_REF) && first_clock);
        hold_next     = (phase_next == SETTLE_CELL) || (phase_next == INTEGRATE)
                        || ((phase_next == SETTLE_REF) && first_clock);
        sel_ref_next  = (phase_next != IDLE) && (phase_next != SETTLE_CELL)
                        && (phase_next != INTEGRATE);
        sel_cell_next = (phase_next == SETTLE_CELL) || (phase_next == INTEGRATE)
                        || ((phase_next == SETTLE_REF) && first_clock);
    end

    // State and output registers
    // po_nin is stored inverted, so that every register clears to zero and a register file
    // that starts at zero (as Verilator's does) already steers to the reversing mirror.
    logic po_nin_n;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase    <= IDLE;
            count    <= 9'd0;
            race     <= 1'b0;
            sel_cell <= 1'b0;
            sel_ref  <= 1'b0;
            gate_low <= 1'b0;
            po_int   <= 1'b0;
            po_dump  <= 1'b0;
            po_nin_n <= 1'b0;
            rev_hold <= 1'b0;
            pre      <= 1'b0;
            rb       <= 1'b0;
            code     <= 8'd0;
            done     <= 1'b0;
            over     <= 1'b0;
            err      <= 1'b0;
        end else begin
            phase    <= phase_next;
            count    <= count_next;
            race     <= race_next;
            sel_cell <= sel_cell_next;
            sel_ref  <= sel_ref_next;
            gate_low <= sel_cell_next && !sel_cell;
            po_int   <= po_int_next;
            po_dump  <= po_dump_next;
            po_nin_n <= po_int_next || po_dump_next;
            rev_hold <= hold_next;
            pre      <= (phase_next == PRECHARGE);
            rb       <= rb_next;
            code     <= code_next;
            done     <= done_next;
            over     <= over_next;
            err      <= err_next;
        end
    end

    assign po_nin  = !po_nin_n;
    assign rev_int = race && cmp;

endmodule
