// Self-checking testbench of the conversion controller around the front-end model

`timescale 1ns / 1ps

module daesense_ctrl_tb;

    `include "frontend_params.svh"

    localparam realtime PERIOD = FRONTEND_CLOCK_SECONDS * 1s;

    // Phase encoding of daesense_ctrl
    localparam logic [2:0] IDLE        = 3'd0;
    localparam logic [2:0] PRECHARGE   = 3'd1;
    localparam logic [2:0] PARK        = 3'd2;
    localparam logic [2:0] SETTLE_CELL = 3'd3;
    localparam logic [2:0] INTEGRATE   = 3'd4;
    localparam logic [2:0] SETTLE_REF  = 3'd5;
    localparam logic [2:0] DEINT       = 3'd6;
    localparam logic [2:0] DONE        = 3'd7;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       pd      = 1'b0;
    logic       start   = 1'b0;
    logic       range_b = 1'b0;
    logic       cmp;
    logic       sel_cell, sel_ref, gate_low, po_int, po_nin, po_dump;
    logic       rev_int, rev_hold, pre, rb;
    logic [7:0] code;
    logic       done, over, err;

    daesense_ctrl dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .range_b(range_b), .cmp(cmp),
        .sel_cell(sel_cell), .sel_ref(sel_ref), .gate_low(gate_low),
        .po_int(po_int), .po_nin(po_nin), .po_dump(po_dump),
        .rev_int(rev_int), .rev_hold(rev_hold), .pre(pre), .rb(rb),
        .code(code), .done(done), .over(over), .err(err)
    );

    frontend_model frontend (
        .sel_cell(sel_cell), .sel_ref(sel_ref), .gate_low(gate_low),
        .po_int(po_int), .po_nin(po_nin), .po_dump(po_dump),
        .rev_int(rev_int), .rev_hold(rev_hold), .pre(pre), .rb(rb), .cmp(cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer failures    = 0;
    integer checks      = 0;
    integer conversions = 0;
    integer seed        = 20261223;
    integer phase_visits [0:7];

    task automatic miss(input string what);
        failures = failures + 1;
        $display("MISS at %0.0f ns: %s", $realtime, what);
    endtask

    task automatic expect_bit(input logic actual, input logic wanted, input string what);
        checks = checks + 1;
        if (actual !== wanted)
            miss($sformatf("%s is %b, expected %b", what, actual, wanted));
    endtask

    function automatic string phase_name(input logic [2:0] phase);
        case (phase)
            IDLE:        return "IDLE";
            PRECHARGE:   return "PRECHARGE";
            PARK:        return "PARK";
            SETTLE_CELL: return "SETTLE_CELL";
            INTEGRATE:   return "INTEGRATE";
            SETTLE_REF:  return "SETTLE_REF";
            DEINT:       return "DEINT";
            DONE:        return "DONE";
            default:     return "unknown";
        endcase
    endfunction

    // Phase sequence, clock counts and switch pattern, sampled mid-clock
    logic [2:0] last_phase  = IDLE;
    integer     run_clocks  = 0;
    bit         reset_since = 1'b1;

    always @(negedge rst_n or posedge pd)
        reset_since = 1'b1;

    // The cell is met from below: sel_cell never rises without gate_low in the same clock.
    // Under reset the rail's flip-flops are held clear, so random contents there are not checked.
    logic sel_cell_before = 1'b0;

    always @(negedge clk) begin
        if (dut.reset_n === 1'b1 && sel_cell === 1'b1 && sel_cell_before !== 1'b1) begin
            checks = checks + 1;
            if (gate_low !== 1'b1)
                miss("sel_cell rose without gate_low");
        end
        sel_cell_before = sel_cell;
    end

    task automatic check_transition(input logic [2:0] from, input integer clocks, input logic [2:0] to);
        bit legal;
        legal = 1'b0;
        checks = checks + 1;
        case (from)
            IDLE, DONE:  legal = (to == PRECHARGE);
            PRECHARGE:   legal = (to == PARK) && (clocks == 64);
            PARK:        legal = ((to == SETTLE_CELL) || (to == DONE)) && (clocks <= 66);
            SETTLE_CELL: legal = (to == INTEGRATE) && (clocks == 32);
            INTEGRATE:   legal = (to == SETTLE_REF) && (clocks == 64);
            SETTLE_REF:  legal = (to == DEINT) && (clocks == 16);
            DEINT:       legal = (to == DONE) && (clocks <= 257);
            default:     legal = 1'b0;
        endcase
        if (!legal)
            miss($sformatf("%s for %0d clocks, then %s", phase_name(from), clocks, phase_name(to)));
    endtask

    task automatic check_pattern(input logic [2:0] phase, input integer clock_in_phase);
        logic want_cell, want_ref, want_gate, want_int, want_dump, want_hold, want_pre, want_done;
        logic want_rev;
        want_cell = (phase == SETTLE_CELL) || (phase == INTEGRATE)
                    || ((phase == SETTLE_REF) && (clock_in_phase == 1));
        want_ref  = (phase != IDLE) && (phase != SETTLE_CELL) && (phase != INTEGRATE);
        want_gate = (phase == SETTLE_CELL) && (clock_in_phase == 1);
        want_int  = (phase == INTEGRATE);
        want_dump = (phase == SETTLE_CELL) || ((phase == SETTLE_REF) && (clock_in_phase == 1));
        want_hold = (phase == SETTLE_CELL) || (phase == INTEGRATE)
                    || ((phase == SETTLE_REF) && (clock_in_phase == 1));
        want_pre  = (phase == PRECHARGE);
        want_done = (phase == DONE);
        want_rev  = 1'b0;
        if ((phase == PARK) && (clock_in_phase <= 64))
            want_rev = cmp;
        if ((phase == DEINT) && (clock_in_phase <= 255))
            want_rev = cmp;
        expect_bit(sel_cell, want_cell, {phase_name(phase), " sel_cell"});
        expect_bit(sel_ref, want_ref, {phase_name(phase), " sel_ref"});
        expect_bit(gate_low, want_gate, {phase_name(phase), " gate_low"});
        expect_bit(po_int, want_int, {phase_name(phase), " po_int"});
        expect_bit(po_dump, want_dump, {phase_name(phase), " po_dump"});
        expect_bit(po_nin, !(want_int || want_dump), {phase_name(phase), " po_nin"});
        expect_bit(rev_hold, want_hold, {phase_name(phase), " rev_hold"});
        expect_bit(pre, want_pre, {phase_name(phase), " pre"});
        expect_bit(done, want_done, {phase_name(phase), " done"});
        expect_bit(rev_int, want_rev, {phase_name(phase), " rev_int"});
    endtask

    always @(negedge clk) begin
        if (!dut.reset_n) begin
            last_phase = IDLE;
            run_clocks = 0;
        end else begin
            if (reset_since) begin
                reset_since = 1'b0;
                last_phase  = dut.phase;
                run_clocks  = 0;
                if (dut.phase !== IDLE)
                    miss($sformatf("%s after reset", phase_name(dut.phase)));
            end
            if (dut.phase === last_phase) begin
                run_clocks = run_clocks + 1;
            end else begin
                check_transition(last_phase, run_clocks, dut.phase);
                last_phase = dut.phase;
                run_clocks = 1;
                if (^dut.phase !== 1'bx)
                    phase_visits[dut.phase] = phase_visits[dut.phase] + 1;
            end
            check_pattern(dut.phase, run_clocks);
        end
    end

    // Conversion and its expected result
    function automatic real ideal_count(input real rcell, input bit range);
        if (frontend.open_cell)
            return 0.0;
        return 64.0 * (range ? 10.0 : 1.0) * frontend.rref / rcell;
    endfunction

    task automatic wait_done(output bit finished);
        integer clocks;
        finished = 1'b0;
        for (clocks = 0; clocks < 700 && !finished; clocks = clocks + 1) begin
            @(posedge clk);
            #1;
            if (done === 1'b1)
                finished = 1'b1;
        end
    endtask

    // Start on a falling edge, as a clocked source would, and move range_b on the clock after
    task automatic launch(input bit range, input bit flip_range);
        logic done_before;
        @(negedge clk);
        start   = 1'b1;
        range_b = range;
        done_before = done;
        @(posedge clk);
        #1;
        expect_bit(done, 1'b0, "done on the first edge that sees start");
        expect_bit(over, 1'b0, "over on the first edge that sees start");
        expect_bit(err, 1'b0, "err on the first edge that sees start");
        expect_bit(rb, range, "rb on the first edge that sees start");
        if (done_before !== 1'b1 && done_before !== 1'b0)
            miss("done unknown before start");
        @(negedge clk);
        start = 1'b0;
        if (flip_range)
            range_b = !range;
    endtask

    task automatic convert(input real rcell, input bit range, input string label);
        real    count;
        integer want_code;
        bit     want_over;
        bit     finished;
        frontend.rcell = rcell;
        count = ideal_count(rcell, range);
        if (count >= 255.0) begin
            want_code = 255;
            want_over = 1'b1;
        end else begin
            want_code = $rtoi($floor(count + 0.5));
            want_over = 1'b0;
        end
        launch(range, 1'b1);
        wait_done(finished);
        conversions = conversions + 1;
        checks = checks + 1;
        if (!finished) begin
            miss($sformatf("%s: no done", label));
        end else begin
            if (code !== want_code[7:0] || over !== want_over || err !== 1'b0)
                miss($sformatf("%s: %0.0f ohm range %s gives code %0d over %b err %b, expected %0d over %b (count %0.4f)",
                               label, rcell, range ? "B" : "A", code, over, err, want_code, want_over, count));
            expect_bit(rb, range, {label, " rb held"});
        end
    endtask

    task automatic convert_error(input string label);
        bit finished;
        launch(1'b0, 1'b0);
        wait_done(finished);
        conversions = conversions + 1;
        checks = checks + 1;
        if (!finished)
            miss($sformatf("%s: no done", label));
        else if (err !== 1'b1 || over !== 1'b0 || code !== 8'd0)
            miss($sformatf("%s: err %b over %b code %0d, expected err 1 over 0 code 0", label, err, over, code));
    endtask

    // Front-end spread for one conversion
    function automatic real uniform();
        integer value;
        value = $random(seed);
        return (value & 32'h00ff_ffff) / 16777216.0;
    endfunction

    task automatic scatter_comparator();
        frontend.offset    = (uniform() - 0.5) * 0.04;
        frontend.cmp_delay = 20ns + uniform() * 380ns;
    endtask

    // A 47 kOhm conversion run into a phase, stopped part-way through a clock
    task automatic run_into(input logic [2:0] phase, input integer clocks_in, input real fraction);
        integer waited;
        frontend.rcell = 47.0e3;
        launch(1'b0, 1'b0);
        waited = 0;
        while (dut.phase !== phase && waited < 700) begin
            @(posedge clk);
            waited = waited + 1;
        end
        repeat (clocks_in) @(posedge clk);
        #(PERIOD * fraction);
        checks = checks + 1;
        if (dut.phase !== phase)
            miss($sformatf("never reached %s", phase_name(phase)));
    endtask

    task automatic reset_during(input logic [2:0] phase, input integer clocks_in);
        run_into(phase, clocks_in, 0.37);
        rst_n = 1'b0;
        #1;
        check_idle({"reset in ", phase_name(phase)});
        expect_bit(dut.phase === IDLE, 1'b1, {"phase after reset in ", phase_name(phase)});
        repeat (3) @(posedge clk);
        #1;
        check_idle({"held reset after ", phase_name(phase)});
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check_idle({"release after reset in ", phase_name(phase)});
        convert(47.0e3, 1'b0, {"after reset in ", phase_name(phase)});
    endtask

    task automatic check_idle(input string label);
        expect_bit(sel_cell, 1'b0, {label, ": sel_cell"});
        expect_bit(sel_ref, 1'b0, {label, ": sel_ref"});
        expect_bit(gate_low, 1'b0, {label, ": gate_low"});
        expect_bit(po_int, 1'b0, {label, ": po_int"});
        expect_bit(po_nin, 1'b1, {label, ": po_nin"});
        expect_bit(po_dump, 1'b0, {label, ": po_dump"});
        expect_bit(rev_int, 1'b0, {label, ": rev_int"});
        expect_bit(rev_hold, 1'b0, {label, ": rev_hold"});
        expect_bit(pre, 1'b0, {label, ": pre"});
        expect_bit(rb, 1'b0, {label, ": rb"});
        expect_bit(done, 1'b0, {label, ": done"});
        expect_bit(over, 1'b0, {label, ": over"});
        expect_bit(err, 1'b0, {label, ": err"});
        checks = checks + 1;
        if (code !== 8'd0)
            miss($sformatf("%s: code %0d", label, code));
    endtask

    // Power-down in the middle of a phase with RST_N high, then a fresh conversion
    task automatic power_down_during(input logic [2:0] phase, input integer clocks_in);
        run_into(phase, clocks_in, 0.3);
        pd = 1'b1;
        #1;
        check_idle({"power-down in ", phase_name(phase)});
        #(PERIOD * 2);
        @(negedge clk);
        pd = 1'b0;
        @(posedge clk);
        #1;
        expect_bit(dut.reset_n, 1'b0, "reset one edge after power-down");
        repeat (3) @(posedge clk);
        #1;
        check_idle({"release after power-down in ", phase_name(phase)});
        convert(47.0e3, 1'b0, {"after power-down in ", phase_name(phase)});
    endtask

    // The switched rail comes up with random contents while the release flip-flops, on the
    // always-on supply, still hold the reset
    task automatic random_rail_at_release();
        pd = 1'b1;
        #(PERIOD * 2);
        @(negedge clk);
        pd = 1'b0;
        repeat ($unsigned($random(seed)) % 8)
            dut.phase = dut.phase.next();
        dut.count    = $random(seed);
        dut.race     = $random(seed);
        dut.sel_cell = $random(seed);
        dut.sel_ref  = $random(seed);
        dut.gate_low = $random(seed);
        dut.po_int   = $random(seed);
        dut.po_dump  = $random(seed);
        dut.po_nin_n = $random(seed);
        dut.rev_hold = $random(seed);
        dut.pre      = $random(seed);
        dut.rb       = $random(seed);
        dut.code     = $random(seed);
        dut.done     = $random(seed);
        dut.over     = $random(seed);
        dut.err      = $random(seed);
        dut.cmp_meta = $random(seed);
        dut.cmp_sync = $random(seed);
        @(posedge clk);
        #1;
        check_idle("first edge after a random rail");
        repeat (4) @(posedge clk);
        #1;
        check_idle("release after a random rail");
        expect_bit(dut.phase === IDLE, 1'b1, "phase after a random rail");
        convert(63.0e3, 1'b0, "after a random rail");
    endtask

    // Fixed points of each range, with both ends and the over-range edge
    real fixed_a [0:11] = '{15.0e3, 15.07e3, 15.1e3, 20.0e3, 47.0e3, 63.0e3, 100.0e3,
                            200.0e3, 1.0e6, 5.0e6, 10.0e6, 30.0e6};

    initial begin : stimulus
        integer index;
        integer visit;
        real    rcell;
        bit     finished;

        for (visit = 0; visit < 8; visit = visit + 1)
            phase_visits[visit] = 0;

        // Nothing moves before the first start
        #(PERIOD * 2.3);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        check_idle("idle after reset");

        // Codes at fixed points, nominal comparator
        for (index = 0; index < 12; index = index + 1)
            convert(fixed_a[index], 1'b0, "fixed A");
        for (index = 0; index < 12; index = index + 1)
            convert(fixed_a[index] * 10.0, 1'b1, "fixed B");

        // Codes over a log-uniform spread, comparator offset and delay scattered
        for (index = 0; index < 20; index = index + 1) begin
            scatter_comparator();
            rcell = 15.0e3 * (30.0 ** uniform());
            convert(rcell, 1'b0, "spread A");
            scatter_comparator();
            rcell = 150.0e3 * (30.0 ** uniform());
            convert(rcell, 1'b1, "spread B");
        end
        frontend.offset    = 0.0;
        frontend.cmp_delay = FRONTEND_COMPARATOR_DELAY_SECONDS * 1s;

        // Over-range conversion followed directly by an in-range one
        convert(150.0e3, 1'b1, "over-range B");
        convert(150.0e3, 1'b0, "after over-range");
        convert(100.0e3, 1'b1, "deep over-range B");
        convert(150.0e3, 1'b0, "after deep over-range");

        // Open cell
        frontend.open_cell = 1'b1;
        convert(1.0e12, 1'b0, "open cell A");
        convert(1.0e12, 1'b1, "open cell B");
        frontend.open_cell = 1'b0;
        convert(63.0e3, 1'b0, "after open cell");

        // Park errors and recovery
        frontend.stuck_low = 1'b1;
        convert_error("comparator low at park");
        frontend.stuck_low = 1'b0;
        convert(47.0e3, 1'b0, "after low comparator");
        frontend.stuck_high = 1'b1;
        convert_error("park without trip");
        frontend.stuck_high = 1'b0;
        convert(47.0e3, 1'b1, "after park without trip");
        frontend.vprecharge = 0.35;
        convert_error("precharge below the trip");
        frontend.vprecharge = FRONTEND_PRECHARGE_VOLTS;
        convert(47.0e3, 1'b0, "after low precharge");

        // Start is ignored while a conversion runs
        frontend.rcell = 330.0e3;
        launch(1'b1, 1'b0);
        while (dut.phase !== INTEGRATE) @(negedge clk);
        repeat (5) @(negedge clk);
        start   = 1'b1;
        range_b = 1'b0;
        @(negedge clk);
        start = 1'b0;
        while (dut.phase !== DEINT) @(negedge clk);
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        wait_done(finished);
        checks = checks + 1;
        if (!finished || code !== 8'd116 || over !== 1'b0 || rb !== 1'b1)
            miss($sformatf("start during a conversion: code %0d over %b rb %b, expected 116 over 0 rb 1", code, over, rb));
        convert(33.0e3, 1'b0, "after start during a conversion");

        // Start held high gives back-to-back conversions
        frontend.rcell = 63.0e3;
        @(negedge clk);
        start   = 1'b1;
        range_b = 1'b0;
        for (visit = 0; visit < 2; visit = visit + 1) begin
            wait_done(finished);
            checks = checks + 1;
            if (!finished || code !== 8'd61 || over !== 1'b0 || err !== 1'b0)
                miss($sformatf("held start, conversion %0d: code %0d, expected 61", visit, code));
            @(posedge clk);
            #1;
            expect_bit(done, 1'b0, "done after one clock with start held");
        end
        @(negedge clk);
        start = 1'b0;
        wait_done(finished);

        // Reset in the middle of each phase
        reset_during(PRECHARGE, 20);
        reset_during(PARK, 3);
        reset_during(SETTLE_CELL, 0);
        reset_during(SETTLE_CELL, 10);
        reset_during(INTEGRATE, 30);
        reset_during(SETTLE_REF, 0);
        reset_during(SETTLE_REF, 8);
        reset_during(DEINT, 20);
        reset_during(DONE, 2);

        // Power-down with RST_N high, and a random rail at its release
        power_down_during(INTEGRATE, 24);
        power_down_during(DEINT, 5);
        power_down_during(PARK, 2);
        for (index = 0; index < 8; index = index + 1)
            random_rail_at_release();

        // Every phase must have been visited
        for (visit = 1; visit < 8; visit = visit + 1) begin
            checks = checks + 1;
            if (phase_visits[visit] == 0)
                miss($sformatf("%s never visited", phase_name(visit[2:0])));
        end

        $display("checks: %0d, conversions: %0d", checks, conversions);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(PERIOD * 200000);
        miss("watchdog");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
