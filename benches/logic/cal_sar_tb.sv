`timescale 1ns / 1ps

module cal_sar_tb;

  localparam int SearchCycles = 191;
  localparam int HoldCycles = 40;
  localparam real LsbMv = 1.6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic q = 1'b0;
  logic [5:0] trim;
  logic done;
  logic strobe;

  real offset_mv = 0.0;
  int strobes = 0;
  int failures = 0;

  real outside[4] = '{-100.0, -60.0, 60.0, 100.0};
  int breaks[13] = '{1, 2, 60, 129, 130, 135, 139, 140, 165, 189, 190, 191, 200};

  cal_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .q(q),
      .trim(trim),
      .done(done),
      .strobe(strobe)
  );

  always #20 clk = ~clk;

  // comparator, latched on the strobe like the strongarm's sr latch
  always @(posedge strobe) begin
    q <= offset_mv + LsbMv * (real'(trim) - 32.0) > 0.0;
    strobes++;
  end

  function automatic int nearest_code(input real offset);
    int code;
    code = $rtoi($floor(32.0 - offset / LsbMv + 0.5));
    if (code < 0) return 0;
    if (code > 63) return 63;
    return code;
  endfunction

  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $time, message);
  endfunction

  task automatic check_idle(input string name);
    if (trim !== 6'd32 || done !== 1'b0 || strobe !== 1'b0)
      fail($sformatf("%s: trim %0d, done %b, strobe %b while held, not 32, 0, 0", name, trim, done, strobe));
  endtask

  // hold the logic by reset or by en for three cycles, then release it between clock edges
  task automatic restart(input bit by_enable, input real offset, input string name);
    @(negedge clk);
    if (by_enable) en = 1'b0;
    else rst_n = 1'b0;
    #1 check_idle(name);
    repeat (3) begin
      @(negedge clk);
      check_idle(name);
    end
    offset_mv = offset;
    strobes = 0;
    if (by_enable) en = 1'b1;
    else rst_n = 1'b1;
  endtask

  task automatic finish_search(input real offset, input string name);
    int cycles;
    logic [5:0] code;

    cycles = 0;
    do begin
      @(posedge clk);
      #1 cycles++;
      // icarus's $isunknown reports a known concatenation as unknown, so a reduction xor stands in
      if (^{trim, done, strobe} === 1'bx) fail($sformatf("%s: unknown output during the search", name));
    end while (done !== 1'b1 && cycles < SearchCycles + 20);

    if (cycles != SearchCycles)
      fail($sformatf("%s: done rose %0d cycles after release, not %0d", name, cycles, SearchCycles));
    if (strobes != 6) fail($sformatf("%s: %0d strobes, not 6", name, strobes));
    if (^trim === 1'bx || trim > nearest_code(offset) + 1 || trim + 1 < nearest_code(offset))
      fail($sformatf("%s: code %0d, nearest %0d", name, trim, nearest_code(offset)));

    // toggle q so that a search still running would move the code
    code = trim;
    repeat (HoldCycles) begin
      @(negedge clk);
      q = ~q;
      if (done !== 1'b1 || trim !== code || strobe !== 1'b0) begin
        fail($sformatf("%s: code %0d, done %b, strobe %b after done, not %0d, 1, 0", name, trim, done,
                       strobe, code));
        break;
      end
    end
  endtask

  task automatic search(input real offset, input bit by_enable, input string name);
    restart(by_enable, offset, name);
    finish_search(offset, name);
  endtask

  // start a search, break it off after some cycles, and check that the next one starts afresh
  task automatic interrupt(input int cycles, input bit by_enable, input real first, input real second);
    string name;
    name = $sformatf("%s low after %0d cycles", by_enable ? "en" : "rst_n", cycles);
    restart(1'b0, first, name);
    repeat (cycles) @(posedge clk);
    restart(by_enable, second, name);
    finish_search(second, name);
  endtask

  initial begin
    repeat (2) @(negedge clk);

    for (int code = 0; code < 64; code++)
      search(LsbMv * (32 - code), code % 2, $sformatf("offset on code %0d", code));

    for (int code = 0; code < 63; code++)
      for (int quarter = 1; quarter < 4; quarter++)
        search(LsbMv * (32 - code - quarter / 4.0), quarter % 2,
               $sformatf("offset %0d/4 of the way from code %0d to %0d", quarter, code, code + 1));

    foreach (outside[index])
      search(outside[index], index % 2, $sformatf("offset %.0f mV, outside the range", outside[index]));

    foreach (breaks[index]) begin
      interrupt(breaks[index], 1'b0, 30.0, -25.0);
      interrupt(breaks[index], 1'b1, -25.0, 30.0);
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #50ms;
    $display("FAIL: the bench did not finish");
    $fatal(1);
  end

endmodule
