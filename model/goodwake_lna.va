// goodwake_lna behavioural model

`include "disciplines.vams"
`include "constants.vams"

module goodwake_lna(rfin, rfout, en, gnd);
    inout rfin, rfout, en, gnd;
    electrical rfin, rfout, en, gnd;
    electrical gate, stage1, stage2, bias, wells;

    // input
    parameter real rin = 50 from (0:inf);              // input resistance at RFIN
    parameter real ladder = 1 from (0:inf);            // |V(gate) / V(RFIN)| of the ladder and DC block
    parameter real noise_psd = 0 from [0:inf);         // input-referred noise at the inverter gate, V^2/Hz

    // stages: small-signal gain, cubic coefficient of the DC transfer, pole
    parameter real gain1 = -4;                         // V(VG) / V(gate), TIA and gate coil
    parameter real cubic1 = 0;                         // 1/V^2, from VX against the gate
    parameter real pole1 = 10e9 from (0:inf);          // Hz
    parameter real gain2 = -3;                         // V(GOUT) / V(VG), cascode stage and peaking load
    parameter real cubic2 = 0;
    parameter real pole2 = 10e9 from (0:inf);
    parameter real gain3 = 0.6;                        // open-circuit V(RFOUT) / V(GOUT), follower
    parameter real cubic3 = 0;
    parameter real rout = 20 from (0:inf);             // follower output resistance

    // bias settling after EN
    parameter real threshold = 0.6;                    // EN level that enables, V
    parameter real tau_bias = 2e-9 from (0:inf);       // bias lines NBIAS and VCAS
    parameter real tau_wells = 10e-9 from (0:inf);     // VNW and VPW

    real on, settled, x1, x2, x3;

    analog begin
        // enable and bias settling
        on = 0.5 * (1 + tanh((V(en, gnd) - threshold) / 0.05));
        I(bias, gnd) <+ V(bias, gnd) - on + ddt(tau_bias * V(bias, gnd));
        I(wells, gnd) <+ V(wells, gnd) - V(bias, gnd) + ddt(tau_wells * V(wells, gnd));
        settled = V(bias, gnd) * V(wells, gnd);

        // input match and input noise
        I(rfin, gnd) <+ V(rfin, gnd) / rin;
        V(gate, gnd) <+ ladder * V(rfin, gnd) + white_noise(noise_psd, "input");

        // y = gain (x + cubic x^3) at each stage, with a pole at each of the first two outputs
        x1 = V(gate, gnd);
        I(stage1, gnd) <+ V(stage1, gnd) - settled * gain1 * (x1 + cubic1 * x1 * x1 * x1)
                          + ddt(V(stage1, gnd)) / (2 * `M_PI * pole1);
        x2 = V(stage1, gnd);
        I(stage2, gnd) <+ V(stage2, gnd) - settled * gain2 * (x2 + cubic2 * x2 * x2 * x2)
                          + ddt(V(stage2, gnd)) / (2 * `M_PI * pole2);
        x3 = V(stage2, gnd);
        I(rfout, gnd) <+ (V(rfout, gnd) - settled * gain3 * (x3 + cubic3 * x3 * x3 * x3)) / rout;
    end
endmodule
