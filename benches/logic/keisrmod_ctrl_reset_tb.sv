`timescale 1ns / 1ps

module keisrmod_ctrl_reset_tb;

  localparam realtime HALF = 4882.8125;  // 102.4 kHz
  localparam realtime GUARD = 1.0;       // sampling distance from each edge
  localparam int SHOWN = 10;

  // Every flop and input but clk starts unknown, as at power-up
  logic clk = 1'b0;
  logic en, por_n, b;
  logic rst, dout;

  keisrmod_ctrl dut (.clk(clk), .en(en), .por_n(por_n), .b(b), .rst(rst), .dout(dout));

  // COMPARATOR DECISIONS
  // b stays unknown until the clear first lifts, so any path from b to DOUT
  // during the reset shows.
  integer seed = 9;

  always @(posedge clk) #5 if (en === 1'b1 && por_n === 1'b1) b = $random(seed);

  // SAMPLING
  bit armed = 1'b0;  // set once the power-on clear has been driven low
  int unknown = 0;
  int samples = 0;

  // Icarus 13 keeps $isunknown of a concatenation at 1 once it has seen an x,
  // so the outputs are tested through their XOR, which is x when either is x or z.
  task automatic sample(input string where);
    if (armed) begin
      samples = samples + 1;
      if ((rst ^ dout) === 1'bx) begin
        unknown = unknown + 1;
        if (unknown <= SHOWN)
          $display("%0.1f ns %s: rst %b dout %b (en %b)", $realtime, where, rst, dout, en);
      end
    end
  endtask

  always @(clk) #GUARD sample("after edge");
  always @(en) #GUARD sample("after EN");
  always @(por_n) #GUARD sample("after por_n");

  // CLOCK
  initial forever begin
    #(HALF - GUARD) sample("before edge");
    #GUARD clk = ~clk;
  end

  // EN STIMULUS
  task automatic run(input int periods);
    repeat (periods) @(posedge clk);
  endtask

  initial begin
    // EN is tied high, as in the macro, so the power-on clear alone must set
    // the flops
    en = 1'b1;
    run(3);
    if (rst !== 1'bx || dout !== 1'bx)
      $fatal(1, "outputs known before reset (rst %b dout %b), so the test proves nothing", rst, dout);
    #3000 por_n = 1'b0;
    armed = 1'b1;
    run(4);

    #7000 por_n = 1'b1;
    run(200);

    // Supply dip
    #2000 por_n = 1'b0;
    run(2);
    #6500 por_n = 1'b1;
    run(100);

    #2000 en = 1'b0;
    run(2);
    #6500 en = 1'b1;
    run(100);

    if (samples < 1400)
      $fatal(1, "only %0d samples", samples);

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
