// Sibtau wake-up sequencer

`timescale 1ns / 1ps

module sibtau_seq #(
    parameter int BIAS_CYCLES = 8,
    parameter int BANK_CYCLES = 2,
    // Hold ready until 200 ns after bias_en, so that it never rises before a tone that meets the
    // 200 ns wake-up from pd. The wake bench settles 103 to 112 ns after bias_en at the four
    // corners, so ready keeps 88 ns or more of margin.
    parameter int OUT_CYCLES  = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [2:0] code,
    input  logic       vb_ok,
    output logic       bias_en,
    output logic       bank_en,
    output logic [2:0] bank,
    output logic       out_en,
    output logic       ready
);

    // Code the state as a thermometer whose bits are the enables themselves, so that
    // every output comes straight from a register and no register is spent twice
    typedef enum logic [3:0] {
        ASLEEP = 4'b0000,
        BIAS   = 4'b0001,
        BANK   = 4'b0011,
        OUTPUT = 4'b0111,
        AWAKE  = 4'b1111
    } state_t;

    // Size the counter for the longest wait only, because every register leaks in sleep
    localparam int LONGEST = (BIAS_CYCLES > BANK_CYCLES)
                           ? ((BIAS_CYCLES > OUT_CYCLES) ? BIAS_CYCLES : OUT_CYCLES)
                           : ((BANK_CYCLES > OUT_CYCLES) ? BANK_CYCLES : OUT_CYCLES);
    localparam int COUNT_WIDTH = (LONGEST > 2) ? $clog2(LONGEST) : 1;

    logic                   clock_hold;
    logic                   pin_clk;
    logic                   gate_open;
    logic                   gated_clk;
    logic                   clear_n;
    logic                   wake_meta;
    logic                   wake;
    logic                   level_meta;
    logic                   level;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [2:0]             bank_code;

    // Stop the clock at the pin in sleep
    // Every clocked cell, the clock-gating cell too, sits behind this gate, so a
    // sleeping cell draws no clock current. The gate holds the clock high, so
    // pd's fall can only lower it and never adds a rising edge. pd's rise can
    // add one, while clear_n already holds every register cleared.
    assign clock_hold = pd & rst_n;

    sg13g2_or2_1 clock_stop (
        .A(clk),
        .B(clock_hold),
        .X(pin_clk)
    );

    // Gate the state machine's clock
    // The kit's clock-gating cell holds its enable in a latch that is open while
    // the clock is low. It opens in reset, so that the registers clear even if
    // the reset edge came before the simulator started, and from the first
    // synchroniser stage on.
    assign gate_open = wake_meta | ~clear_n;

    sg13g2_lgcp_1 clock_gate (
        .CLK(pin_clk),
        .GATE(gate_open),
        .GCLK(gated_clk)
    );

    // Synchronise the wake request
    assign clear_n = rst_n & ~pd;

    always_ff @(posedge pin_clk or negedge clear_n) begin
        if (!clear_n) begin
            wake_meta <= 1'b0;
            wake      <= 1'b0;
        end else begin
            wake_meta <= 1'b1;
            wake      <= wake_meta;
        end
    end

    // Synchronise vb's level detector
    // vb_ok comes from the bias block's level detector, which rises once vb's
    // pull-up has let go, with vb within about 30 mV of its replica. It is read
    // only before ready rises, so a later dip does not drop ready.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            level_meta <= 1'b0;
            level      <= 1'b0;
        end else begin
            level_meta <= vb_ok;
            level      <= level_meta;
        end
    end

    // Step through the wake-up
    // The registers wait in their cleared values until wake rises, so the
    // asynchronous release of clear_n cannot upset them.
    always_ff @(posedge gated_clk or negedge clear_n) begin
        // The synchronous clear repeats the asynchronous one as a branch of its
        // own, because neither of the flow's front ends takes the two in one test.
        if (!clear_n) begin
            state     <= ASLEEP;
            count     <= '0;
            bank_code <= 3'd0;
        end else if (!wake) begin
            state     <= ASLEEP;
            count     <= '0;
            bank_code <= 3'd0;
        end else begin
            case (state)
                ASLEEP: begin
                    count <= COUNT_WIDTH'(BIAS_CYCLES - 1);
                    state <= BIAS;
                end

                BIAS: begin
                    if (count == 0) begin
                        bank_code <= code;
                        count     <= COUNT_WIDTH'(BANK_CYCLES - 1);
                        state     <= BANK;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                BANK: begin
                    bank_code <= code;
                    if (count == 0) begin
                        count  <= COUNT_WIDTH'(OUT_CYCLES - 1);
                        state  <= OUTPUT;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                OUTPUT: begin
                    bank_code <= code;
                    if (count == 0) begin
                        if (level) begin
                            state <= AWAKE;
                        end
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
    assign bias_en = state[0] & clear_n;
    assign bank_en = state[1] & clear_n;
    assign bank    = bank_code & {3{clear_n}};
    assign out_en  = state[2] & clear_n;
    assign ready   = state[3] & clear_n;

endmodule
