// myshaperfrontend chain from IN to OUTP/OUTN, with parameters fitted to the transistor chain

`include "constants.vams"
`include "disciplines.vams"

module fe_chain_model(in, outp, outn, vss);
    inout in, outp, outn, vss;
    electrical in, outp, outn, vss;
    electrical input_node, pre_state, pre_rate, plate, reference, pre;
    electrical sum1, out1, integ1;
    electrical coupling, sum2, out2, integ2;
    branch (in, input_node) input_branch;

    // preamplifier input and transimpedance
    parameter real vin = 0.6 from (0:inf);
    parameter real rin = 20 from (0:inf);
    parameter real lin = 100e-9 from [0:inf);
    parameter real rt = 2.2e3 from (0:inf);
    parameter real tau_p = 25e-9 from (0:inf);
    parameter real tau_pre_amp = 1e-9 from [0:inf);

    // REFPRE, which follows the preamplifier's output through stage 1's summing nodes
    parameter real ref_gain = 0 from [0:inf);
    parameter real tau_ref = 70e-9 from (0:inf);

    // CT's bits that the code leaves off: plates in series with their switches, which clamp below VSS
    parameter real c_plate = 0 from [0:inf);
    parameter real i_plate = 1e-15 from (0:inf);
    parameter real v_plate = 30e-3 from (0:inf);

    // stage 1, C-R, stage 2
    parameter real gain1 = 1.1 from (0:inf);
    parameter real tau_1 = 15e-9 from (0:inf);
    parameter real tau_unity1 = 1e-9 from (0:inf);
    parameter real tau_cr = 13e-9 from (0:inf);
    parameter real gain2 = 6 from (0:inf);
    parameter real tau_2 = 15e-9 from (0:inf);
    parameter real tau_unity2 = 4e-9 from (0:inf);

    // output levels
    parameter real vcm = 0.9;
    parameter real offset = 0;

    // input-referred noise: white and 1/f current into the preamplifier, white voltage in series with IN
    parameter real noise_white = 0 from [0:inf);
    parameter real noise_flicker = 0 from [0:inf);
    parameter real noise_series = 0 from [0:inf);

    real detector, clamp;

    analog begin
        // RGC input: rin with the inductance of the booster's falling gain
        V(input_branch) <+ lin * ddt(I(input_branch)) + white_noise(noise_series * noise_series, "series");
        I(input_node, vss) <+ (V(input_node, vss) - vin) / rin;
        detector = (vin - V(input_node, vss)) / rin;

        // Off plates of CT follow OUTPRE down until their switches conduct from VSS, and that current then
        // feeds the common-gate device in place of RT and CT: c_plate (v + y + r)' = i_plate (exp(-v / v_plate) - 1)
        clamp = i_plate * (limexp(-V(plate) / v_plate) - 1);
        I(plate) <+ ddt(c_plate * (V(plate) + V(pre_state) + V(reference))) - clamp;

        // OUTPRE - REFPRE: RT || CT and the RGC loop, y + tau_p y' + tau_p tau_pre_amp y'' = rt (i - clamp)
        I(pre_rate) <+ V(pre_rate) - ddt(tau_pre_amp * V(pre_state));
        I(pre_state) <+ V(pre_state) - rt * (detector - clamp) + ddt(tau_p * V(pre_state)) + ddt(tau_p * V(pre_rate));
        I(pre_state) <+ rt * white_noise(noise_white * noise_white, "white");
        I(pre_state) <+ rt * flicker_noise(noise_flicker, 1.0, "flicker");
        V(pre) <+ V(pre_state);

        // REFPRE falls with y through stage 1's summing nodes, so OUTPRE falls by y + r
        I(reference) <+ V(reference) - ref_gain * V(pre_state) + ddt(tau_ref * V(reference));

        // Each stage is built as drawn, in units of its input resistor: Rin = 1, Rf = gain, Cf = tau / gain,
        // with an OTA that integrates its summing node with the time constant tau_unity.

        // stage 1
        I(pre, sum1) <+ V(pre, sum1);
        I(sum1, out1) <+ V(sum1, out1) / gain1 + ddt(tau_1 / gain1 * V(sum1, out1));
        I(integ1) <+ ddt(tau_unity1 * V(integ1)) + V(sum1);
        V(out1) <+ V(integ1);

        // C-R into stage 2
        I(out1, coupling) <+ V(out1, coupling);
        I(coupling, sum2) <+ ddt(tau_cr * V(coupling, sum2));
        I(sum2, out2) <+ V(sum2, out2) / gain2 + ddt(tau_2 / gain2 * V(sum2, out2));
        I(integ2) <+ ddt(tau_unity2 * V(integ2)) + V(sum2);
        V(out2) <+ V(integ2);

        V(outp, vss) <+ vcm + 0.5 * (V(out2) + offset);
        V(outn, vss) <+ vcm - 0.5 * (V(out2) + offset);
    end
endmodule
