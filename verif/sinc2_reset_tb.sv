`timescale 1ns / 1ps

module sinc2_reset_tb;

  localparam realtime HALF_PERIOD = 1000ns;
  localparam realtime SETUP = 500ns;
  localparam int RATIO = 512;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic test = 1'bx;
  logic tsel = 1'bx;
  logic y;
  logic y_in;
  bit released = 1'b0;
  logic [18:0] dout;
  logic valid;
  bit checking = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;

  moorc_model model (.clk, .rst_n, .test, .tsel, .y);
  sinc2 dut (.clk, .rst_n, .y(y_in), .test, .tsel, .dout, .valid);

  // the decimator sees no known bit until reset is first released
  assign y_in = released ? y : 1'bx;

  always #HALF_PERIOD clk = ~clk;

  task automatic look(input string when);
    samples++;
    // a reduction of the bits is x if any of them is x or z; Icarus 13 gave wrong answers for $isunknown of a
    // concatenation once the model was compiled in
    if ((^{dout, valid}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown output at %0t (%s): dout %b valid %b", $time, when, dout, valid);
    end
  endtask

  // every edge, and every change of the outputs between edges
  always @(clk) if (checking) look("clock edge");
  always @(dout or valid) if (checking) look("output change");

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #SETUP;
  endtask

  initial begin
    // reset, mode pins and the decimator's y all unknown at power-up
    cycles(3);
    rst_n = 1'b0;
    #1 checking = 1'b1;
    cycles(3);
    test = 1'b0;
    tsel = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    released = 1'b1;

    cycles(4 * RATIO);
    test = 1'b1;
    cycles(RATIO + 100);
    tsel = 1'b1;
    cycles(3 * RATIO);

    // a second reset, asserted and released between edges
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(4 * RATIO);

    $display("%0d samples after reset was asserted", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of test");
    $finish;
  end

endmodule
