// toprung DAC behavioural model

`include "disciplines.vams"
`include "constants.vams"

module toprung_dac(VDD, VSS, D0, D1, D2, D3, D4, D5, D6, D7, T0, T1, T2, T3, T4, T5, O0, O1, O2, O3, O4, G, PD, OUT);
    inout VDD, VSS, D0, D1, D2, D3, D4, D5, D6, D7, T0, T1, T2, T3, T4, T5, O0, O1, O2, O3, O4, G, PD, OUT;
    electrical VDD, VSS, D0, D1, D2, D3, D4, D5, D6, D7, T0, T1, T2, T3, T4, T5, O0, O1, O2, O3, O4, G, PD, OUT;
    electrical settle, rate;

    // ladder output at LAD per volt of VREF for each code bit, and its output at code 0
    (* type="instance" *) parameter real weight0 = 1.0 / 384.0;
    (* type="instance" *) parameter real weight1 = 1.0 / 192.0;
    (* type="instance" *) parameter real weight2 = 1.0 / 96.0;
    (* type="instance" *) parameter real weight3 = 1.0 / 48.0;
    (* type="instance" *) parameter real weight4 = 1.0 / 24.0;
    (* type="instance" *) parameter real weight5 = 1.0 / 12.0;
    (* type="instance" *) parameter real weight6 = 1.0 / 6.0;
    (* type="instance" *) parameter real weight7 = 1.0 / 3.0;
    (* type="instance" *) parameter real ladder_offset = 0.0;

    // reference: VCORE times the gain of the tapped string, its units over those below the tap
    (* type="instance" *) parameter real vcore = 0.225 from (0:inf);
    (* type="instance" *) parameter real string_units = 553.0 from (0:inf);
    (* type="instance" *) parameter real tap_units = 242.0 from (63:inf);

    // trim conditions, about which VREF and the offset drift
    (* type="instance" *) parameter real temperature_nominal = 27.0;
    (* type="instance" *) parameter real supply_nominal = 1.8 from (0:inf);

    // relative drift of VREF with temperature (per K, per K2) and supply (per V, per V2)
    (* type="instance" *) parameter real vref_temperature_linear = 0.0;
    (* type="instance" *) parameter real vref_temperature_quadratic = 0.0;
    (* type="instance" *) parameter real vref_supply_linear = 0.0;
    (* type="instance" *) parameter real vref_supply_quadratic = 0.0;
    (* type="instance" *) parameter real vref_cross = 0.0;

    // output buffer: open-circuit gain from LAD to OUT and offset at OUT
    (* type="instance" *) parameter real gain = 3.0 from (0:inf);
    (* type="instance" *) parameter real offset = 0.0;
    (* type="instance" *) parameter real offset_temperature_linear = 0.0;
    (* type="instance" *) parameter real offset_temperature_quadratic = 0.0;
    (* type="instance" *) parameter real offset_supply_linear = 0.0;
    (* type="instance" *) parameter real offset_supply_quadratic = 0.0;
    (* type="instance" *) parameter real offset_cross = 0.0;

    // offset trim step at OUT per code from code 16, and the 0.6 V range's share of the ladder term
    (* type="instance" *) parameter real offset_step = 1.8e-3;
    (* type="instance" *) parameter real range_ratio = 0.5 from (0:1];

    // output buffer: two poles, output resistance, and the pull-down in power-down
    (* type="instance" *) parameter real pole_frequency = 5.0e6 from (0:inf);
    (* type="instance" *) parameter real pole_q = 0.6 from (0:inf);
    (* type="instance" *) parameter real output_resistance = 1.0 from (0:inf);
    (* type="instance" *) parameter real powerdown_resistance = 1.0e3 from (0:inf);

    // width of the input thresholds at half the supply
    (* type="instance" *) parameter real threshold_width = 0.02 from (0:inf);

    real supply, half, ladder, trim, offset_code, range, down, dt, dv, vref, target, omega;

    analog function real level;
        input volts, half, width;
        real volts, half, width;
        level = 0.5 * (1.0 + tanh((volts - half) / width));
    endfunction

    analog function real drift;
        input dt, dv, t1, t2, v1, v2, both;
        real dt, dv, t1, t2, v1, v2, both;
        drift = t1 * dt + t2 * dt * dt + v1 * dv + v2 * dv * dv + both * dt * dv;
    endfunction

    analog begin
        supply = V(VDD, VSS);
        half = 0.5 * supply;

        // read the code, trim and power-down inputs
        ladder = weight0 * level(V(D0, VSS), half, threshold_width)
               + weight1 * level(V(D1, VSS), half, threshold_width)
               + weight2 * level(V(D2, VSS), half, threshold_width)
               + weight3 * level(V(D3, VSS), half, threshold_width)
               + weight4 * level(V(D4, VSS), half, threshold_width)
               + weight5 * level(V(D5, VSS), half, threshold_width)
               + weight6 * level(V(D6, VSS), half, threshold_width)
               + weight7 * level(V(D7, VSS), half, threshold_width);
        trim = level(V(T0, VSS), half, threshold_width)
             + 2.0 * level(V(T1, VSS), half, threshold_width)
             + 4.0 * level(V(T2, VSS), half, threshold_width)
             + 8.0 * level(V(T3, VSS), half, threshold_width)
             + 16.0 * level(V(T4, VSS), half, threshold_width)
             + 32.0 * level(V(T5, VSS), half, threshold_width);
        offset_code = level(V(O0, VSS), half, threshold_width)
                    + 2.0 * level(V(O1, VSS), half, threshold_width)
                    + 4.0 * level(V(O2, VSS), half, threshold_width)
                    + 8.0 * level(V(O3, VSS), half, threshold_width)
                    + 16.0 * level(V(O4, VSS), half, threshold_width);
        range = 1.0 - (1.0 - range_ratio) * level(V(G, VSS), half, threshold_width);
        down = level(V(PD, VSS), half, threshold_width);

        // reference at the ladder
        dt = $temperature - `P_CELSIUS0 - temperature_nominal;
        dv = supply - supply_nominal;
        vref = vcore * string_units / (tap_units - trim)
             * (1.0 + drift(dt, dv, vref_temperature_linear, vref_temperature_quadratic,
                            vref_supply_linear, vref_supply_quadratic, vref_cross));

        // buffered ladder output, with the range's tap and the offset trim
        target = gain * range * (vref * ladder + ladder_offset) + offset + offset_step * (offset_code - 16.0)
               + drift(dt, dv, offset_temperature_linear, offset_temperature_quadratic,
                       offset_supply_linear, offset_supply_quadratic, offset_cross);

        // two poles: settle follows target, rate is its slope over the pole frequency
        omega = 2.0 * `M_PI * pole_frequency;
        I(settle, VSS) <+ ddt(V(settle, VSS)) / omega - V(rate, VSS);
        I(rate, VSS) <+ ddt(V(rate, VSS)) / omega + V(rate, VSS) / pole_q + V(settle, VSS) - target;

        // output stage, pulled to VSS in power-down
        I(OUT, VSS) <+ (1.0 - down) * (V(OUT, VSS) - V(settle, VSS)) / output_resistance
                     + down * V(OUT, VSS) / powerdown_resistance;
    end
endmodule
