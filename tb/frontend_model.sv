// Behavioural model of the daesense analog front end, for the controller testbench only

`timescale 1ns / 1ps

module frontend_model (
    input  logic [1:0] converting,
    input  logic [3:0] sel_cell,
    input  logic       sel_ref,
    input  logic       gate_low,
    input  logic       po_int,
    input  logic       po_nin,
    input  logic       po_dump,
    input  logic       rev_int,
    input  logic       rev_hold,
    input  logic       pre,
    input  logic       rb,
    output logic       cmp
);

    `include "frontend_params.svh"

    // Front-end values, set by the testbench between conversions. Each cell has its own
    // resistance and open flag. The comparator faults act only while the testbench names
    // that cell as the one under conversion, so a scan can meet them in one cell.
    real      rcell      [0:3] = '{47.0e3, 47.0e3, 47.0e3, 47.0e3};
    bit [3:0] open_cell  = 4'b0000;
    bit [3:0] stuck_low  = 4'b0000;
    bit [3:0] stuck_high = 4'b0000;
    real      rref       = FRONTEND_RREF_OHMS;
    real      vread      = FRONTEND_READ_VOLTS;
    real      cint       = FRONTEND_INTEGRATOR_FARADS;
    real      vtrip      = FRONTEND_TRIP_VOLTS;
    real      vprecharge = FRONTEND_PRECHARGE_VOLTS;
    real      offset     = 0.0;
    realtime  cmp_delay  = FRONTEND_COMPARATOR_DELAY_SECONDS * 1s;

    // Integrator state
    real      v_int      = 0.0;
    real      slope      = 0.0;
    realtime  t_last     = 0;
    real      i_held     = 0.0;
    logic     above      = 1'b0;
    logic     cmp_delayed = 1'b0;
    event     changed;

    function automatic real clamp_current();
        real current;
        current = 0.0;
        if (!gate_low) begin
            for (int index = 0; index < 4; index++)
                if (sel_cell[index] && !open_cell[index])
                    current = current + vread / rcell[index];
            if (sel_ref)
                current = current + vread / rref;
        end
        return current;
    endfunction

    function automatic real branch_current();
        return clamp_current() * (rb ? 10.0 / 16.0 : 1.0 / 16.0);
    endfunction

    // Reversing mirror output, 1:1 in range A and 10:1 in range B
    function automatic real reverse_current();
        real input_current;
        input_current = po_nin ? branch_current() : 0.0;
        if (rev_hold)
            return i_held;
        return input_current * (rb ? 0.1 : 1.0);
    endfunction

    function automatic real threshold();
        return vtrip + offset;
    endfunction

    // Integrate up to now
    task automatic advance();
        v_int  = v_int + slope * (($realtime - t_last) * 1.0e-9);
        t_last = $realtime;
    endtask

    always @(sel_cell, sel_ref, gate_low, po_int, po_nin, po_dump, rev_int, rev_hold, pre, rb) begin
        advance();
        if (!rev_hold)
            i_held = (po_nin ? branch_current() : 0.0) * (rb ? 0.1 : 1.0);
        if (pre) begin
            v_int = vprecharge;
            slope = 0.0;
        end else begin
            slope = 0.0;
            if (po_int)
                slope = slope + branch_current() / cint;
            if (rev_int)
                slope = slope - reverse_current() / cint;
        end
        above = (v_int > threshold());
        ->changed;
    end

    // Exact threshold crossings
    always begin : crossing
        realtime wait_time;
        bit      falling;
        wait_time = 0;
        falling   = 1'b0;
        if (slope < 0.0 && v_int > threshold()) begin
            wait_time = (v_int - threshold()) / (-slope) * 1.0e9;
            falling   = 1'b1;
        end else if (slope > 0.0 && v_int <= threshold()) begin
            wait_time = (threshold() - v_int) / slope * 1.0e9;
        end
        if (wait_time > 0) begin
            fork : race_to_crossing
                begin
                    #(wait_time);
                    advance();
                    v_int = threshold();
                    above = !falling;
                end
                @(changed);
            join_any
            disable race_to_crossing;
        end else begin
            @(changed);
        end
    end

    always @(above)
        cmp_delayed <= #(cmp_delay) above;

    assign cmp = stuck_low[converting] ? 1'b0 : (stuck_high[converting] ? 1'b1 : cmp_delayed);

endmodule
