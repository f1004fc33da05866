// Serial configuration register of the channel: trim code, chopping and servo enables.
module gim_ctrl (
    input  logic       clk8k,
    input  logic       rst_n,
    input  logic       csb,
    input  logic       sdi,
    output logic [4:0] trim,
    output logic       chop_en,
    output logic       servo_en
);

  localparam int FRAME_BITS = 7;
  localparam logic [3:0] FRAME_END = 4'(FRAME_BITS);
  localparam logic [3:0] TOO_LONG = 4'(FRAME_BITS + 1);  // the count saturates here
  localparam logic [4:0] TRIM_RESET = 5'b10000;  // mid-scale code

  logic [FRAME_BITS-1:0] shift;
  logic [3:0]            count;

  // SHIFT AND COUNT
  always_ff @(posedge clk8k or negedge rst_n) begin
    if (!rst_n) begin
      shift <= '0;
      count <= '0;
    end else if (!csb) begin
      shift <= {shift[FRAME_BITS-2:0], sdi};
      if (count != TOO_LONG) count <= count + 1'b1;
    end else begin
      count <= '0;
    end
  end

  // APPLY A WHOLE FRAME
  // Outputs load only on a rising edge with CSB high, so the analog side sees them change inside its hold window.
  always_ff @(posedge clk8k or negedge rst_n) begin
    if (!rst_n) begin
      trim     <= TRIM_RESET;
      chop_en  <= 1'b1;
      servo_en <= 1'b1;
    end else if (csb && count == FRAME_END) begin
      {trim, chop_en, servo_en} <= shift;
    end
  end

endmodule
