// =============================================================================
// posy_ladder_model.sv  Real-number model of posy_ladder
// =============================================================================

`timescale 1ns / 1ps

module posy_ladder_model #(
    parameter real STEP_NS = 2.0
) (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    output real  vcm,
    input  logic clk,
    input  logic rst_n,
    input  logic tune_start,
    output logic tune_done,
    input  logic test_mode,
    input  logic code_force0,
    input  logic code_force1,
    input  logic code_force2,
    input  logic code_force3,
    input  logic code_force4,
    output logic code_search0,
    output logic code_search1,
    output logic code_search2,
    output logic code_search3,
    output logic code_search4,
    input  logic mux_sel0,
    input  logic mux_sel1,
    output real  atest
);

    // -------------------------------------------------------------------------
    // Search logic, master and comparator
    // -------------------------------------------------------------------------

    logic [4:0] code_search, code_master;
    logic       master_en, int_reset, chop, strobe, cmp;
    real        integrator;

    posy_search search (
        .clk         (clk),
        .rst_n       (rst_n),
        .tune_start  (tune_start),
        .cmp         (cmp),
        .code_search (code_search),
        .code_master (code_master),
        .tune_done   (tune_done),
        .master_en   (master_en),
        .int_reset   (int_reset),
        .chop        (chop),
        .strobe      (strobe)
    );

    posy_master_model master (
        .clk   (clk),
        .en    (master_en),
        .reset (int_reset),
        .chop  (chop),
        .code  (code_master),
        .level (integrator)
    );

    posy_comparator_model comparator (
        .difference (integrator),
        .strobe     (strobe),
        .out        (cmp)
    );

    assign {code_search4, code_search3, code_search2, code_search1, code_search0} = code_search;

    // -------------------------------------------------------------------------
    // Code mux
    // -------------------------------------------------------------------------

    wire [4:0] code_force = {code_force4, code_force3, code_force2, code_force1, code_force0};
    wire [4:0] filter_code = test_mode ? code_force : code_search;

    // -------------------------------------------------------------------------
    // Ladder of wave two-ports
    // -------------------------------------------------------------------------
    // Differential waves about vcm. The source drives A1 of L1, A2 of L3 is
    // vcm, and B2 of L3 is the output.

    logic tick = 1'b0;
    always #(STEP_NS / 2.0) tick = ~tick;

    real source, l1_b1, l1_b2, c2_b1, c2_b2, l3_b1, l3_b2;
    real matched = 0.0;

    always @* source = inp - inn;

    posy_wave_model #(.KIND("series"), .STEP_S(STEP_NS * 1e-9)) l1 (
        .tick (tick), .code (filter_code), .a1 (source), .a2 (c2_b1), .b1 (l1_b1), .b2 (l1_b2));

    posy_wave_model #(.KIND("shunt"), .STEP_S(STEP_NS * 1e-9)) c2 (
        .tick (tick), .code (filter_code), .a1 (l1_b2), .a2 (l3_b1), .b1 (c2_b1), .b2 (c2_b2));

    posy_wave_model #(.KIND("series"), .STEP_S(STEP_NS * 1e-9)) l3 (
        .tick (tick), .code (filter_code), .a1 (c2_b2), .a2 (matched), .b1 (l3_b1), .b2 (l3_b2));

    // -------------------------------------------------------------------------
    // Analog pins
    // -------------------------------------------------------------------------
    // atest carries intp (master integrator, positive side) or the positive
    // side of B1 of L1, and sits at vss with neither selected.

    always @* begin
        vcm  = (vdd + vss) / 2.0;
        outp = vcm + l3_b2 / 2.0;
        outn = vcm - l3_b2 / 2.0;
        case ({mux_sel1, mux_sel0})
            2'b01:   atest = vcm + integrator / 2.0;
            2'b10:   atest = vcm + l1_b1 / 2.0;
            default: atest = vss;
        endcase
    end

endmodule
