module shift_register (
  input  wire       clock,
  input  wire       reset_n,
  input  wire       shift,
  input  wire       serial_in,
  input  wire       capture,
  output wire [3:0] stages,
  output wire       parity,
  output reg        held
);

  reg [3:0] stage;

  always @(posedge clock or negedge reset_n)
    if (!reset_n)
      stage <= 4'b0000;
    else if (shift)
      stage <= {stage[2:0], serial_in ^ stage[3]};

  // holds the last stage while capture is low
  always @*
    if (capture)
      held = stage[3];

  assign stages = stage;
  assign parity = ^stage;

endmodule
