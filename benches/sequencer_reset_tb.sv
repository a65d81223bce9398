// Sibtau sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD_NS    = 10.0;
    localparam int  RESET_CYCLES = 3;
    localparam int  WATCH_CYCLES = 60;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       pd = 1'bx;
    logic [2:0] code = 3'bxxx;
    logic       vb_ok = 1'bx;
    logic       bias_en;
    logic       bank_en;
    logic [2:0] bank;
    logic       out_en;
    logic       ready;

    logic pd_level;
    int   unknowns = 0;
    bit   watching = 1'b0;

    sibtau_seq dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .code(code), .vb_ok(vb_ok),
        .bias_en(bias_en), .bank_en(bank_en), .bank(bank), .out_en(out_en), .ready(ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Count unknown output bits
    task automatic check(input string moment);
        logic [6:0] outputs;
        int count;
        outputs = {bias_en, bank_en, bank, out_en, ready};
        count = 0;
        for (int k = 0; k < 7; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        if (count > 0) begin
            unknowns += count;
            $display("UNKNOWN at %0.3f ns, %s: bias_en %b bank_en %b bank %b out_en %b ready %b",
                     $realtime, moment, bias_en, bank_en, bank, out_en, ready);
        end
    endtask

    // Check every output change once reset is applied
    always @(bias_en, bank_en, bank, out_en, ready) begin
        #0.001;
        if (watching) check("after an output change");
    end

    initial begin
        if (!$value$plusargs("pd=%b", pd_level)) begin
            $display("sequencer_reset_tb: no +pd=0 or +pd=1 given");
            $fatal(1);
        end
        $display("sequencer_reset_tb: reset from unknown state with pd %b", pd_level);

        // Apply reset after a few cycles from unknown state
        // The inputs stay unknown until then, because a clocked code would fill the code register.
        #(PERIOD_NS * 3.4);
        pd = pd_level;
        code = 3'd5;
        vb_ok = 1'b1;
        rst_n = 1'b0;
        watching = 1'b1;
        #0.001;
        check("as reset is applied");
        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #0.001;
            check("during reset");
        end

        // Release reset and watch the outputs for every cycle after it
        #(PERIOD_NS * 0.3);
        rst_n = 1'b1;
        #0.001;
        check("as reset is released");
        repeat (WATCH_CYCLES) begin
            @(posedge clk);
            #0.001;
            check("after reset");
        end
        $display("sequencer_reset_tb: ready %b after %0d cycles", ready, WATCH_CYCLES);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
