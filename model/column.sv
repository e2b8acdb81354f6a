// Real-number model of one readout column, for chip-level simulation.
// Each read integrates the charge taken off both lines onto the feedback capacitance of the
// gain code, with the loop's finite gain, and the outputs settle to it with one time constant.
// The reset pair holds the outputs at the end of PH_SHR and the signal pair at the end of
// PH_SHS, each with its share of the read noise, so VOUT = (SIG_S - SIG_D) - (RST_S - RST_D).
`timescale 1ns / 1ps

module column #(
    // feedback capacitance at GAIN = 0 to 7 with the cross network, F (cap_array alone)
    parameter real CF0 = 41.59e-15,
    parameter real CF1 = 41.95e-15,
    parameter real CF2 = 42.34e-15,
    parameter real CF3 = 42.70e-15,
    parameter real CF4 = 43.02e-15,
    parameter real CF5 = 43.38e-15,
    parameter real CF6 = 43.76e-15,
    parameter real CF7 = 44.13e-15,
    // test capacitor, charge per volt of VDD (cap_array alone)
    parameter real C_TEST = 21.46e-15,
    // offset DAC, charge per volt of VDD that each bit's plates (1, 2, 4, 8 and 16 units) put
    // on each input (offset_dac alone): DAC_SS from side S's plates into IN_S, DAC_SD from side
    // S's plates into IN_D through the coupling of the two bridges, DAC_DD and DAC_DS likewise
    parameter real DAC_SS0 = 0.460e-16,
    parameter real DAC_SS1 = 0.916e-16,
    parameter real DAC_SS2 = 1.833e-16,
    parameter real DAC_SS3 = 3.665e-16,
    parameter real DAC_SS4 = 7.382e-16,
    parameter real DAC_SD0 = 0.017e-16,
    parameter real DAC_SD1 = 0.016e-16,
    parameter real DAC_SD2 = 0.029e-16,
    parameter real DAC_SD3 = 0.065e-16,
    parameter real DAC_SD4 = 0.152e-16,
    parameter real DAC_DD0 = 0.463e-16,
    parameter real DAC_DD1 = 0.911e-16,
    parameter real DAC_DD2 = 1.821e-16,
    parameter real DAC_DD3 = 3.647e-16,
    parameter real DAC_DD4 = 7.290e-16,
    parameter real DAC_DS0 = 0.010e-16,
    parameter real DAC_DS1 = 0.007e-16,
    parameter real DAC_DS2 = 0.022e-16,
    parameter real DAC_DS3 = 0.044e-16,
    parameter real DAC_DS4 = 0.087e-16,
    // capacitance on each input: the line with its selected pixel, and the column's own
    // (arrays, DAC and OTA gate), F
    parameter real C_LINE = 1.054e-12,
    parameter real C_INPUT = 0.659e-12,
    // OTA open-loop gain over the full-scale output range (ota alone)
    parameter real A0 = 25500.0,
    // settling time constant of the transfer, s
    parameter real TAU = 250e-9,
    // output noise, double sampling included, V rms (noise bench's method)
    parameter real NOISE = 1.0e-3,
    // offset left after auto-zero and double sampling, V of VOUT
    parameter real OFFSET = 0.0,
    parameter integer SEED = 1,
    // update interval of the settling, ns
    parameter real TICK = 20.0
) (
    input  real        line_s,   // current drawn off each line by its pixels, A (light is positive)
    input  real        line_d,
    output real        sig_s,
    output real        sig_d,
    output real        rst_s,
    output real        rst_d,
    input  logic       ph_rst,
    input  logic       ph_amp,
    input  logic       ph_shr,
    input  logic       ph_shs,
    input  logic       ph_inj,
    input  logic       test,
    input  logic [4:0] ofs,
    input  logic [2:0] gain,
    input  real        ibias,    // bias current into the pin, A
    input  real        vdd,
    input  real        vss
);

    // levels
    real vcm, vpre_s, vpre_d;
    always @* begin
        vcm = vss + (vdd - vss) / 2.0;
        vpre_s = vss + (vdd - vss) * 5.0 / 16.0;
        vpre_d = vss + (vdd - vss) * 11.0 / 16.0;
    end

    // feedback capacitance of the gain code
    function automatic real feedback(input logic [2:0] code);
        case (code)
            3'd0: feedback = CF0;
            3'd1: feedback = CF1;
            3'd2: feedback = CF2;
            3'd3: feedback = CF3;
            3'd4: feedback = CF4;
            3'd5: feedback = CF5;
            3'd6: feedback = CF6;
            default: feedback = CF7;
        endcase
    endfunction

    // DAC charge per volt on each input. Side S steps the plates of OFS and side D those of
    // 31 - OFS, each bit's plates a unit weight of 1, 2, 4, 8 or 16.
    function automatic real bits(input logic [4:0] code, input real w0, input real w1,
            input real w2, input real w3, input real w4);
        bits = code[0] * w0 + code[1] * w1 + code[2] * w2 + code[3] * w3 + code[4] * w4;
    endfunction

    function automatic real dac_s(input logic [4:0] code);
        dac_s = bits(code, DAC_SS0, DAC_SS1, DAC_SS2, DAC_SS3, DAC_SS4)
            + bits(~code, DAC_DS0, DAC_DS1, DAC_DS2, DAC_DS3, DAC_DS4);
    endfunction

    function automatic real dac_d(input logic [4:0] code);
        dac_d = bits(~code, DAC_DD0, DAC_DD1, DAC_DD2, DAC_DD3, DAC_DD4)
            + bits(code, DAC_SD0, DAC_SD1, DAC_SD2, DAC_SD3, DAC_SD4);
    endfunction

    // The bias sets every current of the OTA, so without most of it there is no gain.
    logic powered;
    assign powered = (ibias > 2.5e-6) && (vdd - vss > 1.4);

    // charge taken off each input since the reset
    real charge_s, charge_d;
    real current_s, current_d, last_ns;

    task automatic integrate();
        real now;
        now = $realtime;
        if (ph_amp && !ph_rst) begin
            charge_s += current_s * (now - last_ns) * 1e-9;
            charge_d += current_d * (now - last_ns) * 1e-9;
        end
        current_s = line_s;
        current_d = line_d;
        last_ns = now;
    endtask

    initial begin
        charge_s = 0.0;
        charge_d = 0.0;
        current_s = 0.0;
        current_d = 0.0;
        last_ns = 0.0;
    end

    always @(line_s or line_d) integrate();

    // The offset left after double sampling appears between the two samples, so it enters
    // with the transfer at PH_INJ and the reset sample does not hold it.
    logic transferred;
    initial transferred = 0;

    always @(posedge ph_rst) begin
        integrate();
        charge_s = 0.0;
        charge_d = 0.0;
        transferred = 0;
    end

    always @(posedge ph_amp) integrate();

    // The DAC and test plates step VDD to VSS at the rise of PH_INJ, a charge of the sign of light.
    always @(posedge ph_inj) begin
        integrate();
        charge_s += (dac_s(ofs) + (test ? C_TEST : 0.0)) * (vdd - vss);
        charge_d += dac_d(ofs) * (vdd - vss);
        transferred = 1;
    end

    // differential output that the loop heads for
    // VOUT = (Q_S - Q_D) / Cf x 1 / (1 + 1 / (A0 beta)) + offset, beta = Cf / (C_LINE + C_INPUT)
    function automatic real target();
        real cf, loop;
        cf = feedback(gain);
        loop = 1.0 / (1.0 + (C_LINE + C_INPUT) / (A0 * cf));
        target = (charge_s - charge_d) / cf * loop + (transferred ? OFFSET : 0.0);
    endfunction

    // outputs: equal to the inputs in reset, from the pre-charge levels in PH_AMP, within the rails
    real out_s, out_d;
    real swing_s, swing_d;

    function automatic real rail(input real level);
        rail = (level > vdd - 0.15) ? vdd - 0.15 : ((level < vss + 0.15) ? vss + 0.15 : level);
    endfunction

    initial begin
        out_s = 0.0;
        out_d = 0.0;
    end

    always @(posedge ph_amp) begin
        out_s = vpre_s;
        out_d = vpre_d;
    end

    always begin
        #(TICK);
        integrate();
        if (!powered || ph_rst) begin
            out_s = vcm;
            out_d = vcm;
        end else if (ph_amp) begin
            swing_s = rail(vpre_s + target() / 2.0);
            swing_d = rail(vpre_d - target() / 2.0);
            out_s = swing_s + (out_s - swing_s) * $exp(-TICK * 1e-9 / TAU);
            out_d = swing_d + (out_d - swing_d) * $exp(-TICK * 1e-9 / TAU);
        end
        track();
    end

    // Read noise
    // Each held level gets half the rms, so the four give VOUT its full rms.
    integer seed;
    initial seed = SEED;

    function automatic real noise();
        noise = (NOISE > 0.0) ? $dist_normal(seed, 0, 1000000) * 1e-6 * NOISE / 2.0 : 0.0;
    endfunction

    // Hold pairs
    // The reset pair is pre-charged to VPRE in PH_RST and the signal pair in PH_SHR; each then
    // tracks its sample phase and holds at its fall. The outputs' own update calls the
    // tracking, so a hold always follows the outputs of the same tick.
    initial begin
        rst_s = 0.0;
        rst_d = 0.0;
        sig_s = 0.0;
        sig_d = 0.0;
    end

    task automatic track();
        if (ph_rst) begin
            rst_s = vpre_s;
            rst_d = vpre_d;
        end else if (ph_shr) begin
            rst_s = out_s;
            rst_d = out_d;
        end
        if (ph_shr) begin
            sig_s = vpre_s;
            sig_d = vpre_d;
        end else if (ph_shs) begin
            sig_s = out_s;
            sig_d = out_d;
        end
    endtask

    always @(negedge ph_shr) begin
        rst_s = out_s + noise();
        rst_d = out_d + noise();
    end

    always @(negedge ph_shs) begin
        sig_s = out_s + noise();
        sig_d = out_d + noise();
    end

endmodule
