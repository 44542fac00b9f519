`timescale 1ns / 1ps

module sinc2_tb;

  localparam int RATIO = 512;
  localparam int SPAN = 2 * RATIO - 1;
  localparam int FULL = RATIO * RATIO;
  localparam int HISTORY = 4 * RATIO;
  localparam int RESET_LATENCY = 2;
  localparam int SYNC_STAGES = 2;
  localparam int REPORT_LIMIT = 20;
  localparam realtime HALF_PERIOD = 1000ns;
  localparam realtime SETUP = 500ns;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic tsel = 1'b0;
  logic y;
  logic [18:0] dout;
  logic valid;

  moorc_model model (.clk, .rst_n, .test, .tsel, .y);
  sinc2 dut (.clk, .rst_n, .y, .test, .tsel, .dout, .valid);

  always #HALF_PERIOD clk = ~clk;

  int edges;
  int active;
  bit [1:0] mode_seen;
  int changes [$];
  int detections [$];
  bit bits [HISTORY];
  bit [1:0] modes [HISTORY];

  int failures;
  int words;
  int blanked;
  longint mode_sum [4];
  int mode_words [4];

  function automatic void fail(input string text);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL at %0t, active edge %0d: %s", $time, active, text);
  endfunction

  // triangular weights over the 1023 bits sampled at edges n-1024 to n-2
  function automatic int reference(input int n);
    int sum = 0;
    for (int m = 1; m <= SPAN; m++) begin
      int j = n - 1 - m;
      if (j >= 1 && bits[j % HISTORY])
        sum += (m <= RATIO) ? m : 2 * RATIO - m;
    end
    return sum;
  endfunction

  // the decimator leaves reset at active edge 0 and sees a mode change two edges after it first samples it;
  // no word is valid whose boundary lies within two windows of either
  function automatic bit blanked_at(input int n);
    foreach (detections[i])
      if (detections[i] >= n - 2 * RATIO && detections[i] <= n)
        return 1'b1;
    return 1'b0;
  endfunction

  // a window that holds bits from both sides of a reset or a mode change
  function automatic bit mixed_at(input int n);
    foreach (changes[i])
      if (changes[i] >= n - 2 * RATIO && changes[i] <= n - 3)
        return 1'b1;
    return 1'b0;
  endfunction

  task automatic restart;
    edges = 0;
    active = -RESET_LATENCY;
    mode_seen = 2'b00;
    changes = '{0};
    detections = '{0};
    for (int j = 0; j < HISTORY; j++) begin
      bits[j] = 1'b0;
      modes[j] = 2'b00;
    end
  endtask

  initial restart();

  always @(negedge rst_n) restart();

  always @(posedge clk)
    if (rst_n) begin
      edges++;
      active = edges - RESET_LATENCY;
    end

  // test and tsel change only while clk is low, so the edge just passed is the first to sample a new level
  always @(test or tsel)
    if (clk) $fatal(1, "a mode pin changed while clk was high");

  // checks of the state left by the last rising edge, and the bit that the next one samples
  always @(negedge clk) begin
    bit boundary;
    bit expected;
    int want;
    int index;

    if (active >= 1 && {test, tsel} != mode_seen) begin
      mode_seen = {test, tsel};
      changes.push_back(active);
      detections.push_back(active + SYNC_STAGES);
    end

    boundary = active >= 1 && active % RATIO == 0;
    expected = boundary && !blanked_at(active);
    if (valid !== expected)
      fail($sformatf("valid is %b, expected %b", valid, expected));
    if (boundary && !expected)
      blanked++;

    if (valid === 1'b1) begin
      want = reference(active);
      words++;
      if (dout !== 19'(want))
        fail($sformatf("dout %0d, reference %0d", dout, want));
      if (mixed_at(active))
        fail("a word marked valid mixes bits from both sides of a reset or a mode change");
      if (active > RATIO) begin
        index = int'(modes[(active - RATIO - 1) % HISTORY]);
        mode_sum[index] += longint'(want);
        mode_words[index]++;
      end
    end

    if (active >= 0) begin
      bits[(active + 1) % HISTORY] = y;
      modes[(active + 1) % HISTORY] = {test, tsel};
    end
  end

  // stimulus
  task automatic at_phase(input int phase);
    do @(negedge clk); while (active < 1 || active % RATIO != phase);
    #SETUP;
  endtask

  task automatic run_words(input int count);
    repeat (count * RATIO) @(negedge clk);
  endtask

  initial begin
    repeat (5) @(negedge clk);
    #SETUP rst_n = 1'b1;
    run_words(8);

    // test in the middle of a window
    at_phase(255);
    test = 1'b1;
    run_words(6);

    // tsel in the middle of a window, equal pair to gain pair
    at_phase(99);
    tsel = 1'b1;
    run_words(6);

    // tsel first sampled from four edges before a word boundary to four after
    for (int offset = -4; offset <= 4; offset++) begin
      at_phase((offset - 1 + RATIO) % RATIO);
      tsel = ~tsel;
      run_words(4);
    end

    // a second change while the first is still blanked
    at_phase(299);
    test = 1'b0;
    repeat (700) @(negedge clk);
    #SETUP tsel = 1'b0;
    run_words(6);

    // a test pulse of three cycles
    at_phase(40);
    test = 1'b1;
    repeat (3) @(negedge clk);
    #SETUP test = 1'b0;
    run_words(5);

    // reset in the middle of a window, with test raised while it is held
    at_phase(199);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #SETUP test = 1'b1;
    repeat (2) @(negedge clk);
    #SETUP rst_n = 1'b1;
    run_words(6);

    foreach (mode_words[mode])
      if (mode_words[mode] > 0)
        $display("test %0d tsel %0d: %0d words, mean %.6f of full scale", mode / 2, mode % 2, mode_words[mode],
                 real'(mode_sum[mode]) / mode_words[mode] / FULL);
    $display("checked %0d words, %0d boundaries blanked", words, blanked);
    $display("failures = %0d", failures);
    $display("end of test");
    $finish;
  end

endmodule
