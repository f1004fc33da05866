// Reset testbench of gim_ctrl with every input unknown or toggling.
`timescale 1ns / 1ps

module gim_ctrl_reset_tb;

  localparam time HALF = 62500;
  localparam logic [6:0] RESET_VALUE = {5'b10000, 1'b1, 1'b1};  // TRIM, CHOP_EN, SERVO_EN

  logic       clk8k = 1'bx;
  logic       rst_n = 1'bx;
  logic       csb = 1'bx;
  logic       sdi = 1'bx;
  logic [4:0] trim;
  logic       chop_en;
  logic       servo_en;
  logic       running = 1'b0;

  gim_ctrl dut (.*);

  always #HALF if (running) clk8k = ~clk8k;

  integer seed = 11;
  int unknown = 0, samples = 0;

  function automatic logic random_level();
    case ($unsigned($random(seed)) % 4)
      0: random_level = 1'b0;
      1: random_level = 1'b1;
      2: random_level = 1'bx;
      default: random_level = 1'bz;
    endcase
  endfunction

  // Each output bit that is unknown or not at its reset value counts once per sample.
  task automatic sample();
    logic [6:0] outputs;
    outputs = {trim, chop_en, servo_en};
    samples++;
    for (int i = 0; i < 7; i++)
      if (outputs[i] !== RESET_VALUE[i]) unknown++;
    if (outputs !== RESET_VALUE)
      $display("at %0t: outputs %b %b %b", $time, trim, chop_en, servo_en);
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);

    // NO CLOCK, INPUTS UNKNOWN
    #(3 * HALF) rst_n = 1'b0;
    #HALF sample();

    // CLOCK RUNNING, INPUTS TOGGLING IN RESET
    clk8k = 1'b0;
    running = 1'b1;
    repeat (16) begin
      @(negedge clk8k);
      sample();
      #(HALF / 3) csb = random_level();
      sdi = random_level();
      @(posedge clk8k);
      #(HALF / 3) csb = random_level();
      sdi = random_level();
    end

    // RELEASE WITH CSB HIGH
    // SDI stays unknown because the register must ignore it while CSB is high.
    @(negedge clk8k);
    csb = 1'b1;
    sdi = 1'bx;
    #(HALF / 2) rst_n = 1'b1;
    repeat (16) begin
      @(negedge clk8k);
      sample();
    end

    $display("samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
