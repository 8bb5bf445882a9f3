// Reset test of harquen_sinc3: unknown output bits after a reset in the middle of a run
`timescale 1ns / 1ps

module tb_sinc3_reset;

    localparam real PERIOD = 390.625;
    localparam int  R = 128;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic dout = 1'b0;
    wire signed [22:0] data;
    wire valid;

    harquen_sinc3 dut (.clk(clk), .rst_n(rst_n), .dout(dout), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    int seed = 7;
    always @(negedge clk) #5 dout = $random(seed) & 1;

    int unknown = 0;
    int samples = 0;
    int words = 0;
    int unknown_before = 0;

    function automatic int count_unknown();
        logic [23:0] bits = {valid, data};
        int count = 0;
        for (int i = 0; i < 24; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz)
                count++;
        return count;
    endfunction

    initial begin
        // a run with no reset: the outputs are unknown until rst_n falls
        repeat (3 * R + 17) @(posedge clk);
        #1 unknown_before = count_unknown();
        #(PERIOD / 3 - 1) rst_n = 1'b0;
        #1 begin
            unknown += count_unknown();
            samples++;
        end
        repeat (3) @(negedge clk);
        #5 rst_n = 1'b1;
        while (words < 40) begin
            @(clk);
            #1;
            unknown += count_unknown();
            samples++;
            if (clk && valid === 1'b1) words++;
        end
        $display("reset test: %0d of 24 output bits unknown before reset, %0d looks after it, %0d words",
                 unknown_before, samples, words);
        if (unknown_before == 0) begin
            $display("ERROR: the outputs were known before reset, so the test shows nothing");
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // a stuck run ends here rather than hanging
    initial begin
        #(PERIOD * R * 60);
        $display("ERROR: reset test timed out after %0d words", words);
        $fatal(1);
    end

endmodule
