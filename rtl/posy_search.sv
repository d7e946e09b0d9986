// =============================================================================
// posy_search.sv  Successive search of the filter capacitor code
// =============================================================================

`timescale 1ns / 1ps

module posy_search #(
    parameter int WARMUP_CYCLES    = 16,
    parameter int WINDOW_CYCLES    = 16,
    parameter logic [4:0] RESET_CODE = 5'd13
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tune_start,
    input  logic       cmp,
    output logic [4:0] code_search,
    output logic [4:0] code_master,
    output logic       tune_done,
    output logic       master_en,
    output logic       int_reset,
    output logic       chop,
    output logic       strobe
);

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    // rst_n asserts at once and is released through two flops, so that no
    // other flop leaves reset close to a clock edge
    logic [1:0] reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    wire reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Start request
    // -------------------------------------------------------------------------

    // tune_start comes from a pin with no relation to clk
    logic [2:0] start_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) start_sync <= '0;
        else        start_sync <= {start_sync[1:0], tune_start};
    end

    wire start_edge = start_sync[1] & ~start_sync[2];

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    typedef enum logic [2:0] {IDLE, WARMUP, RESET, INTEGRATE, DECIDE} state_t;

    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [4:0] trial;

    wire [4:0] trial_bit = 5'b00001 << bit_index;

    // cmp high: the resistor's charge won, so the trial capacitance is too small
    wire [4:0] kept = cmp ? trial : (trial & ~trial_bit);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            count       <= '0;
            bit_index   <= 3'd4;
            trial       <= '0;
            code_search <= RESET_CODE;
            code_master <= RESET_CODE;
            tune_done   <= 1'b0;
            master_en   <= 1'b0;
            int_reset   <= 1'b0;
            chop        <= 1'b0;
            strobe      <= 1'b0;
        end else if (start_edge) begin
            // a new request restarts any search under way
            state       <= WARMUP;
            count       <= '0;
            bit_index   <= 3'd4;
            trial       <= 5'b10000;
            code_master <= 5'b10000;
            tune_done   <= 1'b0;
            master_en   <= 1'b1;
            int_reset   <= 1'b1;
            chop        <= 1'b0;
            strobe      <= 1'b0;
        end else begin
            case (state)
                IDLE: ;

                WARMUP: begin
                    count <= count + 1'b1;
                    if (count == 6'(WARMUP_CYCLES - 1)) begin
                        state <= RESET;
                        count <= '0;
                    end
                end

                RESET: begin
                    int_reset <= 1'b0;
                    state     <= INTEGRATE;
                end

                INTEGRATE: begin
                    count <= count + 1'b1;
                    if (count == 6'(WINDOW_CYCLES / 2 - 1)) chop <= 1'b1;
                    if (count == 6'(WINDOW_CYCLES - 1)) begin
                        strobe <= 1'b1;
                        state  <= DECIDE;
                        count  <= '0;
                    end
                end

                DECIDE: begin
                    strobe <= 1'b0;
                    chop   <= 1'b0;
                    if (bit_index == 3'd0) begin
                        code_search <= kept;
                        code_master <= kept;
                        trial       <= kept;
                        tune_done   <= 1'b1;
                        master_en   <= 1'b0;
                        state       <= IDLE;
                    end else begin
                        trial       <= kept | (trial_bit >> 1);
                        code_master <= kept | (trial_bit >> 1);
                        bit_index   <= bit_index - 1'b1;
                        int_reset   <= 1'b1;
                        state       <= RESET;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
