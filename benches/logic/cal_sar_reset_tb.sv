`timescale 1ns / 1ps

module cal_sar_reset_tb;

  localparam int Seed = 20261223;

  logic clk;
  logic rst_n;
  logic en;
  logic q;
  logic step;
  logic [5:0] trim;
  logic done;
  logic strobe;
  logic acquire;

  int seed = Seed;
  logic [8:0] unknown = '0;

  cal_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .q(q),
      .step(step),
      .trim(trim),
      .done(done),
      .strobe(strobe),
      .acquire(acquire)
  );

  // every output bit that is x or z now joins the count
  task automatic sample(input string when);
    logic [8:0] outputs;
    logic [8:0] now;
    outputs = {acquire, strobe, done, trim};
    for (int bit_index = 0; bit_index < 9; bit_index++)
      now[bit_index] = outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1;
    if (now & ~unknown) $display("UNKNOWN %s: acquire, strobe, done, trim %b", when, outputs);
    unknown |= now;
  endtask

  task automatic clock_cycles(input int cycles, input bit random_inputs, input string when);
    repeat (cycles) begin
      #20 clk = 1'b1;
      #1 sample(when);
      if (random_inputs) {q, step} = $random(seed);
      #19 clk = 1'b0;
      #1 sample(when);
    end
  endtask

  task automatic scramble(input int steps);
    repeat (steps) begin
      #7 {clk, rst_n, en, q, step} = $random(seed);
    end
  endtask

  task automatic hold_reset(input string when);
    rst_n = 1'b0;
    #1 sample({when, ", reset asserted"});
    clock_cycles(4, 1'b0, {when, ", reset held"});
  endtask

  task automatic release_and_search(input string when);
    #5 rst_n = 1'b1;
    en = 1'b1;
    clock_cycles(250, 1'b1, {when, ", search after release"});
  endtask

  initial begin
    // every input unknown, clock included
    #100;
    hold_reset("inputs unknown");
    release_and_search("inputs unknown");

    // inputs and clock at seeded random values, en, q and step left unknown under reset
    scramble(40);
    {en, q, step} = 3'bxxx;
    hold_reset("inputs random");
    release_and_search("inputs random");

    // en random under reset, q and step random
    scramble(40);
    en = $random(seed);
    hold_reset("en random");
    release_and_search("en random");

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
