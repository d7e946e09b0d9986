// =============================================================================
// posy_code_sweep.sv  Search result against the need, every code
// =============================================================================

`timescale 1ns / 1ps

module posy_code_sweep;

    localparam int POINTS = 16;     // needs between neighbouring codes

    logic       clk = 1'b0, rst_n = 1'b0, tune_start = 1'b0;
    logic [4:0] code_search, code_master;
    logic       tune_done, master_en, int_reset, chop, strobe, cmp;
    real        level;

    always #500 clk = ~clk;

    posy_search search (
        .clk (clk), .rst_n (rst_n), .tune_start (tune_start), .cmp (cmp),
        .code_search (code_search), .code_master (code_master), .tune_done (tune_done),
        .master_en (master_en), .int_reset (int_reset), .chop (chop), .strobe (strobe));

    posy_master_model master (
        .clk (clk), .en (master_en), .reset (int_reset), .chop (chop), .code (code_master), .level (level));

    posy_comparator_model comparator (.difference (level), .strobe (strobe), .out (cmp));

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------
    // The need is the bank capacitance that matches the resistor's charge.
    // The error of each search is its code's capacitance against the need,
    // in steps of the bank between the two codes around the need.

    initial begin
        real need, bank_step, error, worst, worst_need;
        int  searches;
        worst = 0.0;
        worst_need = 0.0;
        searches = 0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        for (int code = 0; code < 31; code++) begin
            // a step that does not rise holds no need; the step rows judge it
            bank_step = master.bank_pf[code + 1] - master.bank_pf[code];
            if (bank_step <= 0.0) continue;
            for (int point = 0; point < POINTS; point++) begin
                need = master.bank_pf[code] + (point + 0.5) / POINTS * bank_step;
                master.need_pf = need;
                tune_start = 1'b0;
                repeat (4) @(posedge clk);
                tune_start = 1'b1;
                wait (tune_done == 1'b0);
                @(posedge tune_done);
                @(posedge clk);
                error = (master.bank_pf[code_search] - need) / bank_step;
                if (error < 0.0) error = -error;
                if (error > worst) begin
                    worst = error;
                    worst_need = need;
                end
                searches++;
            end
        end

        $display("code_error_steps = %.5f", worst);
        $display("code_error_need_pf = %.5f", worst_need);
        $display("searches = %0d", searches);
        $finish;
    end

endmodule
