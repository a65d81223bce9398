// Sibtau sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb #(
    parameter bit TONE = 1'b1
);

    // Take the settling times from bias_en's rise in the wake bench at tt and slow_cold (sign-off
    // run, extracted core, other blocks schematic, with the gain stage). The tone settled 126 and
    // 124 ns after pd's fall, and bias_en rose 21.34 and 21.35 ns after it.
    localparam real SETTLE_TT_NS        = 104.7;
    localparam real SETTLE_SLOW_COLD_NS = 102.6;

    localparam real PI             = 3.14159265358979;
    localparam real PERIOD_NS      = 10.0;
    localparam real TONE_HZ        = 1.0e9;
    localparam real TONE_V         = 31.6e-3;
    localparam real TONE_STEP_NS   = 0.01;
    localparam real TOLERANCE_DB   = 0.5;
    localparam int  SYNC_EDGES     = 3;
    localparam int  SETTLED_CYCLES = 400;

    int bias_cycles = dut.BIAS_CYCLES;
    int bank_cycles = dut.BANK_CYCLES;
    int out_cycles  = dut.OUT_CYCLES;
    int wake_edges  = SYNC_EDGES + dut.BIAS_CYCLES + dut.BANK_CYCLES + dut.OUT_CYCLES;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic [2:0] code = 3'd4;
    logic       vb_ok = 1'b1;
    logic       bias_en;
    logic       bank_en;
    logic [2:0] bank;
    logic       out_en;
    logic       ready;
    real        vin = 0.0;
    real        vout_tt;
    real        vout_slow_cold;

    int      failures = 0;
    bit      watching = 1'b0;
    realtime last_edge = -1.0;

    // Place short pd pulses after a rising clock edge
    real pulse_offsets_ns[6] = '{0.05, 2.5, 4.95, 5.05, 7.5, 9.95};
    real pulse_widths_ns[3]  = '{0.2, 4.0, 9.8};

    sibtau_seq dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .code(code), .vb_ok(vb_ok),
        .bias_en(bias_en), .bank_en(bank_en), .bank(bank), .out_en(out_en), .ready(ready)
    );

    // Model the cell at two settling times
    // The bench is run twice. With the models (TONE = 1) it stops after the first wake-up's tone
    // check, because they cost about 16 s of run time for every microsecond simulated. Without
    // them (TONE = 0) it goes on to every other check.
    if (TONE) begin : models
        sibtau_model #(.SETTLE_NS(SETTLE_TT_NS)) model_tt (
            .code(bank), .bias_en(bias_en), .bank_en(bank_en), .out_en(out_en), .vin(vin), .vout(vout_tt)
        );

        sibtau_model #(.SETTLE_NS(SETTLE_SLOW_COLD_NS)) model_slow_cold (
            .code(bank), .bias_en(bias_en), .bank_en(bank_en), .out_en(out_en), .vin(vin), .vout(vout_slow_cold)
        );
    end

    // Drive the clock and the tone
    always #(PERIOD_NS / 2) clk = ~clk;

    always @(posedge clk) last_edge = $realtime;

    initial forever begin
        #(TONE_STEP_NS);
        vin = TONE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Check outputs between clock edges
    // An output that moves while pd is low and rst_n is high must move on a clock edge.
    always @(bias_en, bank_en, bank, out_en, ready) begin
        if (watching && rst_n && !pd && $realtime != last_edge)
            fail($sformatf("outputs moved %0.3f ns after a clock edge", $realtime - last_edge));
    end

    // Check every output state once it has settled
    // The check waits 1 ps because the outputs fall one after another within the time step
    // in which pd rises.
    function automatic bit legal(input logic [3:0] steps);
        case (steps)
            4'b0000, 4'b1000, 4'b1100, 4'b1110, 4'b1111: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    always @(bias_en, bank_en, bank, out_en, ready, pd) begin
        #0.001;
        if (watching) begin
            if ((^{bias_en, bank_en, bank, out_en, ready}) === 1'bx)
                fail($sformatf("unknown output %b %b %b %b %b", bias_en, bank_en, bank, out_en, ready));
            else if (pd && {bias_en, bank_en, bank, out_en, ready} != 0)
                fail("an output is high while pd is high");
            else if (!legal({bias_en, bank_en, out_en, ready}))
                fail($sformatf("partial state bias_en %b bank_en %b out_en %b ready %b",
                               bias_en, bank_en, out_en, ready));
            else if (!bank_en && bank != 0)
                fail($sformatf("bank reads %0d while bank_en is low", bank));
        end
    end

    // Sample both model outputs over one tone cycle
    task automatic measure_cycle(output real amplitude_tt, output real amplitude_slow_cold);
        real high_tt, low_tt, high_slow_cold, low_slow_cold;
        high_tt = -1.0;
        low_tt = 1.0;
        high_slow_cold = -1.0;
        low_slow_cold = 1.0;
        #(TONE_STEP_NS / 2);
        for (int k = 0; k < 100; k++) begin
            high_tt = (vout_tt > high_tt) ? vout_tt : high_tt;
            low_tt = (vout_tt < low_tt) ? vout_tt : low_tt;
            high_slow_cold = (vout_slow_cold > high_slow_cold) ? vout_slow_cold : high_slow_cold;
            low_slow_cold = (vout_slow_cold < low_slow_cold) ? vout_slow_cold : low_slow_cold;
            #(k < 99 ? TONE_STEP_NS : TONE_STEP_NS / 2);
        end
        amplitude_tt = (high_tt - low_tt) / 2.0;
        amplitude_slow_cold = (high_slow_cold - low_slow_cold) / 2.0;
    endtask

    // Check the tone from ready's rise until it has settled
    task automatic check_tone();
        real cycles_tt[$], cycles_slow_cold[$];
        real amplitude_tt, amplitude_slow_cold;
        real worst_tt, worst_slow_cold, error_db;

        $display("sequencer_tb: tone from ready's rise, settling %0.1f ns (tt) and %0.1f ns (slow_cold)",
                 SETTLE_TT_NS, SETTLE_SLOW_COLD_NS);
        repeat (SETTLED_CYCLES) begin
            measure_cycle(amplitude_tt, amplitude_slow_cold);
            cycles_tt.push_back(amplitude_tt);
            cycles_slow_cold.push_back(amplitude_slow_cold);
        end
        measure_cycle(amplitude_tt, amplitude_slow_cold);
        if (amplitude_tt <= 0.0 || amplitude_slow_cold <= 0.0) begin
            fail("the model gives no settled tone");
            return;
        end

        worst_tt = 0.0;
        worst_slow_cold = 0.0;
        foreach (cycles_tt[k]) begin
            error_db = (cycles_tt[k] > 0.0) ? $abs(20.0 * $log10(cycles_tt[k] / amplitude_tt)) : 1e9;
            worst_tt = (error_db > worst_tt) ? error_db : worst_tt;
            error_db = (cycles_slow_cold[k] > 0.0) ? $abs(20.0 * $log10(cycles_slow_cold[k] / amplitude_slow_cold)) : 1e9;
            worst_slow_cold = (error_db > worst_slow_cold) ? error_db : worst_slow_cold;
        end
        $display("sequencer_tb: worst cycle after ready %0.3f dB (tt), %0.3f dB (slow_cold)",
                 worst_tt, worst_slow_cold);
        if (worst_tt > TOLERANCE_DB)
            fail($sformatf("tone %0.3f dB off settled after ready with tt settling", worst_tt));
        if (worst_slow_cold > TOLERANCE_DB)
            fail($sformatf("tone %0.3f dB off settled after ready with slow_cold settling", worst_slow_cold));
    endtask

    // Follow a wake-up from pd's fall
    // The outputs are sampled 1 ps after each rising clock edge, which is counted from pd's fall.
    task automatic watch_wake(input logic [2:0] expected_code, input string label);
        int bias_edge, bank_edge, out_edge, ready_edge;
        bias_edge = 0;
        bank_edge = 0;
        out_edge = 0;
        ready_edge = 0;

        for (int edge_count = 1; edge_count <= wake_edges + 5 && ready_edge == 0; edge_count++) begin
            @(posedge clk);
            #0.001;
            if (bias_en && bias_edge == 0) bias_edge = edge_count;
            if (bank_en && bank_edge == 0) bank_edge = edge_count;
            if (out_en && out_edge == 0) out_edge = edge_count;
            if (ready && ready_edge == 0) ready_edge = edge_count;
            if (bank_en && bank !== expected_code)
                fail($sformatf("%s: bank reads %0d, the code is %0d", label, bank, expected_code));
        end

        if (ready_edge == 0) begin
            fail($sformatf("%s: ready never rose (edges bias_en %0d, bank_en %0d, out_en %0d)",
                           label, bias_edge, bank_edge, out_edge));
            return;
        end
        if (bias_edge != SYNC_EDGES)
            fail($sformatf("%s: bias_en rose on edge %0d after pd, not %0d", label, bias_edge, SYNC_EDGES));
        if (bank_edge - bias_edge != bias_cycles)
            fail($sformatf("%s: %0d cycles from bias_en to bank_en, not %0d", label, bank_edge - bias_edge, bias_cycles));
        if (out_edge - bank_edge != bank_cycles)
            fail($sformatf("%s: %0d cycles from bank_en to out_en, not %0d", label, out_edge - bank_edge, bank_cycles));
        if (ready_edge - out_edge != out_cycles)
            fail($sformatf("%s: %0d cycles from out_en to ready, not %0d", label, ready_edge - out_edge, out_cycles));
    endtask

    // Put the sequencer to sleep and hold it there
    task automatic sleep(input int cycles);
        #(PERIOD_NS * 0.21);
        pd = 1'b1;
        repeat (cycles) @(posedge clk);
        #(PERIOD_NS * 0.37);
    endtask

    task automatic wake(input logic [2:0] wake_code, input string label);
        code = wake_code;
        pd = 1'b0;
        watch_wake(wake_code, label);
    endtask

    // Run until the wake-up reaches a state, then raise pd inside it
    task automatic sleep_in(input string state_name, input int edge_after_fall, input logic [3:0] steps,
                            input logic [2:0] wake_code);
        string label;
        label = {"pd in ", state_name};
        code = wake_code;
        pd = 1'b0;
        repeat (edge_after_fall) @(posedge clk);
        #(PERIOD_NS * 0.43);
        if ({bias_en, bank_en, out_en, ready} !== steps)
            fail($sformatf("%s: outputs read %b before pd, not %b", label, {bias_en, bank_en, out_en, ready}, steps));
        pd = 1'b1;
        #0.001;
        if ({bias_en, bank_en, bank, out_en, ready} != 0)
            fail($sformatf("%s: outputs did not fall with pd", label));
        sleep(4);
        wake(wake_code, {label, ", restart"});
    endtask

    initial begin
        $display("sequencer_tb: BIAS_CYCLES %0d, BANK_CYCLES %0d, OUT_CYCLES %0d",
                 bias_cycles, bank_cycles, out_cycles);

        // Reset the sequencer asleep
        repeat (3) @(posedge clk);
        #(PERIOD_NS * 0.3);
        rst_n = 1'b1;
        watching = 1'b1;
        sleep(3);

        // Wake at code 4
        $display("sequencer_tb: wake-up order and counts at code 4");
        wake(3'd4, "wake at code 4");
        if (TONE) begin
            check_tone();
            $display("failures = %0d", failures);
            $finish;
        end

        // Change the code while awake
        $display("sequencer_tb: code change while awake");
        @(posedge clk);
        #(PERIOD_NS * 0.33);
        code = 3'd3;
        begin
            realtime changed;
            fork
                begin
                    @(bank);
                    changed = $realtime;
                end
                begin
                    repeat (3) @(posedge clk);
                    changed = -1.0;
                end
            join_any
            disable fork;
            #0.001;
            if (changed < 0.0)
                fail("bank kept the old code");
            else if (changed != last_edge)
                fail($sformatf("bank changed %0.3f ns after a clock edge", changed - last_edge));
            else if (bank !== 3'd3)
                fail($sformatf("bank reads %0d after the code change to 3", bank));
        end

        // Wake at every code
        $display("sequencer_tb: wake-up at every code");
        for (int value = 0; value < 8; value++) begin
            sleep(3);
            wake(value[2:0], $sformatf("wake at code %0d", value));
        end

        // Hold vb_ok low through a wake-up
        // ready must wait for it, then rise on the third edge after it: two synchroniser
        // stages and the step out of OUTPUT. A later fall of vb_ok must not drop ready.
        $display("sequencer_tb: ready waits for vb_ok");
        sleep(3);
        vb_ok = 1'b0;
        code = 3'd4;
        pd = 1'b0;
        repeat (wake_edges + 20) @(posedge clk);
        #0.001;
        if (!out_en)
            fail("out_en did not rise while vb_ok was low");
        if (ready)
            fail("ready rose while vb_ok was low");
        #(PERIOD_NS * 0.4);
        vb_ok = 1'b1;
        begin
            int ready_edge;
            ready_edge = 0;
            for (int edge_count = 1; edge_count <= 6 && ready_edge == 0; edge_count++) begin
                @(posedge clk);
                #0.001;
                if (ready) ready_edge = edge_count;
            end
            if (ready_edge != SYNC_EDGES)
                fail($sformatf("ready rose on edge %0d after vb_ok, not %0d", ready_edge, SYNC_EDGES));
        end
        #(PERIOD_NS * 0.2);
        vb_ok = 1'b0;
        repeat (5) @(posedge clk);
        #0.001;
        if (!ready)
            fail("ready fell with vb_ok");
        vb_ok = 1'b1;

        // Raise pd in every state
        $display("sequencer_tb: pd rising in every state");
        sleep(3);
        sleep_in("ASLEEP", SYNC_EDGES - 1, 4'b0000, 3'd5);
        sleep(3);
        sleep_in("BIAS", SYNC_EDGES + bias_cycles / 2, 4'b1000, 3'd6);
        sleep(3);
        sleep_in("BANK", SYNC_EDGES + bias_cycles + bank_cycles - 1, 4'b1100, 3'd1);
        sleep(3);
        sleep_in("OUTPUT", SYNC_EDGES + bias_cycles + bank_cycles + out_cycles - 1, 4'b1110, 3'd2);
        sleep(3);
        sleep_in("AWAKE", wake_edges + 2, 4'b1111, 3'd7);

        // Pulse pd high while awake
        // Each pulse is shorter than a clock period, so the sequencer must restart from the start.
        $display("sequencer_tb: short pd pulses while awake");
        foreach (pulse_offsets_ns[i]) begin
            foreach (pulse_widths_ns[j]) begin
                @(posedge clk);
                #(pulse_offsets_ns[i]);
                pd = 1'b1;
                #(pulse_widths_ns[j]);
                pd = 1'b0;
                watch_wake(code, $sformatf("pd high for %0.2f ns at %0.2f ns after an edge",
                                           pulse_widths_ns[j], pulse_offsets_ns[i]));
            end
        end

        // Pulse pd low while asleep
        $display("sequencer_tb: short pd pulses while asleep");
        sleep(3);
        foreach (pulse_offsets_ns[i]) begin
            foreach (pulse_widths_ns[j]) begin
                @(posedge clk);
                #(pulse_offsets_ns[i]);
                pd = 1'b0;
                #(pulse_widths_ns[j]);
                pd = 1'b1;
                repeat (wake_edges) @(posedge clk);
                #0.001;
                if ({bias_en, bank_en, bank, out_en, ready} != 0)
                    fail($sformatf("pd low for %0.2f ns at %0.2f ns after an edge left an output high",
                                   pulse_widths_ns[j], pulse_offsets_ns[i]));
            end
        end

        // Wake once more after the pulses
        $display("sequencer_tb: wake-up after the pulses");
        sleep(3);
        wake(3'd4, "wake after the pulses");

        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #200000;
        $display("sequencer_tb: no end after 200 us");
        $fatal(1);
    end

endmodule
