// Self-checking testbench of gim_ctrl against a frame-level model of the register.
`timescale 1ns / 1ps

module gim_ctrl_tb;

  localparam time HALF = 62500;  // CLK8K, 125 us period
  localparam int RANDOM_FRAMES = 4000;
  localparam int MAX_CLOCKS = 200000;
  localparam int SHOWN = 10;  // mismatches printed in full

  logic       clk8k = 1'b0;
  logic       rst_n = 1'b1;
  logic       csb = 1'b1;
  logic       sdi = 1'b0;
  logic [4:0] trim;
  logic       chop_en;
  logic       servo_en;

  gim_ctrl dut (.*);

  always #HALF clk8k = ~clk8k;

  integer seed = 7;

  function automatic int below(int n);
    below = $unsigned($random(seed)) % n;
  endfunction

  // REFERENCE MODEL
  // The model keeps the bits of the current frame in arrival order and applies them on the
  // first edge with CSB high, so it shares no shift or count logic with the RTL.
  logic frame[$];
  logic [4:0] model_trim;
  logic model_chop, model_servo;
  int applied = 0, discarded = 0, resets_mid_frame = 0;

  always @(negedge rst_n) begin
    if (frame.size() != 0) resets_mid_frame++;
    frame.delete();
    model_trim  = 5'b10000;
    model_chop  = 1'b1;
    model_servo = 1'b1;
  end

  always @(posedge clk8k) begin
    if (rst_n === 1'b1) begin
      if (csb === 1'b0) begin
        frame.push_back(sdi);
      end else if (frame.size() == 7) begin
        model_trim  = {frame[0], frame[1], frame[2], frame[3], frame[4]};
        model_chop  = frame[5];
        model_servo = frame[6];
        frame.delete();
        applied++;
      end else if (frame.size() != 0) begin
        frame.delete();
        discarded++;
      end
    end
  end

  // CHECKS
  int failures = 0, checks = 0, clocks = 0;
  time last_rise = 0;

  task automatic fail(input string what);
    if (failures < SHOWN) $display("mismatch at %0t: %s", $time, what);
    failures++;
  endtask

  always @(posedge clk8k) begin
    last_rise = $time;
    clocks++;
  end

  // Outputs are compared on the falling edge, half a period after they may change.
  always @(negedge clk8k) begin
    checks++;
    if ({trim, chop_en, servo_en} !== {model_trim, model_chop, model_servo})
      fail($sformatf("outputs %b %b %b, model %b %b %b", trim, chop_en, servo_en,
                     model_trim, model_chop, model_servo));
  end

  always @(trim or chop_en or servo_en) begin
    if (rst_n === 1'b1 && $time != last_rise)
      fail("an output changed away from a CLK8K rising edge");
  end

  initial begin
    repeat (MAX_CLOCKS) @(posedge clk8k);
    $display("watchdog: %0d clocks without finishing", MAX_CLOCKS);
    $finish;
  end

  // HOST
  // The host changes CSB and SDI on falling edges; nonblocking writes keep the checker's
  // samples on that edge ahead of them.
  task automatic idle(input int n);
    repeat (n) begin
      @(negedge clk8k);
      csb <= 1'b1;
      sdi <= 1'(below(2));
    end
  endtask

  task automatic send(input logic [63:0] bits, input int length);
    for (int i = length - 1; i >= 0; i--) begin
      @(negedge clk8k);
      csb <= 1'b0;
      sdi <= bits[i];
    end
  endtask

  task automatic write(input logic [6:0] value);
    send(64'(value), 7);
    idle(1);
  endtask

  // Reset lands between a falling and a rising edge, never on an edge.
  task automatic pulse_reset(input int clocks_low);
    @(negedge clk8k);
    #(1 + below(HALF - 2)) rst_n = 1'b0;
    repeat (clocks_low) @(negedge clk8k);
    #(1 + below(HALF - 2)) rst_n = 1'b1;
  endtask

  function automatic logic [63:0] random_bits();
    random_bits = {$random(seed), $random(seed)};
  endfunction

  // STIMULUS
  initial begin
    int length, split;

    $timeformat(-6, 3, " us", 0);
    #(HALF / 2) rst_n = 1'b0;
    idle(3);
    rst_n = 1'b1;
    idle(3);

    // single bits, each field alone
    for (int i = 0; i < 7; i++) write(7'b1 << i);
    for (int i = 0; i < 7; i++) write(~(7'b1 << i));
    write(7'b0000000);
    write(7'b1111111);

    // short and long frames are discarded, past the counter's wrap too
    write(7'b0000000);
    for (int n = 0; n <= 40; n++) begin
      if (n == 7) continue;
      send('1, n);
      idle(1 + below(3));
    end
    write(7'b1010101);
    for (int n = 0; n <= 40; n++) begin
      if (n == 7) continue;
      send('0, n);
      idle(1);
    end

    // CSB glitch of one clock
    write(7'b0110011);
    send('1, 3);
    idle(1);
    send('1, 4);
    idle(1);
    send('0, 7);
    idle(1);
    send('1, 1);
    idle(2);
    send(64'b0101100, 7);
    idle(1);
    send(64'b1110001, 7);
    idle(1);

    // reset in mid-frame, then the rest of the frame or a fresh one
    write(7'b0001110);
    send('1, 4);
    pulse_reset(1);
    send('1, 3);
    idle(1);
    send('1, 4);
    pulse_reset(2);
    send(64'b0011001, 7);
    idle(2);
    send('1, 6);
    pulse_reset(0);
    send(64'b1100110, 7);
    idle(1);

    // CSB held high keeps the last frame
    idle(20);

    // random frames, lengths, gaps and resets
    for (int f = 0; f < RANDOM_FRAMES; f++) begin
      length = below(3) != 0 ? 7 : below(24);
      split = below(length + 1);
      if (below(40) == 0) begin
        send(random_bits(), split);
        pulse_reset(below(3));
        send(random_bits(), length - split);
      end else begin
        send(random_bits(), length);
      end
      idle(1 + (below(4) == 0 ? below(6) : 0));
    end
    idle(4);

    // COVERAGE
    if (applied < RANDOM_FRAMES / 2) fail($sformatf("only %0d frames applied", applied));
    if (discarded < RANDOM_FRAMES / 10) fail($sformatf("only %0d frames discarded", discarded));
    if (resets_mid_frame < 20) fail($sformatf("only %0d resets in mid-frame", resets_mid_frame));

    $display("frames applied %0d, discarded %0d, resets in mid-frame %0d, clocks %0d",
             applied, discarded, resets_mid_frame, clocks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
