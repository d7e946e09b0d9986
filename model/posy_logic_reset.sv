// =============================================================================
// posy_logic_reset.sv  Four-state reset test of posy_search in the model
// =============================================================================

`timescale 1ns / 1ps

module posy_logic_reset;

    localparam real PERIOD_NS = 1000.0;

    // rst_n starts undriven, so every flop of the logic starts unknown and
    // only the asynchronous reset can make it known before the first edge
    real  vdd = 1.2, vss = 0.0, inp = 0.6, inn = 0.6, outp, outn, vcm, atest;
    logic clk = 1'b0, rst_n, tune_start = 1'b0, test_mode = 1'b0;
    logic mux_sel0 = 1'b0, mux_sel1 = 1'b0, tune_done;
    logic [4:0] code_force = '0, code_search;

    posy_ladder_model dut (
        .vdd (vdd), .vss (vss), .inp (inp), .inn (inn), .outp (outp), .outn (outn), .vcm (vcm),
        .clk (clk), .rst_n (rst_n), .tune_start (tune_start), .tune_done (tune_done),
        .test_mode (test_mode),
        .code_force0 (code_force[0]), .code_force1 (code_force[1]), .code_force2 (code_force[2]),
        .code_force3 (code_force[3]), .code_force4 (code_force[4]),
        .code_search0 (code_search[0]), .code_search1 (code_search[1]), .code_search2 (code_search[2]),
        .code_search3 (code_search[3]), .code_search4 (code_search[4]),
        .mux_sel0 (mux_sel0), .mux_sel1 (mux_sel1), .atest (atest));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // The pins of the model and every output of posy_search, 21 bits. A bit
    // counts once, however often it is found unknown.

    localparam int BITS = 21;

    logic [BITS-1:0] unknown = '0;
    int              samples = 0;

    function automatic logic [BITS-1:0] outputs();
        return {tune_done, code_search,
                dut.search.code_search, dut.search.code_master, dut.search.tune_done,
                dut.search.master_en, dut.search.int_reset, dut.search.chop, dut.search.strobe};
    endfunction

    task automatic sample(input string moment);
        logic [BITS-1:0] value;
        value = outputs();
        samples++;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            if ($isunknown(value[bit_index])) unknown[bit_index] = 1'b1;
        if ($isunknown(value)) $display("UNKNOWN %s: outputs %b", moment, value);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // rst_n falls between clock edges, is held over three rising edges and is
    // released with tune_start low; then a search is requested.

    initial begin
        #100;
        rst_n = 1'b0;
        #50;
        sample("reset asserted, before any clock edge");
        #2000;
        sample("reset held over two rising edges");
        #1100;
        rst_n = 1'b1;
        #3000;
        sample("three edges after the release of rst_n");
        tune_start = 1'b1;
        #30000;
        sample("searching");

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
