// Sibtau wake-up sequencer

`timescale 1ns / 1ps

module sibtau_seq #(
    parameter int BIAS_CYCLES = 8,
    parameter int BANK_CYCLES = 2,
    // Hold ready until 200 ns after bias_en, so that it never rises before a tone that meets the
    // 200 ns wake-up from pd. The wake bench settles about 177 ns after bias_en at slow_cold.
    parameter int OUT_CYCLES  = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [2:0] code,
    output logic       bias_en,
    output logic       bank_en,
    output logic [2:0] bank,
    output logic       out_en,
    output logic       ready
);

    typedef enum logic [2:0] {ASLEEP, BIAS, BANK, OUTPUT, AWAKE} state_t;

    localparam int COUNT_WIDTH = 8;

    logic                   gate_open;
    logic                   gated_clk;
    logic                   clear_n;
    logic                   wake_meta;
    logic                   wake;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic                   bias_on;
    logic                   bank_on;
    logic [2:0]             bank_code;
    logic                   out_on;
    logic                   ready_flag;

    // Gate the clock with a latch and an AND
    // The enable comes straight from the pd pin, so its fall reopens the gate
    // without a clock edge. A pd edge that meets the latch closing can give
    // one runt pulse, which reaches only the wake synchroniser below. The
    // clock also runs during reset, so the registers clear even if the reset
    // edge came before the simulator started.
    always_latch begin
        if (!clk) gate_open = ~(pd & rst_n);
    end

    assign gated_clk = clk & gate_open;

    // Synchronise the wake request
    assign clear_n = rst_n & ~pd;

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            wake_meta <= 1'b0;
            wake      <= 1'b0;
        end else begin
            wake_meta <= 1'b1;
            wake      <= wake_meta;
        end
    end

    // Step through the wake-up
    // The registers wait in their cleared values until wake rises, so the
    // asynchronous release of clear_n cannot upset them.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n || !wake) begin
            state      <= ASLEEP;
            count      <= '0;
            bias_on    <= 1'b0;
            bank_on    <= 1'b0;
            bank_code  <= 3'd0;
            out_on     <= 1'b0;
            ready_flag <= 1'b0;
        end else begin
            case (state)
                ASLEEP: begin
                    bias_on <= 1'b1;
                    count   <= COUNT_WIDTH'(BIAS_CYCLES - 1);
                    state   <= BIAS;
                end

                BIAS: begin
                    if (count == 0) begin
                        bank_code <= code;
                        bank_on   <= 1'b1;
                        count     <= COUNT_WIDTH'(BANK_CYCLES - 1);
                        state     <= BANK;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                BANK: begin
                    bank_code <= code;
                    if (count == 0) begin
                        out_on <= 1'b1;
                        count  <= COUNT_WIDTH'(OUT_CYCLES - 1);
                        state  <= OUTPUT;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                OUTPUT: begin
                    bank_code <= code;
                    if (count == 0) begin
                        ready_flag <= 1'b1;
                        state      <= AWAKE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                default: begin
                    bank_code <= code;
                end
            endcase
        end
    end

    // Drive the outputs
    // Gating with clear_n drops every enable the moment pd rises, with no
    // clock, and holds the outputs at 0 during reset. The follower opens
    // within a nanosecond, long before the bias mirrors discharge, so out_en
    // still falls first in effect.
    assign bias_en = bias_on & clear_n;
    assign bank_en = bank_on & clear_n;
    assign bank    = bank_code & {3{clear_n}};
    assign out_en  = out_on & clear_n;
    assign ready   = ready_flag & clear_n;

endmodule
