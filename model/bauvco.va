// bauvco behavioural model
`include "constants.vams"
`include "disciplines.vams"

module bauvco_model(outp, outn, vtune, b4, b3, b2, b1, b0, en, amp, freq, vdd, vss);
    inout outp, outn, vdd, vss;
    input vtune, b4, b3, b2, b1, b0, en;
    output amp, freq;
    electrical outp, outn, vtune, b4, b3, b2, b1, b0, en, amp, freq, vdd, vss;
    electrical phase;

    // Tank
    parameter real l_tank = 2.0e-9 from (0:inf);
    parameter real rp = 300.0 from (0:inf);
    parameter real c_mid = 2.1e-12 from (0:inf);
    parameter real c_swing = 0.1e-12 from [0:inf);
    parameter real v_mid = 0.6;
    parameter real v_width = 0.4 from (0:inf);
    parameter real v_cm = 0.6;

    // Tail DAC, I = N i_unit / (1 + sqrt(N i_unit / i_half)) for N units on
    // The pair's gate-source voltage grows with the tail current and pulls V(tail)
    // down, so each unit gives less as more are on. The full scale sits about 15%
    // below 32 units.
    parameter real i_unit = 0.13e-3 from (0:inf);
    parameter real i_half = 80e-3 from (0:inf);

    // Pair, small-signal transconductance g0 = gm_1ma (I / 1 mA)^gm_exponent
    // The complementary pair draws its peaks from the tank's common-mode
    // capacitance, so its fundamental can exceed (4/pi) I by current_gain.
    parameter real gm_1ma = 10e-3 from (0:inf);
    parameter real gm_exponent = 0.5 from [0:1];
    parameter real current_gain = 1.0 from (0:2];

    // Voltage limit of the differential peak amplitude, and the sharpness of the clip
    parameter real a_lim = 1.0 from (0:inf);
    parameter real clip_order = 2.0 from [1:inf);

    // Quadrature points and bisection steps of the describing function
    parameter integer points = 32 from [4:256];
    parameter integer steps = 40 from [8:80];

    real half_supply, count, tail, drive, g0, gain;
    real low, high, middle, x, fundamental, angle;
    real amplitude, capacitance, frequency;
    integer step, point;

    analog begin
        // Count the units that are on, the keep-alive unit included
        half_supply = V(vdd, vss) / 2;
        count = 0.0;
        if (V(en, vss) > half_supply) begin
            count = 1.0;
            if (V(b0, vss) > half_supply) count = count + 1.0;
            if (V(b1, vss) > half_supply) count = count + 2.0;
            if (V(b2, vss) > half_supply) count = count + 4.0;
            if (V(b3, vss) > half_supply) count = count + 8.0;
            if (V(b4, vss) > half_supply) count = count + 16.0;
        end

        // Compress the tail current
        tail = count * i_unit / (1.0 + sqrt(count * i_unit / i_half));

        // Solve the describing-function balance
        // The pair's differential current is modelled as drive tanh(g0 v / drive), whose
        // fundamental at amplitude A must equal A / rp. It tends to (4/pi) drive rp
        // at large loop gain and to zero at a loop gain of one.
        amplitude = 0.0;
        if (tail > 0.0) begin
            drive = current_gain * tail;
            g0 = gm_1ma * pow(tail / 1e-3, gm_exponent);
            gain = g0 * rp;
            if (gain > 1.0) begin
                low = 0.0;
                high = 4.0 / `M_PI * drive * rp;
                for (step = 0; step < steps; step = step + 1) begin
                    middle = (low + high) / 2;
                    x = g0 * middle / drive;
                    fundamental = 0.0;
                    for (point = 0; point < points; point = point + 1) begin
                        angle = `M_PI * (point + 0.5) / points;
                        fundamental = fundamental + tanh(x * cos(angle)) * cos(angle);
                    end
                    fundamental = 2.0 * drive * fundamental / points;
                    if (fundamental > middle / rp)
                        low = middle;
                    else
                        high = middle;
                end
                amplitude = (low + high) / 2;

                // Clip at the voltage limit
                amplitude = amplitude / pow(1.0 + pow(amplitude / a_lim, clip_order), 1.0 / clip_order);
            end
        end

        // Tune the tank
        capacitance = c_mid - c_swing * tanh((V(vtune, vss) - v_mid) / v_width);
        frequency = 1.0 / (2.0 * `M_PI * sqrt(l_tank * capacitance));

        // Integrate the phase in cycles
        V(phase) <+ idt(frequency, 0.0);

        V(outp, vss) <+ v_cm + amplitude / 2 * sin(2 * `M_PI * V(phase));
        V(outn, vss) <+ v_cm - amplitude / 2 * sin(2 * `M_PI * V(phase));
        V(amp, vss) <+ amplitude;
        V(freq, vss) <+ frequency * 1e-9;
    end
endmodule
