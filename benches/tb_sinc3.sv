// Self-checking bench of harquen_sinc3: every word against a direct sinc3 convolution of the bits since reset
`timescale 1ns / 1ps

module tb_sinc3;

    localparam real PERIOD = 390.625;     // 2.56 MHz
    localparam int  R = 128;
    localparam int  L = 3 * (R - 1) + 1;  // 382 taps
    localparam longint FULL = 64'sd1 << 21;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic dout = 1'b0;
    wire signed [22:0] data;
    wire valid;

    harquen_sinc3 dut (.clk(clk), .rst_n(rst_n), .dout(dout), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    longint h[L];           // sinc3 impulse response
    int     hist[$];        // +1 or -1 for each bit read since the last reset
    int     file_bits[$];   // the modulator stream
    int     failures = 0;
    int     checked = 0;
    int     reported = 0;

    // impulse response as the convolution of three boxcars of 128 ones
    task automatic make_response();
        longint h2[2 * R - 1];
        foreach (h2[i]) h2[i] = 0;
        foreach (h[i]) h[i] = 0;
        for (int i = 0; i < R; i++)
            for (int j = 0; j < R; j++)
                h2[i + j] += 1;
        for (int i = 0; i < 2 * R - 1; i++)
            for (int j = 0; j < R; j++)
                h[i + j] += h2[i];
    endtask

    function automatic longint reference();
        longint sum = 0;
        int n = hist.size();
        for (int k = 0; k < L && k < n; k++)
            sum += h[k] * hist[n - 1 - k];
        return sum;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (reported < 20) begin
            $display("FAIL %s", what);
            reported++;
        end
    endtask

    // outputs after the rising edge that read the latest bit, looked at on the falling edge
    task automatic check(input string name, input int has_known, input longint known);
        int n = hist.size();
        logic expect_valid = (n % R == 0);
        longint want, got;
        if (valid !== expect_valid)
            fail($sformatf("%s bit %0d: valid = %b, expected %b", name, n, valid, expect_valid));
        if (expect_valid) begin
            checked++;
            want = reference();
            got = longint'(data);
            if ($isunknown(data))
                fail($sformatf("%s word %0d: data unknown (%b)", name, n / R - 1, data));
            else if (got != want)
                fail($sformatf("%s word %0d: data %0d, reference %0d", name, n / R - 1, got, want));
            if (has_known && n >= L && want != known)
                fail($sformatf("%s word %0d: reference %0d, known answer %0d", name, n / R - 1, want, known));
        end
    endtask

    // a stream: reset, then bits from the source, each driven 5 ns after a falling edge
    task automatic run_stream(input string name, input int kind, input int nbits,
                              input int has_known, input longint known);
        int seed = 20251;
        int words_before = checked;
        @(negedge clk);
        #5 rst_n = 1'b0;
        dout = 1'b0;
        repeat (3) @(negedge clk);
        #5 rst_n = 1'b1;
        hist.delete();
        for (int i = 0; i < nbits; i++) begin
            case (kind)
                0: dout = 1'b1;
                1: dout = 1'b0;
                2: dout = i[0];
                3: dout = $random(seed) & 1;
                default: dout = (file_bits[i] != 0);
            endcase
            @(posedge clk);
            hist.push_back(dout ? 1 : -1);
            @(negedge clk);
            check(name, has_known, known);
            #5;
        end
        $display("stream %s: %0d bits, %0d words", name, nbits, checked - words_before);
    endtask

    initial begin
        string path;
        int fd, code;
        integer value;     // four-state, so that an x or z in the file is refused
        make_response();
        if (h[0] != 1 || h[L - 1] != 1 || h[190] != 12288) begin
            $display("ERROR: impulse response h[0]=%0d h[190]=%0d h[381]=%0d", h[0], h[190], h[L - 1]);
            $fatal(1);
        end

        if (!$value$plusargs("bits=%s", path)) begin
            $display("ERROR: no +bits=FILE");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("ERROR: cannot open %s", path);
            $fatal(1);
        end
        while (1) begin
            code = $fscanf(fd, "%d\n", value);
            if (code != 1) break;
            if (value !== 0 && value !== 1) begin
                $display("ERROR: %s holds %0d, not 0 or 1", path, value);
                $fatal(1);
            end
            file_bits.push_back(value);
        end
        if (!$feof(fd)) begin
            $display("ERROR: %s has a line that is not a number after bit %0d", path, file_bits.size());
            $fatal(1);
        end
        $fclose(fd);
        if (file_bits.size() < R) begin
            $display("ERROR: %s holds %0d bits, fewer than one word", path, file_bits.size());
            $fatal(1);
        end

        run_stream("ones", 0, 8 * R, 1, FULL);
        run_stream("zeros", 1, 8 * R, 1, -FULL);
        run_stream("alternating", 2, 8 * R, 1, 0);
        run_stream("random", 3, 32 * R, 0, 0);
        run_stream("modulator", 4, file_bits.size(), 0, 0);

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end

endmodule
