// =============================================================================
// posy_master_model.sv  Tuning master, resistor against bank charge
// =============================================================================

`timescale 1ns / 1ps
`include "posy_parameters.svh"

module posy_master_model (
    input  logic       clk,
    input  logic       en,
    input  logic       reset,
    input  logic       chop,
    input  logic [4:0] code,
    output real        level
);

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------
    // The resistor's charge of one clock period is held as the bank
    // capacitance that it balances (need_pf), so that the balance code of the
    // master block run is met exactly. The integrator turns one picofarad of
    // charge difference into volt_per_pf at the output each period.
    // boundary_pf is the master's correction capacitor of trial 16, its drawn
    // ratio to the bank unit Cu times the Cu of the bank's block run.

    real bank_pf [32];
    real need_pf;
    real boundary_pf;
    real volt_per_pf;
    real offset_v;        // master OTA offset at the output, one period
    real limit_v;

    initial begin
        int    file, index, found;
        string name;
        real   value;
        found = 0;
        file = posy_open_parameters();
        while ($fscanf(file, "%s %d %f", name, index, value) == 3) begin
            if (name == "bank_pf")             begin bank_pf[index] = value; found++; end
            else if (name == "need_pf")        begin need_pf = value;        found++; end
            else if (name == "boundary_pf")    begin boundary_pf = value;    found++; end
            else if (name == "volt_per_pf")    begin volt_per_pf = value;    found++; end
            else if (name == "master_offset_v") begin offset_v = value;      found++; end
            else if (name == "integrator_limit_v") begin limit_v = value;    found++; end
        end
        $fclose(file);
        if (found != 37) $fatal(1, "master: %0d parameters, not 37", found);
        level = 0.0;
    end

    // -------------------------------------------------------------------------
    // Switched charge
    // -------------------------------------------------------------------------
    // The fixed capacitance is C0 - Cu/2, and (m - 1)(C0 - Cu/2) more with
    // bit 4, so every decision falls at mid-step where the step is a unit.
    // The step from 15 to 16 is smaller than m Cu, so the correction
    // capacitor is added while the trial code is exactly 16, as in the
    // circuit's decode.

    function automatic real unit_pf(input logic upper);
        return upper ? (bank_pf[31] - bank_pf[16]) / 15.0 : (bank_pf[15] - bank_pf[0]) / 15.0;
    endfunction

    function automatic real boundary_at(input logic [4:0] trial);
        return trial == 5'd16 ? boundary_pf : 0.0;
    endfunction

    function automatic real charge_pf(input logic [4:0] trial);
        return bank_pf[trial] - unit_pf(trial[4]) / 2.0 + boundary_at(trial);
    endfunction

    // -------------------------------------------------------------------------
    // Integrator
    // -------------------------------------------------------------------------
    // phase2 dumps while clk is low, so a packet lands at each falling edge.
    // The chopper reverses the offset at mid-window and leaves the sign of the
    // charge.

    always @(negedge clk) begin
        if (!en || reset) level = 0.0;
        else begin
            level = level + volt_per_pf * (need_pf - charge_pf(code)) + (chop ? -offset_v : offset_v);
            if (level > limit_v)  level = limit_v;
            if (level < -limit_v) level = -limit_v;
        end
    end

endmodule
