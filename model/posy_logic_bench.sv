// =============================================================================
// posy_logic_bench.sv  Self-checking bench of posy_search in the model
// =============================================================================

`timescale 1ns / 1ps

module posy_logic_bench;

    localparam real PERIOD_NS  = 1000.0;
    localparam int  RESET_CODE = 13;

    // Edges counted from the request: two of synchronisation, the one that
    // takes the start, 16 warm-up cycles and 18 cycles a bit. At power-up the
    // reset release adds two more, so the decks' search ends on edge 111.
    localparam int START_EDGE = 3;
    localparam int DONE_EDGE  = 3 + 16 + 18 * 5;

    real  vdd = 1.2, vss = 0.0, inp = 0.6, inn = 0.6, outp, outn, vcm, atest;
    logic clk = 1'b0, rst_n = 1'b0, tune_start = 1'b0, test_mode = 1'b0;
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

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // Rising edges at 0.5 us and every period after, as in the decks. The
    // bench moves its inputs only between clock edges, 250 ns before a rising
    // edge, so no input races an edge.

    logic clock_on = 1'b1;
    int   edges = 0;

    always begin
        #(PERIOD_NS / 2.0);
        if (clock_on) clk = ~clk;
    end

    always @(posedge clk) edges++;

    task automatic until_edge(input int edge_number);
        wait (edges >= edge_number);
        #(0.75 * PERIOD_NS);
    endtask

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int failures = 0, checks = 0;

    function automatic void check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL at %0.1f us: %s", $realtime / 1e3, what);
        end
    endfunction

    function automatic void check_code(input logic [4:0] found, input int expected, input string what);
        check(found === 5'(expected), $sformatf("%s is %0d, not %0d", what, found, expected));
    endfunction

    // -------------------------------------------------------------------------
    // Monitor
    // -------------------------------------------------------------------------
    // The outputs move on rising edges, so each is sampled on the falling edge
    // that follows, and an event is known by the number of its rising edge.

    logic       last_done = 1'b0, last_enable = 1'b0;
    logic [4:0] last_search = 5'(RESET_CODE);
    int         done_rises, done_falls, enable_rises, enable_falls, search_changes;
    int         done_rise_edge, done_fall_edge, enable_rise_edge, enable_fall_edge, search_change_edge;
    real        done_rise_ns;

    task automatic clear_monitor();
        done_rises = 0;  done_falls = 0;  enable_rises = 0;  enable_falls = 0;  search_changes = 0;
        done_rise_edge = -1;  done_fall_edge = -1;  enable_rise_edge = -1;  enable_fall_edge = -1;
        search_change_edge = -1;
    endtask

    always @(negedge clk) begin
        if (tune_done === 1'b1 && last_done !== 1'b1) begin
            done_rises++;
            done_rise_edge = edges;
            done_rise_ns = $realtime - PERIOD_NS / 2.0;
        end
        if (tune_done === 1'b0 && last_done === 1'b1) begin
            done_falls++;
            done_fall_edge = edges;
        end
        if (dut.master_en === 1'b1 && last_enable !== 1'b1) begin
            enable_rises++;
            enable_rise_edge = edges;
        end
        if (dut.master_en === 1'b0 && last_enable === 1'b1) begin
            enable_falls++;
            enable_fall_edge = edges;
        end
        if (code_search !== last_search) begin
            search_changes++;
            search_change_edge = edges;
        end
        last_done   = tune_done;
        last_enable = dut.master_en;
        last_search = code_search;
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    int   request_edge;
    real  request_ns;

    // what the logic was doing when tune_start rose
    typedef enum {AFTER_SEARCH, AFTER_RESET, DURING_SEARCH} origin_t;

    // The master's need as the bank capacitance of the code wanted. A need
    // equal to a code's own capacitance lies half a unit above that code's
    // decision, so the search must end on it; 0 and 31 are reached from
    // needs beyond the bank.
    task automatic need_code(input int code);
        if (code == 0)       dut.master.need_pf = 0.5 * dut.master.bank_pf[0];
        else if (code == 31) dut.master.need_pf = 2.0 * dut.master.bank_pf[31];
        else                 dut.master.need_pf = dut.master.bank_pf[code];
    endtask

    // a rising edge of tune_start, lowered first if it is high
    task automatic request();
        if (tune_start) begin
            tune_start = 1'b0;
            until_edge(edges + 3);
        end
        tune_start = 1'b1;
        request_edge = edges;
        request_ns = $realtime;
        clear_monitor();
    endtask

    task automatic check_started(input string name);
        check(enable_rise_edge == request_edge + START_EDGE,
              $sformatf("%s: master_en rose on edge %0d after the request, not %0d", name,
                        enable_rise_edge - request_edge, START_EDGE));
    endtask

    // tune_done and the codes of a search that ends undisturbed
    task automatic finish(input int expected, input int previous, input origin_t origin, input string name);
        until_edge(request_edge + DONE_EDGE);
        if (origin == DURING_SEARCH) check(enable_rises == 0, $sformatf("%s: master_en rose again", name));
        else                         check_started(name);
        if (origin == AFTER_SEARCH)
            check(done_falls == 1 && done_fall_edge == request_edge + START_EDGE,
                  $sformatf("%s: tune_done fell %0d times, the last on edge %0d after the request, not %0d",
                            name, done_falls, done_fall_edge - request_edge, START_EDGE));
        else
            check(done_falls == 0, $sformatf("%s: tune_done fell %0d times", name, done_falls));
        check(done_rises == 1, $sformatf("%s: tune_done rose %0d times", name, done_rises));
        check(done_rise_edge == request_edge + DONE_EDGE,
              $sformatf("%s: tune_done rose on edge %0d after the request, not %0d", name,
                        done_rise_edge - request_edge, DONE_EDGE));
        check(tune_done === 1'b1, $sformatf("%s: tune_done low after the search", name));
        check(dut.master_en === 1'b0, $sformatf("%s: master_en high after the search", name));
        check(enable_falls == 1 && enable_fall_edge <= done_rise_edge,
              $sformatf("%s: master_en fell %0d times, the last on edge %0d after the request", name,
                        enable_falls, enable_fall_edge - request_edge));
        check_code(code_search, expected, $sformatf("%s: code_search", name));
        check_code(dut.search.code_master, expected, $sformatf("%s: code_master", name));
        check(search_changes == (expected != previous ? 1 : 0),
              $sformatf("%s: code_search changed %0d times", name, search_changes));
        check(search_changes == 0 || search_change_edge == done_rise_edge,
              $sformatf("%s: code_search changed on edge %0d after the request, tune_done on %0d", name,
                        search_change_edge - request_edge, done_rise_edge - request_edge));
    endtask

    task automatic check_reset_values(input string name);
        check_code(code_search, RESET_CODE, $sformatf("%s: code_search", name));
        check_code(dut.search.code_master, RESET_CODE, $sformatf("%s: code_master", name));
        check(tune_done === 1'b0, $sformatf("%s: tune_done is %b", name, tune_done));
        check(dut.master_en === 1'b0, $sformatf("%s: master_en is %b", name, dut.master_en));
        check(dut.int_reset === 1'b0, $sformatf("%s: int_reset is %b", name, dut.int_reset));
        check(dut.chop === 1'b0, $sformatf("%s: chop is %b", name, dut.chop));
        check(dut.strobe === 1'b0, $sformatf("%s: strobe is %b", name, dut.strobe));
    endtask

    task automatic check_filter_code(input int expected, input string name);
        check_code(dut.l1.code, expected, $sformatf("%s: L1 code", name));
        check_code(dut.c2.code, expected, $sformatf("%s: C2 code", name));
        check_code(dut.l3.code, expected, $sformatf("%s: L3 code", name));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        int  held_master, stop_edge;
        real late_ns;

        // power-up as in the decks: rst_n and tune_start rise before the
        // edge at 1.5 us, the reset is released on the edge at 2.5 us and
        // the start taken at 5.5 us
        #1250;
        need_code(10);
        rst_n = 1'b1;
        tune_start = 1'b1;
        request_edge = edges;
        clear_monitor();
        until_edge(request_edge + 2 + DONE_EDGE);
        check(enable_rise_edge == request_edge + 2 + START_EDGE,
              $sformatf("power-up: master_en rose on edge %0d after the release of rst_n, not %0d",
                        enable_rise_edge - request_edge, 2 + START_EDGE));
        check(done_rises == 1 && done_rise_ns == 111500.0,
              $sformatf("power-up: tune_done rose %0d times, last at %0.3f us, not at 111.5 us",
                        done_rises, done_rise_ns / 1e3));
        check_code(code_search, 10, "power-up: code_search");
        check_code(dut.search.code_master, 10, "power-up: code_master");
        check(dut.master_en === 1'b0, "power-up: master_en high after the search");

        // a second search of another result
        need_code(21);
        request();
        until_edge(request_edge + DONE_EDGE - 1);
        check_code(code_search, 10, "second search, last bit: code_search");
        check(tune_done === 1'b0, "second search, last bit: tune_done high");
        finish(21, 10, AFTER_SEARCH, "second search");

        // both ends of the bank
        need_code(0);
        request();
        finish(0, 21, AFTER_SEARCH, "code 0");
        need_code(31);
        request();
        finish(31, 0, AFTER_SEARCH, "code 31");

        // tune_start during a search restarts it
        need_code(6);
        request();
        until_edge(request_edge + 50);
        need_code(25);
        request();
        until_edge(request_edge + START_EDGE - 1);
        check(dut.search.code_master !== 5'd16, "restart: trial code 16 before the new start");
        until_edge(request_edge + START_EDGE);
        check_code(dut.search.code_master, 16, "restart: trial code at the new start");
        check(dut.master_en === 1'b1 && enable_falls == 0, "restart: master_en fell");
        finish(25, 31, DURING_SEARCH, "restart");

        // reset in the middle of a search, between clock edges, while chop is
        // high in the window of bit 2
        need_code(3);
        request();
        until_edge(request_edge + 66);
        check(dut.chop === 1'b1, "reset: chop low before the reset");
        rst_n = 1'b0;
        #1;
        check_reset_values("reset asserted");
        tune_start = 1'b0;
        until_edge(edges + 3);
        check_reset_values("reset held");
        rst_n = 1'b1;
        clear_monitor();
        until_edge(edges + 20);
        check_reset_values("idle after reset");
        check(enable_rises == 0 && done_rises == 0, "idle after reset: a search ran with no request");
        request();
        finish(3, RESET_CODE, AFTER_RESET, "after reset");

        // clock stopped low for 50 periods during the integration of bit 3,
        // with the need of the second search
        need_code(21);
        request();
        until_edge(request_edge + 40);
        stop_edge = edges;
        check(dut.int_reset === 1'b0 && dut.master_en === 1'b1, "clock stop: not integrating");
        held_master = int'(dut.search.code_master);
        clock_on = 1'b0;
        #(50.0 * PERIOD_NS);
        check(edges == stop_edge, "clock stop: the clock ran");
        check(int'(dut.search.code_master) == held_master && dut.master_en === 1'b1 && tune_done === 1'b0,
              "clock stop: the logic moved while the clock stood");
        clock_on = 1'b1;
        finish(21, 3, AFTER_SEARCH, "clock stop");
        late_ns = (DONE_EDGE - 0.75 + 50.0) * PERIOD_NS;
        check(done_rise_ns - request_ns == late_ns,
              $sformatf("clock stop: tune_done rose %0.3f us after the request, not %0.3f us",
                        (done_rise_ns - request_ns) / 1e3, late_ns / 1e3));

        // test mode with a forced code while a search runs
        test_mode = 1'b1;
        code_force = 5'd7;
        #1;
        check_filter_code(7, "test mode");
        until_edge(edges + 1);
        need_code(27);
        request();
        until_edge(request_edge + 30);
        check_filter_code(7, "test mode, searching");
        check_code(code_search, 21, "test mode, searching: code_search");
        until_edge(request_edge + 60);
        code_force = 5'd30;
        #1;
        check_filter_code(30, "test mode, new forced code");
        finish(27, 21, AFTER_SEARCH, "test mode");
        check_filter_code(30, "test mode, after the search");
        test_mode = 1'b0;
        #1;
        check_filter_code(27, "normal mode, after the search");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
