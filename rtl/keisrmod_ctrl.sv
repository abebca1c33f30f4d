// Enable synchroniser, integrator reset and DOUT retiming for keisrmod.
module keisrmod_ctrl (
  input  logic clk,
  input  logic en,
  input  logic por_n,  // low until the supply and the bias are up
  input  logic b,
  output logic rst,
  output logic dout
);

  // CLEAR
  // The power-on clear joins EN on every asynchronous clear, because with EN
  // tied high the flops would otherwise keep whatever state they powered up in.
  logic clear_n;

  assign clear_n = en & por_n;

  // EN SYNCHRONISER
  logic [1:0] en_sync;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) en_sync <= 2'b00;
    else          en_sync <= {en_sync[0], 1'b1};

  // RESET HOLD
  // rst falls on the fourth rising edge after the synchronised enable rises.
  logic [1:0] count;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count <= 2'd0;
      rst   <= 1'b1;
    end else if (en_sync[1] && rst) begin
      count <= count + 2'd1;
      if (count == 2'd3) rst <= 1'b0;
    end

  // DOUT RETIMING
  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n) dout <= 1'b0;
    else          dout <= b & ~rst;

endmodule
