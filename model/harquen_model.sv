`timescale 1ns / 1fs

// Real-number model of the Harquen modulator. Integrator 1 takes the input through R1 and the
// source resistance into C1, and integrator 2 takes x1 through INT2's Gm into C2, leaking by its
// finite DC gain. Both take return-to-zero DAC pulses in the high half of the clock, driven by the
// quantizer's decision on x2 after the falling edge, with every value read at time 0 from the
// measured parameter file named by +params=.
module harquen_model (
    input  wire clk,
    input  real vin,            // differential input at the source, V
    input  wire noise_on,
    output reg  dout
);

    // parameters, SI units
    real r1_ohm, source_ohm, c1_f, c2_f, gm_s, int2_gain_db, i_d1_a, i_d2_a;
    real dac1_start_s, dac1_end_s, dac2_start_s, dac2_end_s, sample_delay_s;
    real decide_small_s, decide_large_s, decide_small_v, decide_large_v;
    real ota1_offset_v, quant_offset_v, noise_uvrms, noise_band_hz;

    // loop coefficients
    real input_rate;            // dx1/dt per volt of input, 1/s
    real dac1_rate;             // dx1/dt during a DAC1 pulse, V/s
    real int2_rate;             // dx2/dt per volt of x1, 1/s
    real leak_rate;             // dx2/dt per volt of x2, 1/s
    real dac2_rate;             // dx2/dt during a DAC2 pulse, V/s
    real decide_slope_s;        // decision time per e-fold of input

    // state
    real x1, x2, t_last, vin_last, noise_v, last_rise;
    integer pulse1, pulse2;     // +1, -1 or 0 while idle
    reg decision, bit_held;
    real decided_at;
    integer noise_seed;

    localparam integer COUNT = 21;

    task automatic read_parameters;
        reg [8*1024-1:0] path, line;
        reg [8*64-1:0] name, extra;
        real value;
        integer fd, items, number, index;
        reg [COUNT-1:0] seen;
        begin
            if (!$value$plusargs("params=%s", path))
                $fatal(1, "harquen_model: no +params= file given");
            fd = $fopen(path, "r");
            if (fd == 0)
                $fatal(1, "harquen_model: cannot open %0s", path);
            seen = 0;
            number = 0;
            while (!$feof(fd)) begin
                line = 0;
                items = $fgets(line, fd);
                number = number + 1;
                name = 0;
                items = $sscanf(line, "%s %f %s", name, value, extra);
                if (items <= 0 || name == "#")
                    continue;
                if (items != 2 || value != value || value > 1e300 || value < -1e300)
                    $fatal(1, "harquen_model: %0s line %0d: expected a name and a number, got '%0s'",
                           path, number, line);
                index = -1;
                case (name)
                    "r1_ohm":          begin r1_ohm = value;          index = 0;  end
                    "source_ohm":      begin source_ohm = value;      index = 1;  end
                    "c1_f":            begin c1_f = value;            index = 2;  end
                    "c2_f":            begin c2_f = value;            index = 3;  end
                    "gm_s":            begin gm_s = value;            index = 4;  end
                    "int2_gain_db":    begin int2_gain_db = value;    index = 5;  end
                    "i_d1_a":          begin i_d1_a = value;          index = 6;  end
                    "i_d2_a":          begin i_d2_a = value;          index = 7;  end
                    "dac1_start_s":    begin dac1_start_s = value;    index = 8;  end
                    "dac1_end_s":      begin dac1_end_s = value;      index = 9;  end
                    "dac2_start_s":    begin dac2_start_s = value;    index = 10; end
                    "dac2_end_s":      begin dac2_end_s = value;      index = 11; end
                    "sample_delay_s":  begin sample_delay_s = value;  index = 12; end
                    "decide_small_s":  begin decide_small_s = value;  index = 13; end
                    "decide_large_s":  begin decide_large_s = value;  index = 14; end
                    "decide_small_v":  begin decide_small_v = value;  index = 15; end
                    "decide_large_v":  begin decide_large_v = value;  index = 16; end
                    "ota1_offset_v":   begin ota1_offset_v = value;   index = 17; end
                    "quant_offset_v":  begin quant_offset_v = value;  index = 18; end
                    "noise_uvrms":     begin noise_uvrms = value;     index = 19; end
                    "noise_band_hz":   begin noise_band_hz = value;   index = 20; end
                    default:
                        $fatal(1, "harquen_model: %0s line %0d: unknown parameter %0s", path, number, name);
                endcase
                if (seen[index])
                    $fatal(1, "harquen_model: %0s line %0d: %0s given twice", path, number, name);
                seen[index] = 1'b1;
            end
            $fclose(fd);
            if (~&seen)
                $fatal(1, "harquen_model: %0s lacks parameters (mask %b, bit 0 is r1_ohm)", path, seen);
        end
    endtask

    task check_parameters;
        begin
            if (r1_ohm <= 0 || source_ohm < 0 || c1_f <= 0 || c2_f <= 0 || gm_s <= 0 || i_d1_a <= 0 || i_d2_a <= 0)
                $fatal(1, "harquen_model: resistances, capacitances, Gm and DAC currents must be positive");
            if (dac1_start_s <= 0 || dac2_start_s <= 0 || sample_delay_s <= 0 || dac1_end_s <= 0 || dac2_end_s <= 0)
                $fatal(1, "harquen_model: pulse edges and the sample instant must follow their CLK edges");
            if (decide_small_s < decide_large_s || decide_large_v <= decide_small_v || decide_small_v <= 0)
                $fatal(1, "harquen_model: the decision takes longer for the smaller input");
            if (noise_uvrms < 0 || noise_band_hz <= 0)
                $fatal(1, "harquen_model: noise must be a positive rms in a positive band");
        end
    endtask

    // Integrate both integrators from t_last to now. The pulses are constant and the input
    // moves linearly over the step, so x1 is exact and x2 takes its leak by the trapezoid rule.
    task advance;
        real now, h, e0, e1, slope, area;
        begin
            now = $realtime * 1e-9;
            h = now - t_last;
            if (h > 0) begin
                e0 = vin_last + noise_v - ota1_offset_v;
                e1 = vin + noise_v - ota1_offset_v;
                slope = input_rate * e0 - dac1_rate * pulse1;
                area = x1 * h + slope * h * h / 2 + input_rate * (e1 - e0) * h * h / 6;
                x1 = x1 + slope * h + input_rate * (e1 - e0) * h / 2;
                x2 = (x2 * (1 - leak_rate * h / 2) + int2_rate * area - dac2_rate * pulse2 * h)
                     / (1 + leak_rate * h / 2);
            end
            t_last = now;
            vin_last = vin;
        end
    endtask

    // StrongARM decision time, growing by one time constant per e-fold as the input falls
    function real decide_time(input real v);
        real size;
        begin
            size = v < 0 ? -v : v;
            if (size < 1e-15)
                size = 1e-15;
            if (size >= decide_large_v)
                decide_time = decide_large_s;
            else
                decide_time = decide_large_s + decide_slope_s * $ln(decide_large_v / size);
        end
    endfunction

    // loop equations
    initial begin
        read_parameters;
        check_parameters;
        if (!$value$plusargs("seed=%d", noise_seed))
            $fatal(1, "harquen_model: no +seed= for the noise source");
        input_rate = 1.0 / ((r1_ohm + source_ohm) * c1_f);
        dac1_rate = 2.0 * i_d1_a / c1_f;
        int2_rate = gm_s / c2_f;
        leak_rate = int2_rate / (10.0 ** (int2_gain_db / 20.0));
        dac2_rate = 2.0 * i_d2_a / c2_f;
        decide_slope_s = (decide_small_s - decide_large_s) / $ln(decide_large_v / decide_small_v);

        // at rest, with the clock high and a bit-0 pulse on, as the transistor decks start
        x1 = 0;
        x2 = 0;
        t_last = 0;
        vin_last = vin;
        noise_v = 0;
        last_rise = -1;
        pulse1 = -1;
        pulse2 = -1;
        decision = 1'b0;
        bit_held = 1'b0;
        decided_at = 0;
        dout = 1'b0;
    end

    always @(vin) advance;

    // The driver latches the decision while the pulses are off, so a decision that has not
    // arrived by the rising edge leaves the last bit in place for this pulse.
    always @(posedge clk) begin
        advance;
        if ($realtime * 1e-9 >= decided_at)
            bit_held = decision;
        if (noise_on && last_rise >= 0)
            noise_v = noise_uvrms * 1e-6 / $sqrt(2.0 * noise_band_hz * ($realtime * 1e-9 - last_rise))
                      * $dist_normal(noise_seed, 0, 1000000) * 1e-6;
        else
            noise_v = 0;
        last_rise = $realtime * 1e-9;
    end

    always @(posedge clk) begin
        #(dac1_start_s * 1e9);
        advance;
        pulse1 = bit_held ? 1 : -1;
    end

    always @(posedge clk) begin
        #(dac2_start_s * 1e9);
        advance;
        pulse2 = bit_held ? 1 : -1;
    end

    always @(negedge clk) begin
        #(dac1_end_s * 1e9);
        advance;
        pulse1 = 0;
    end

    always @(negedge clk) begin
        #(dac2_end_s * 1e9);
        advance;
        pulse2 = 0;
    end

    always @(negedge clk) begin : sample
        real v, delay;
        #(sample_delay_s * 1e9);
        advance;
        v = x2 - quant_offset_v;
        decision = v > 0;
        delay = decide_time(v);
        decided_at = $realtime * 1e-9 + delay;
        dout <= #(delay * 1e9) decision;
    end

endmodule
