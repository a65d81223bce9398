// Sibtau model tone bench

`timescale 1ns/1ps

module sibtau_model_tone;

    localparam real LOW_HZ = 0.98e9;
    localparam real HIGH_HZ = 1.02e9;
    localparam real AMPLITUDE = 0.01;
    localparam real SETTLE_CODE_NS = 30.0;
    localparam real WINDOW_NS = 50.0;
    localparam int DECIMATE = 5;

    logic [2:0] code = 3'd0;
    logic bias_en = 1'b0;
    logic bank_en = 1'b0;
    logic out_en = 1'b0;
    real vin = 0.0;
    real vout;
    real step_ns;
    integer handle;

    // Wake the model in 1 ns, since only its network is measured here. The path of the parameter
    // file comes as a macro because Icarus 13 cannot hand a string parameter on to an instance.
    sibtau_model #(.PARAMETERS(`MODEL_PARAMETERS), .SETTLE_NS(1.0)) dut (
        .code(code), .bias_en(bias_en), .bank_en(bank_en), .out_en(out_en), .vin(vin), .vout(vout));

    function automatic real tone(input real at_ns);
        return AMPLITUDE * ($sin(2.0 * 3.141592653589793 * LOW_HZ * at_ns * 1e-9)
                            + $sin(2.0 * 3.141592653589793 * HIGH_HZ * at_ns * 1e-9));
    endfunction

    // drive vin half a step ahead of each model step, so that the model samples the tones
    // exactly at its own step times
    initial begin
        step_ns = dut.STEP_NS;
        #(step_ns / 2.0);
        forever begin
            vin = tone($realtime + step_ns / 2.0);
            #(step_ns);
        end
    end

    // wake, then hold each code and record a window of whole periods of both tones
    initial begin
        handle = $fopen("tone.dat", "w");
        if (handle == 0)
            $fatal(1, "tone bench: cannot write tone.dat");
        $fdisplay(handle, "code time vin vout");
        #1.0 bias_en = 1'b1;
        bank_en = 1'b1;
        out_en = 1'b1;
        hold_code(0);
        hold_code(4);
        hold_code(7);
        $fclose(handle);
        $finish;
    end

    // hold one code, let it settle and record its window
    task automatic hold_code(input int value);
        int samples;
        real start;
        code = value[2:0];
        #(SETTLE_CODE_NS);
        start = $ceil($realtime / step_ns) * step_ns + step_ns / 2.0;
        #(start - $realtime);
        samples = $rtoi(WINDOW_NS / step_ns + 0.5);
        for (int k = 0; k < samples; k++) begin
            if (k % DECIMATE == 0)
                $fdisplay(handle, "%0d %.6f %.9e %.9e", value, $realtime - step_ns / 2.0,
                          tone($realtime - step_ns / 2.0), vout);
            #(step_ns);
        end
    endtask

endmodule
