// =============================================================================
// posy_wave_model.sv  Wave two-port, two lossy integrators
// =============================================================================

`timescale 1ns / 1ps
`include "posy_parameters.svh"

module posy_wave_model #(
    parameter string KIND   = "series",
    parameter real   STEP_S = 2e-9
) (
    input  logic       tick,
    input  logic [4:0] code,
    input  real        a1,
    input  real        a2,
    output real        b1,
    output real        b2
);

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------

    real tau [32];        // pole of B2/A1 against code
    real ota_pole [32];   // OTA closed-loop pole in the two-port, Hz
    real gain;            // B2/A1 at DC
    real coupling;        // capacitive input over feedback, C_in / C
    real damping;         // R_s C / tau

    initial begin
        int    file, index, found;
        string name;
        real   value;
        found = 0;
        file = posy_open_parameters();
        while ($fscanf(file, "%s %d %f", name, index, value) == 3) begin
            if (name == {KIND, "_tau"})          begin tau[index] = value;      found++; end
            else if (name == {KIND, "_ota_pole_hz"}) begin ota_pole[index] = value; found++; end
            else if (name == {KIND, "_gain"})    begin gain = value;            found++; end
            else if (name == {KIND, "_coupling"}) begin coupling = value;      found++; end
            else if (name == {KIND, "_damping"}) begin damping = value;         found++; end
        end
        $fclose(file);
        if (found != 67) $fatal(1, "%s two-port: %0d parameters, not 67", KIND, found);
    end

    // The shunt two-port's capacitive inputs are cross-coupled, which negates s tau
    real sign;
    initial sign = (KIND == "shunt") ? -1.0 : 1.0;

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------

    real cap1, cap2;          // capacitive inputs behind R_s
    real ideal1, ideal2;      // lossy integrator outputs
    real next_cap1, next_cap2, next_ideal1, next_ideal2, next_b1, next_b2;
    real decay, decay_damp, decay_ota, ratio;

    initial begin
        cap1 = 0.0; cap2 = 0.0; ideal1 = 0.0; ideal2 = 0.0; b1 = 0.0; b2 = 0.0;
    end

    // -------------------------------------------------------------------------
    // B2 = (A1 + s tau A2) / (1 + s tau), B1 = (s tau A1 + A2) / (1 + s tau)
    // -------------------------------------------------------------------------
    // Every state moves exactly over one step towards its target held over
    // the step. The neighbours' waves are read on the rising tick and the new
    // states written on the falling one, so the order of the blocks is free.

    always @(posedge tick) begin
        decay      = $exp(-STEP_S / tau[code]);
        decay_damp = $exp(-STEP_S / (damping * tau[code]));
        decay_ota  = $exp(-STEP_S * 2.0 * 3.14159265358979 * ota_pole[code]);
        ratio      = coupling / damping;

        next_cap1   = a1 + (cap1 - a1) * decay_damp;
        next_cap2   = a2 + (cap2 - a2) * decay_damp;

        next_ideal2 = gain * a1 + sign * ratio * (a2 - cap2);
        next_ideal2 = next_ideal2 + (ideal2 - next_ideal2) * decay;
        next_ideal1 = gain * a2 + sign * ratio * (a1 - cap1);
        next_ideal1 = next_ideal1 + (ideal1 - next_ideal1) * decay;

        next_b1     = ideal1 + (b1 - ideal1) * decay_ota;
        next_b2     = ideal2 + (b2 - ideal2) * decay_ota;
    end

    always @(negedge tick) begin
        cap1 = next_cap1;  cap2 = next_cap2;
        ideal1 = next_ideal1;  ideal2 = next_ideal2;
        b1 = next_b1;  b2 = next_b2;
    end

endmodule
