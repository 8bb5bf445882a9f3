`timescale 1ns / 1fs

// Drives the model with a DC input (+dc_fs=) or a tone (+tone_dbfs=, +tone_hz=) and writes one
// bit a line to +bits= for +periods= clock periods.
module harquen_model_tb;

    localparam real PERIOD_NS = 390.625;
    localparam real FULL_SCALE = 0.6;       // differential peak, V
    localparam real PI = 3.14159265358979;

    reg clk = 1'b1;
    reg noise_on;
    real vin = 0;
    wire dout;
    real dc_fs, tone_dbfs, tone_hz, amplitude;
    reg tone;
    integer periods, noise, fd, n;
    reg [8*1024-1:0] path;
    reg [8*64-1:0] text, rest;

    harquen_model dut (.clk(clk), .vin(vin), .noise_on(noise_on), .dout(dout));

    // stimulus from the command line
    initial begin
        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "harquen_model_tb: no +bits= file given");
        if (!$value$plusargs("periods=%d", periods) || periods < 1)
            $fatal(1, "harquen_model_tb: no +periods= count given");
        if (!$value$plusargs("noise=%d", noise))
            $fatal(1, "harquen_model_tb: no +noise= switch given");
        noise_on = noise != 0;
        tone = 1'b0;
        // each level is read as text first, so that anything but a plain number stops the run
        if ($value$plusargs("dc_fs=%s", text)) begin
            if ($sscanf(text, "%f%s", dc_fs, rest) != 1)
                $fatal(1, "harquen_model_tb: +dc_fs= is not a number");
            vin = dc_fs * FULL_SCALE;
        end else if ($value$plusargs("tone_dbfs=%s", text)) begin
            if ($sscanf(text, "%f%s", tone_dbfs, rest) != 1)
                $fatal(1, "harquen_model_tb: +tone_dbfs= is not a number");
            if (!$value$plusargs("tone_hz=%s", text) || $sscanf(text, "%f%s", tone_hz, rest) != 1)
                $fatal(1, "harquen_model_tb: +tone_hz= is missing or not a number");
            tone = 1'b1;
            amplitude = FULL_SCALE * 10.0 ** (tone_dbfs / 20.0);
        end else begin
            $fatal(1, "harquen_model_tb: give +dc_fs= or both +tone_dbfs= and +tone_hz=");
        end
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "harquen_model_tb: cannot write %0s", path);
    end

    // clock high first, falling at T/2 + n T
    always #(PERIOD_NS / 2) clk = ~clk;

    // the tone is updated 25 times a period, and the model integrates it linearly in between
    always #(PERIOD_NS / 25)
        if (tone)
            vin = amplitude * $sin(2.0 * PI * tone_hz * $realtime * 1e-9);

    // each bit is read three quarters of a period after its falling edge, as the loop decks read DOUT
    initial begin
        #(PERIOD_NS * 1.25);
        for (n = 0; n < periods; n = n + 1) begin
            $fdisplay(fd, "%0d", dout);
            #(PERIOD_NS);
        end
        $fclose(fd);
        $finish;
    end

endmodule
