// Sibtau real-number model

`timescale 1ns/1ps

module sibtau_model #(
    parameter string PARAMETERS = "",
    parameter real   SETTLE_NS  = 105.0
) (
    input  logic [2:0] code,
    input  logic       bias_en,
    input  logic       bank_en,
    input  logic       out_en,
    input  real        vin,
    output real        vout
);

    // vin and vout are the signal about the cell's bias points, in volts. vin is sampled every
    // STEP_NS, so a source that changes it at a step's own instant may be read one step late.
    localparam real STEP_NS = 0.002;
    localparam real STEP = STEP_NS * 1e-9;
    localparam int NODES = 7;
    localparam int T = 0, D = 1, GI = 2, IS = 3, G = 4, OUT = 5, INL = 6;
    localparam int COUNT = 49;

    // built-in set: tt, extracted core, typed in from the model bench's sibtau_model.params of
    // signoff sim signoff/sibtau.toml model --corner tt
    real gm1 = 1.641450e-02;
    real gmb1 = 1.571812e-03;
    real gds1 = 1.151608e-03;
    real r1 = 2.249860e+02;
    real cgs1 = 8.657203e-14;
    real cgd1 = 8.196161e-14;
    real cds1 = 2.768240e-14;
    real csd1 = 1.673794e-14;
    real gt = 1.420685e-02;
    real ct = 2.425004e-13;
    real gd = 2.483954e-03;
    real cd = 9.091959e-14;
    real gmi = 1.100494e-02;
    real cgsi_t = 6.850651e-14;
    real cgsi_g = 7.475507e-14;
    real gms = 2.094592e-02;
    real cgds_t = 5.751507e-14;
    real cgds_r = 4.706842e-14;
    real gr = 5.704310e-03;
    real cr = 1.282475e-12;
    real rp [0:7] = '{1.533493e+02, 1.675191e+02, 1.846059e+02, 2.058036e+02, 2.324115e+02, 2.673832e+02, 3.146384e+02, 3.828174e+02};
    real cgi [0:7] = '{2.734822e-13, 2.627772e-13, 2.539198e-13, 2.469671e-13, 2.385603e-13, 2.353764e-13, 2.342038e-13, 2.349651e-13};
    real ck_d = 3.044696e-12;
    real ck_g = 3.044697e-12;
    real gg = 1.531770e-04;
    real cg = 4.694080e-14;
    real gm2 = 1.652492e-02;
    real cgd2_o = 2.129707e-14;
    real cgd2_g = 1.386850e-14;
    real go = 6.687708e-03;
    real co = 5.095593e-14;
    real cc_o = 1.472230e-11;
    real cc_i = 1.472230e-11;
    real gl = 6.509899e-03;
    real cl = 7.816808e-14;

    real in_g [0:NODES-1];
    real in_c [0:NODES-1];
    real step_matrix [0:NODES-1][0:NODES-1];
    real input_sum [0:NODES-1];
    real input_difference [0:NODES-1];
    real v [0:NODES-1];
    real vin_last = 0.0;
    real woken_at = 0.0;
    logic [2:0] code_now = 3'bx;

    // read the parameter file
    task automatic load_parameters;
        integer handle, fields, found;
        string line, name;
        real value;
        found = 0;
        handle = $fopen(PARAMETERS, "r");
        if (handle == 0)
            $fatal(1, "sibtau_model: cannot open %s", PARAMETERS);
        while ($fgets(line, handle)) begin
            fields = $sscanf(line, "%s = %f", name, value);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "sibtau_model: %s: cannot read '%s'", PARAMETERS, line);
            found++;
            // Icarus 13 cannot compare strings in a case statement
            if (name == "gm1") gm1 = value;
            else if (name == "gmb1") gmb1 = value;
            else if (name == "gds1") gds1 = value;
            else if (name == "r1") r1 = value;
            else if (name == "cgs1") cgs1 = value;
            else if (name == "cgd1") cgd1 = value;
            else if (name == "cds1") cds1 = value;
            else if (name == "csd1") csd1 = value;
            else if (name == "gt") gt = value;
            else if (name == "ct") ct = value;
            else if (name == "gd") gd = value;
            else if (name == "cd") cd = value;
            else if (name == "gmi") gmi = value;
            else if (name == "cgsi_t") cgsi_t = value;
            else if (name == "cgsi_g") cgsi_g = value;
            else if (name == "gms") gms = value;
            else if (name == "cgds_t") cgds_t = value;
            else if (name == "cgds_r") cgds_r = value;
            else if (name == "gr") gr = value;
            else if (name == "cr") cr = value;
            else if (name == "rp0") rp[0] = value;
            else if (name == "rp1") rp[1] = value;
            else if (name == "rp2") rp[2] = value;
            else if (name == "rp3") rp[3] = value;
            else if (name == "rp4") rp[4] = value;
            else if (name == "rp5") rp[5] = value;
            else if (name == "rp6") rp[6] = value;
            else if (name == "rp7") rp[7] = value;
            else if (name == "cgi0") cgi[0] = value;
            else if (name == "cgi1") cgi[1] = value;
            else if (name == "cgi2") cgi[2] = value;
            else if (name == "cgi3") cgi[3] = value;
            else if (name == "cgi4") cgi[4] = value;
            else if (name == "cgi5") cgi[5] = value;
            else if (name == "cgi6") cgi[6] = value;
            else if (name == "cgi7") cgi[7] = value;
            else if (name == "ck_d") ck_d = value;
            else if (name == "ck_g") ck_g = value;
            else if (name == "gg") gg = value;
            else if (name == "cg") cg = value;
            else if (name == "gm2") gm2 = value;
            else if (name == "cgd2_o") cgd2_o = value;
            else if (name == "cgd2_g") cgd2_g = value;
            else if (name == "go") go = value;
            else if (name == "co") co = value;
            else if (name == "cc_o") cc_o = value;
            else if (name == "cc_i") cc_i = value;
            else if (name == "gl") gl = value;
            else if (name == "cl") cl = value;
            else
                $fatal(1, "sibtau_model: %s: unknown parameter '%s'", PARAMETERS, name);
        end
        $fclose(handle);
        if (found != COUNT)
            $fatal(1, "sibtau_model: %s holds %0d parameters, the model needs %0d", PARAMETERS, found, COUNT);
    endtask

    // build the step matrices for one code
    // The trapezoidal rule on C dv/dt + G v + g vin + c dvin/dt = 0 gives
    // (C + G h/2) v[n] = (C - G h/2) v[n-1] - g h/2 (vin[n] + vin[n-1]) - c (vin[n] - vin[n-1]),
    // which is the bilinear transform of the network.
    task automatic build_network(input int bank);
        real g [0:NODES-1][0:NODES-1];
        real c [0:NODES-1][0:NODES-1];
        real work [0:NODES-1][0:2*NODES-1];
        real pivot, factor;
        int best;
        for (int row = 0; row < NODES; row++)
            for (int column = 0; column < NODES; column++) begin
                g[row][column] = 0.0;
                c[row][column] = 0.0;
            end

        // sum the currents leaving t
        g[T][T] = gm1 + gmb1 + gds1 + gt;  c[T][T] = cgs1 + ct;
        g[T][D] = -gds1;                   c[T][D] = -cds1;
        g[T][GI] = -gmi;                   c[T][GI] = -cgsi_t;
        g[T][IS] = gms;                    c[T][IS] = -cgds_t;
        in_g[T] = -gm1;                    in_c[T] = -cgs1;

        // sum the currents leaving d
        g[D][T] = -(gm1 + gmb1 + gds1);    c[D][T] = -csd1;
        g[D][D] = 1.0 / r1 + gds1 + gd;    c[D][D] = cgd1 + cd + ck_d;
                                           c[D][G] = -ck_d;
        in_g[D] = gm1 - 1.0 / r1;          in_c[D] = -cgd1;

        // sum the currents leaving Mi's gate, through the Rp bank to vbi
        c[GI][T] = -cgsi_g;
        g[GI][GI] = 1.0 / rp[bank];        c[GI][GI] = cgi[bank];
        in_g[GI] = 0.0;                    in_c[GI] = 0.0;

        // sum the currents leaving Ms's gate, held by the mirror diode and XCG
        c[IS][T] = -cgds_r;
        g[IS][IS] = gr;                    c[IS][IS] = cr;
        in_g[IS] = 0.0;                    in_c[IS] = 0.0;

        // sum the currents leaving the stage's gate, through its coupling capacitor and rg
                                           c[G][D] = -ck_g;
        g[G][G] = gg;                      c[G][G] = cg + ck_g;
                                           c[G][OUT] = -cgd2_g;
        in_g[G] = 0.0;                     in_c[G] = 0.0;

        // sum the currents leaving out, the stage's drain
        g[OUT][G] = gm2;                   c[OUT][G] = -cgd2_o;
        g[OUT][OUT] = go;                  c[OUT][OUT] = co + cc_o;
                                           c[OUT][INL] = -cc_o;
        in_g[OUT] = 0.0;                   in_c[OUT] = 0.0;

        // sum the currents leaving the next cell's input, through the coupling capacitor
        c[INL][OUT] = -cc_i;
        g[INL][INL] = gl;                  c[INL][INL] = cl + cc_i;
        in_g[INL] = 0.0;                   in_c[INL] = 0.0;

        // invert C + G h/2 by Gauss-Jordan with partial pivoting
        for (int row = 0; row < NODES; row++)
            for (int column = 0; column < NODES; column++) begin
                work[row][column] = c[row][column] + g[row][column] * STEP / 2.0;
                work[row][column + NODES] = (row == column) ? 1.0 : 0.0;
            end
        for (int column = 0; column < NODES; column++) begin
            best = column;
            for (int row = column + 1; row < NODES; row++)
                if ($abs(work[row][column]) > $abs(work[best][column]))
                    best = row;
            for (int k = 0; k < 2 * NODES; k++) begin
                pivot = work[column][k];
                work[column][k] = work[best][k];
                work[best][k] = pivot;
            end
            pivot = work[column][column];
            if (pivot == 0.0)
                $fatal(1, "sibtau_model: the network at code %0d is singular", bank);
            for (int k = 0; k < 2 * NODES; k++)
                work[column][k] = work[column][k] / pivot;
            for (int row = 0; row < NODES; row++)
                if (row != column) begin
                    factor = work[row][column];
                    for (int k = 0; k < 2 * NODES; k++)
                        work[row][k] = work[row][k] - factor * work[column][k];
                end
        end

        // fold the inverse into the step's matrix and input vectors
        for (int row = 0; row < NODES; row++) begin
            input_sum[row] = 0.0;
            input_difference[row] = 0.0;
            for (int column = 0; column < NODES; column++) begin
                step_matrix[row][column] = 0.0;
                for (int k = 0; k < NODES; k++)
                    step_matrix[row][column] += work[row][k + NODES]
                                                * (c[k][column] - g[k][column] * STEP / 2.0);
                input_sum[row] -= work[row][column + NODES] * in_g[column] * STEP / 2.0;
                input_difference[row] -= work[row][column + NODES] * in_c[column];
            end
        end
    endtask

    // advance the network by one step
    task automatic advance(input real vin_now);
        real sum, difference;
        real next [0:NODES-1];
        sum = vin_now + vin_last;
        difference = vin_now - vin_last;
        for (int row = 0; row < NODES; row++) begin
            next[row] = input_sum[row] * sum + input_difference[row] * difference;
            for (int column = 0; column < NODES; column++)
                next[row] += step_matrix[row][column] * v[column];
        end
        for (int row = 0; row < NODES; row++)
            v[row] = next[row];
        vin_last = vin_now;
    endtask

    // scale the output after bias_en, 0.5 dB short of its end exactly SETTLE_NS later
    function automatic real envelope(input real since_ns);
        real time_constant;
        time_constant = SETTLE_NS / $ln(1.0 / (1.0 - 10.0 ** (-0.5 / 20.0)));
        return 1.0 - $exp(-since_ns / time_constant);
    endfunction

    // note the wake-up
    always @(posedge bias_en)
        woken_at = $realtime;

    // step the network, and pass the output only with the bias, the bank and the output awake
    initial begin
        if (PARAMETERS != "")
            load_parameters();
        for (int row = 0; row < NODES; row++)
            v[row] = 0.0;
        vout = 0.0;
        forever begin
            #(STEP_NS);
            if (code !== code_now && !$isunknown(code)) begin
                code_now = code;
                build_network(code);
            end
            if (!$isunknown(code_now))
                advance(vin);
            if (bias_en === 1'b1 && bank_en === 1'b1 && out_en === 1'b1)
                vout = envelope($realtime - woken_at) * v[OUT];
            else
                vout = 0.0;
        end
    end

endmodule
