`timescale 1ns / 1ps

module keisrmod_ctrl_tb;

  localparam realtime HALF = 4882.8125;  // 102.4 kHz
  localparam realtime PERIOD = 2 * HALF;
  localparam realtime GUARD = 1.0;       // sampling distance from each edge
  localparam int RELEASE_EDGE = 6;       // two synchroniser edges, then four periods of hold
  localparam int SHOWN = 10;

  logic clk = 1'b0;
  logic en, por_n;
  logic b = 1'b0;
  logic rst, dout;

  keisrmod_ctrl dut (.clk(clk), .en(en), .por_n(por_n), .b(b), .rst(rst), .dout(dout));

  // COMPARATOR DECISIONS
  integer seed = 5;

  always @(posedge clk) #5 b = $random(seed);

  // REFERENCE MODEL
  int edges = 0;  // rising edges seen since the clear last lifted
  logic rst_model = 1'b1;
  logic dout_model = 1'b0;
  int releases = 0;
  int ones = 0, zeros = 0;  // model decisions after release

  // The logic is cleared while EN or por_n is low
  function automatic bit running();
    return en === 1'b1 && por_n === 1'b1;
  endfunction

  always @(en or por_n)
    if (!running()) begin
      edges = 0;
      rst_model = 1'b1;
      dout_model = 1'b0;
    end

  always @(posedge clk)
    if (running()) begin
      edges = edges + 1;
      if (edges == RELEASE_EDGE) begin
        rst_model = 1'b0;
        releases = releases + 1;
      end
    end

  always @(negedge clk)
    if (running() && !rst_model) begin
      dout_model = b;
      if (b) ones = ones + 1;
      else   zeros = zeros + 1;
    end else begin
      dout_model = 1'b0;
    end

  // COMPARISON
  int failures = 0;

  task automatic compare(input string where);
    if (rst !== rst_model || dout !== dout_model) begin
      failures = failures + 1;
      if (failures <= SHOWN)
        $display("%0.1f ns %s: rst %b dout %b, expected rst %b dout %b (en %b por_n %b, edge %0d)",
                 $realtime, where, rst, dout, rst_model, dout_model, en, por_n, edges);
    end
  endtask

  always @(clk) #GUARD compare("after edge");

  // CLOCK
  initial forever begin
    #(HALF - GUARD) compare("before edge");
    #GUARD clk = ~clk;
  end

  // STIMULUS
  // set_en and set_por wait for a rising edge of clk and then move their input
  // after the given delay.
  task automatic set_en(input logic level, input realtime delay);
    @(posedge clk);
    #delay en = level;
  endtask

  task automatic set_por(input logic level, input realtime delay);
    @(posedge clk);
    #delay por_n = level;
  endtask

  task automatic run(input int periods);
    repeat (periods) @(posedge clk);
  endtask

  initial begin
    // Power-up with EN tied high: the flops start unknown and the power-on
    // clear alone must set them
    #2 en = 1'b1;
    por_n = 1'b0;
    run(3);
    set_por(1'b1, 7000);               // clk low
    run(300);

    // Supply dips while running, inside the reset hold and across EN
    set_por(1'b0, 3000);               // clk high
    run(2);
    set_por(1'b1, PERIOD - 0.3);       // just before a rising edge
    run(150);
    set_por(1'b0, 0.2);                // just after a rising edge
    set_por(1'b1, HALF + 0.25);        // just after a falling edge
    run(3);
    set_por(1'b0, HALF - 0.4);         // inside the reset hold
    set_por(1'b1, 0.2);
    run(150);
    set_en(1'b0, 2000);
    set_por(1'b0, 5000);               // both low, EN lifts first
    run(2);
    set_en(1'b1, 3000);
    run(2);
    set_por(1'b1, 6000);
    run(150);

    set_en(1'b0, 2000);
    run(3);
    set_en(1'b1, 7000);                // clk low
    run(300);

    set_en(1'b0, 3000);                // clk high
    run(2);
    set_en(1'b1, PERIOD - 0.3);        // just before a rising edge
    run(200);

    set_en(1'b0, 0.2);                 // just after a rising edge
    set_en(1'b1, HALF - 0.4);          // just before a falling edge
    run(150);

    set_en(1'b0, HALF + 0.25);         // just after a falling edge
    set_en(1'b1, 6000);
    run(3);
    set_en(1'b0, PERIOD - 0.3);        // inside the reset hold
    set_en(1'b1, 0.2);
    run(250);

    set_en(1'b0, HALF - 0.4);
    run(5);
    set_en(1'b1, 8000);
    run(100);

    // A clean run must still exercise the release and both values of DOUT
    if (releases != 9 || ones < 100 || zeros < 100)
      $fatal(1, "stimulus too weak: %0d releases, %0d ones, %0d zeros", releases, ones, zeros);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
