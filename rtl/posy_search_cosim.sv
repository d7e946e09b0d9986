// =============================================================================
// posy_search_cosim.sv  posy_search behind one input and one output vector
// =============================================================================

// vlnggen orders the ports of a d_cosim library by itself, so the search is
// wrapped in one vector each way, whose bits the netlist lists msb first.

`timescale 1ns / 1ps

module posy_search_cosim (
    input  logic [3:0]  pins_in,
    output logic [14:0] pins_out
);

    posy_search search (
        .clk         (pins_in[3]),
        .rst_n       (pins_in[2]),
        .tune_start  (pins_in[1]),
        .cmp         (pins_in[0]),
        .code_search (pins_out[14:10]),
        .code_master (pins_out[9:5]),
        .tune_done   (pins_out[4]),
        .master_en   (pins_out[3]),
        .int_reset   (pins_out[2]),
        .chop        (pins_out[1]),
        .strobe      (pins_out[0])
    );

endmodule
