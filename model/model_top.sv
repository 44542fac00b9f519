// the model of the loop into the sinc2 decimator, as a tester or the platform would run them
`timescale 1ns / 1ps
module model_top;
    logic clk = 0, rst_n = 0, test = 0, tsel = 0;
    logic y, valid;
    logic [18:0] dout;

    moorc_model model (.clk, .rst_n, .test, .tsel, .y);
    sinc2 decimator (.clk, .rst_n, .y, .test, .tsel, .dout, .valid);

    int cycles = 65536, ones = 0, seen = 0, words = 0, value;
    longint total = 0;
    int word_low = 1 << 20, word_high = -1;
    int bits = 0, word_file = 0;
    string path;

    // 500 kHz
    always #1000 clk = ~clk;

    initial begin
        if ($value$plusargs("cycles=%d", value)) cycles = value;
        if ($value$plusargs("test=%d", value)) test = value[0];
        if ($value$plusargs("tsel=%d", value)) tsel = value[0];
        if ($value$plusargs("bits=%s", path)) bits = $fopen(path, "w");
        if ($value$plusargs("words=%s", path)) word_file = $fopen(path, "w");

        // reset for two cycles, released in phase 2 as the benches do
        repeat (2) @(posedge clk);
        #1500 rst_n = 1;
    end

    always @(posedge clk) begin
        if (rst_n) begin
            #10;
            if (seen < 256) ones += int'(y);
            seen++;
            if (bits != 0) $fwrite(bits, "%0d", y);
            if (valid) begin
                words++;
                total += longint'(dout);
                if (int'(dout) < word_low) word_low = int'(dout);
                if (int'(dout) > word_high) word_high = int'(dout);
                if (word_file != 0) $fdisplay(word_file, "%0d", dout);
            end
            if (seen == cycles) begin
                $display("count = %0d", ones);
                $display("words = %0d", words);
                if (words > 0) begin
                    $display("word_mean = %.4f", real'(total) / words);
                    $display("word_min = %0d", word_low);
                    $display("word_max = %0d", word_high);
                end
                if (bits != 0) $fclose(bits);
                if (word_file != 0) $fclose(word_file);
                $finish;
            end
        end
    end
endmodule
