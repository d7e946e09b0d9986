// =============================================================================
// posy_model_bench.sv  Search and -3 dB edge of the model
// =============================================================================

`timescale 1ns / 1ps

module posy_model_bench;

    localparam real STEP_NS   = 2.0;
    localparam int  RECORD    = 40000;      // 80 us of impulse response
    localparam real EDGE_LOW  = 20e3;
    localparam real EDGE_HIGH = 1e6;

    real  vdd, vss, inp, inn, outp, outn, vcm, atest;
    logic clk = 1'b0, rst_n = 1'b0, tune_start = 1'b0, test_mode = 1'b0;
    logic mux_sel0 = 1'b0, mux_sel1 = 1'b0, tune_done;
    logic [4:0] code_force = '0, code_search;

    posy_ladder_model #(.STEP_NS(STEP_NS)) dut (
        .vdd (vdd), .vss (vss), .inp (inp), .inn (inn), .outp (outp), .outn (outn), .vcm (vcm),
        .clk (clk), .rst_n (rst_n), .tune_start (tune_start), .tune_done (tune_done),
        .test_mode (test_mode),
        .code_force0 (code_force[0]), .code_force1 (code_force[1]), .code_force2 (code_force[2]),
        .code_force3 (code_force[3]), .code_force4 (code_force[4]),
        .code_search0 (code_search[0]), .code_search1 (code_search[1]), .code_search2 (code_search[2]),
        .code_search3 (code_search[3]), .code_search4 (code_search[4]),
        .mux_sel0 (mux_sel0), .mux_sel1 (mux_sel1), .atest (atest));

    always #500 clk = ~clk;

    // -------------------------------------------------------------------------
    // Master alone at static codes
    // -------------------------------------------------------------------------

    logic       probe_en = 1'b0, probe_reset = 1'b1, probe_chop = 1'b0;
    logic [4:0] probe_code = '0;
    real        probe_level;

    posy_master_model probe (
        .clk (clk), .en (probe_en), .reset (probe_reset), .chop (probe_chop),
        .code (probe_code), .level (probe_level));

    // One window as the search runs it: reset for a period, 16 periods of
    // integration chopped after 8, level read at the 16th rising edge.
    task automatic window(input int code, output real level);
        probe_code = 5'(code);
        probe_en = 1'b1;
        probe_reset = 1'b1;
        @(posedge clk);
        probe_reset = 1'b0;
        repeat (8) @(posedge clk);
        probe_chop = 1'b1;
        repeat (8) @(posedge clk);
        level = probe_level;
        probe_chop = 1'b0;
        probe_reset = 1'b1;
    endtask

    real levels [32];

    function automatic real balance();
        for (int code = 0; code < 31; code++)
            if (levels[code] > 0.0 && levels[code + 1] <= 0.0)
                return code + levels[code] / (levels[code] - levels[code + 1]);
        $fatal(1, "the master does not balance between codes 0 and 31");
        return -1.0;
    endfunction

    // -------------------------------------------------------------------------
    // Edge from the impulse response
    // -------------------------------------------------------------------------

    real response [RECORD];

    function automatic real gain_at(input real frequency);
        real turn_re, turn_im, phase_re, phase_im, next_re, sum_re, sum_im;
        turn_re = $cos(2.0 * 3.14159265358979 * frequency * STEP_NS * 1e-9);
        turn_im = -$sin(2.0 * 3.14159265358979 * frequency * STEP_NS * 1e-9);
        phase_re = 1.0; phase_im = 0.0; sum_re = 0.0; sum_im = 0.0;
        for (int n = 0; n < RECORD; n++) begin
            sum_re += response[n] * phase_re;
            sum_im += response[n] * phase_im;
            next_re  = phase_re * turn_re - phase_im * turn_im;
            phase_im = phase_re * turn_im + phase_im * turn_re;
            phase_re = next_re;
        end
        return $sqrt(sum_re * sum_re + sum_im * sum_im);
    endfunction

    task automatic edge_at(input int code, output real edge_hz);
        real dc, low, high, middle;
        test_mode = 1'b1;
        code_force = 5'(code);
        repeat (5) @(posedge clk);

        // unit impulse on the source for one step
        @(negedge dut.tick); #0.5;
        inp = vcm + 0.5;
        inn = vcm - 0.5;
        @(negedge dut.tick); #0.5;
        inp = vcm;
        inn = vcm;
        for (int n = 0; n < RECORD; n++) begin
            response[n] = outp - outn;
            @(negedge dut.tick); #0.5;
        end

        dc = gain_at(0.0);
        if (dc != dc) $fatal(1, "code %0d: the impulse response is not a number", code);
        $display("model_dc_gain_code%0d = %.5f", code, dc);
        if (gain_at(EDGE_LOW) < 0.7071 * dc || gain_at(EDGE_HIGH) > 0.7071 * dc)
            $fatal(1, "code %0d: no -3 dB edge between %g and %g Hz", code, EDGE_LOW, EDGE_HIGH);
        low = EDGE_LOW;
        high = EDGE_HIGH;
        repeat (22) begin
            middle = $sqrt(low * high);
            if (gain_at(middle) > 0.7071068 * dc) low = middle;
            else high = middle;
        end
        edge_hz = $sqrt(low * high);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        int  transistor_code;
        real edge_found, edge_given;

        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd=VOLTS");
        if (!$value$plusargs("code=%d", transistor_code)) $fatal(1, "no +code=CODE");
        vss = 0.0;
        inp = vdd / 2.0;
        inn = vdd / 2.0;

        // master balance from static windows
        for (int code = 0; code < 32; code++) window(code, levels[code]);
        probe_en = 1'b0;
        $display("model_balance_code = %.4f", balance());

        // power-up search
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        tune_start = 1'b1;
        fork
            @(posedge tune_done);
            begin
                #1ms;
                $fatal(1, "no tune_done within 1 ms of tune_start");
            end
        join_any
        disable fork;
        @(posedge clk);
        $display("model_code = %0d", code_search);
        if (dut.master_en !== 1'b0) $fatal(1, "master_en still high after the search");

        edge_at(code_search, edge_found);
        $display("model_f3db_khz = %.4f", edge_found / 1e3);
        edge_at(transistor_code, edge_given);
        $display("model_f3db_at_code_khz = %.4f", edge_given / 1e3);
        $display("model_done = 1");
        $finish;
    end

endmodule
