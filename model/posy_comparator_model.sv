// =============================================================================
// posy_comparator_model.sv  Clocked comparator with offset
// =============================================================================

`timescale 1ns / 1ps
`include "posy_parameters.svh"

module posy_comparator_model (
    input  real  difference,
    input  logic strobe,
    output logic out
);

    real offset_v;

    initial begin
        int    file, index, found;
        string name;
        real   value;
        found = 0;
        file = posy_open_parameters();
        while ($fscanf(file, "%s %d %f", name, index, value) == 3)
            if (name == "comparator_offset_v") begin offset_v = value; found++; end
        $fclose(file);
        if (found != 1) $fatal(1, "comparator: %0d parameters, not 1", found);
        out = 1'b0;
    end

    // the SR latch holds the decision until the next strobe
    always @(posedge strobe) out <= (difference - offset_v) > 0.0;

endmodule
