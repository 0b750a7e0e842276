`timescale 1ns / 1ps

module cal_sar_tb;

  localparam int SearchCycles = 191;
  localparam int HoldCycles = 40;
  localparam real LsbMv = 1.6;
  localparam int AcquireRise = 3;
  localparam int AcquireFall = 99;
  localparam int WindowCycles = 12;
  localparam int StepLatency = 3;
  localparam int StepQuiet = 187;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic q = 1'b0;
  logic step = 1'b0;
  logic [5:0] trim;
  logic done;
  logic strobe;
  logic acquire;

  real offset_mv = 0.0;
  int strobes = 0;
  int searches = 0;
  int failures = 0;

  real outside[4] = '{-100.0, -60.0, 60.0, 100.0};
  int breaks[13] = '{1, 2, 60, 129, 130, 135, 139, 140, 165, 189, 190, 191, 200};

  // first and last edge of step at the pin, and the edge on which the window after done should open (-1 for none)
  int near_done[13][3] = '{
      '{150, 1000, 191},
      '{185, 1000, 191},
      '{188, 1000, 191},
      '{189, 1000, 191},
      '{190, 1000, 192},
      '{191, 1000, 193},
      '{195, 1000, 197},
      '{189, 189, 191},
      '{150, 189, 191},
      '{150, 188, -1},
      '{150, 187, -1},
      '{100, 120, -1},
      '{188, 195, 191}
  };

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
    if (trim !== 6'd32 || done !== 1'b0 || strobe !== 1'b0 || acquire !== 1'b0)
      fail($sformatf("%s: trim %0d, done %b, strobe %b, acquire %b while held, not 32, 0, 0, 0", name, trim,
                     done, strobe, acquire));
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

  // one clock edge of acquire: count a rise, note the edge of the first rise and fall, and mark an unknown level
  task automatic count_acquire(input int edge_index, inout logic last, inout int pulses, inout int rose,
                               inout int fell);
    if (acquire === 1'b1 && last === 1'b0) begin
      pulses++;
      if (rose < 0) rose = edge_index;
    end
    if (acquire === 1'b0 && last === 1'b1 && fell < 0) fell = edge_index;
    if (acquire !== 1'b0 && acquire !== 1'b1) pulses = 99;
    last = acquire;
  endtask

  // count the acquire pulses over some cycles, and the edges from the start to the first rise and fall
  task automatic watch_acquire(input int cycles, input int step_low_after, output int pulses, output int rose,
                               output int fell);
    logic last;
    last = acquire;
    pulses = 0;
    rose = -1;
    fell = -1;
    for (int edge_index = 1; edge_index <= cycles; edge_index++) begin
      @(posedge clk);
      #1;
      count_acquire(edge_index, last, pulses, rose, fell);
      if (edge_index == step_low_after) step = 1'b0;
    end
  endtask

  // raise step between edges, drop it after some cycles, and expect one window of WindowCycles
  task automatic one_window(input int high_cycles, input string name);
    int pulses, rose, fell;
    @(negedge clk);
    step = 1'b1;
    watch_acquire(high_cycles + WindowCycles + 10, high_cycles, pulses, rose, fell);
    if (pulses != 1 || rose != StepLatency || fell - rose != WindowCycles)
      fail($sformatf("%s: %0d acquire pulses from edge %0d to %0d after a step of %0d cycles, not one from %0d to %0d",
                     name, pulses, rose, fell, high_cycles, StepLatency, StepLatency + WindowCycles));
  endtask

  task automatic check_windows(input string name);
    int pulses, rose, fell;

    // a falling edge opens nothing
    @(negedge clk);
    step = 1'b0;
    watch_acquire(20, 0, pulses, rose, fell);
    if (pulses != 0 || acquire !== 1'b0) fail($sformatf("%s: acquire pulsed after step fell", name));

    one_window(1, {name, ", one-cycle step"});
    one_window(3, {name, ", new edge after the window"});
    one_window(60, {name, ", step held high"});

    // an edge inside the window neither stretches it nor opens another
    @(negedge clk);
    step = 1'b1;
    repeat (6) @(negedge clk);
    step = 1'b0;
    repeat (2) @(negedge clk);
    step = 1'b1;
    watch_acquire(WindowCycles + 30, 0, pulses, rose, fell);
    if (pulses != 0 || fell != WindowCycles - 8 + StepLatency)
      fail($sformatf("%s: an edge inside the window gave %0d more pulses and a fall at %0d", name, pulses, fell));
    step = 1'b0;
    repeat (StepLatency) @(posedge clk);
  endtask

  task automatic finish_search(input real offset, input string name);
    int cycles, pulses, rose, fell;
    logic held, last, expected;
    logic [5:0] code;

    // step toggles through the search and settles at either level a few cycles before done
    searches++;
    held = searches % 2;
    cycles = 0;
    pulses = 0;
    rose = -1;
    fell = -1;
    last = 1'b0;
    do begin
      @(posedge clk);
      #1 cycles++;
      // icarus's $isunknown reports a known concatenation as unknown, so a reduction xor stands in
      if (^{trim, done, strobe, acquire} === 1'bx) fail($sformatf("%s: unknown output during the search", name));
      if (done !== 1'b1 && acquire === 1'b1 && last === 1'b0) begin
        pulses++;
        if (rose < 0) rose = cycles;
      end
      if (acquire === 1'b0 && last === 1'b1 && fell < 0) fell = cycles;
      last = acquire;
      step = cycles < StepQuiet ? (cycles / 4) % 2 : held;
    end while (done !== 1'b1 && cycles < SearchCycles + 20);

    if (cycles != SearchCycles)
      fail($sformatf("%s: done rose %0d cycles after release, not %0d", name, cycles, SearchCycles));
    if (pulses != 1 || rose != AcquireRise || fell != AcquireFall)
      fail($sformatf("%s: %0d acquire pulses from edge %0d to %0d, not one from %0d to %0d", name, pulses, rose, fell,
                     AcquireRise, AcquireFall));
    if (strobes != 6) fail($sformatf("%s: %0d strobes, not 6", name, strobes));
    if (^trim === 1'bx || trim > nearest_code(offset) + 1 || trim + 1 < nearest_code(offset))
      fail($sformatf("%s: code %0d, nearest %0d", name, trim, nearest_code(offset)));

    // toggle q so that a search still running would move the code, and expect one window from done
    // when step is held high across it
    code = trim;
    for (int cycle = 0; cycle < HoldCycles; cycle++) begin
      @(negedge clk);
      q = ~q;
      expected = held && cycle < WindowCycles;
      if (done !== 1'b1 || trim !== code || strobe !== 1'b0 || acquire !== expected) begin
        fail($sformatf("%s: code %0d, done %b, strobe %b, acquire %b %0d cycles after done with step %b, not %0d, 1, 0, %b",
                       name, trim, done, strobe, acquire, cycle, held, code, expected));
        break;
      end
    end

    check_windows(name);
    if (done !== 1'b1 || trim !== code) fail($sformatf("%s: code or done moved in the step windows", name));
  endtask

  // step high at the pin from edge first to edge last of a search, then windows counted after the start-up
  task automatic step_near_done(input int first, input int last, input int expected_rise, input string name);
    int pulses, rose, fell;
    logic previous;
    restart(1'b0, 0.0, name);
    previous = 1'b0;
    pulses = 0;
    rose = -1;
    fell = -1;
    for (int edge_index = 1; edge_index <= SearchCycles + HoldCycles; edge_index++) begin
      @(posedge clk);
      #1;
      if (edge_index == SearchCycles && done !== 1'b1) fail($sformatf("%s: done low on edge %0d", name, edge_index));
      // the start-up window is left out, so only windows after it are counted
      if (edge_index > AcquireFall) count_acquire(edge_index, previous, pulses, rose, fell);
      else previous = acquire;
      step = edge_index >= first - 1 && edge_index < last;
    end
    if (expected_rise < 0 && pulses != 0)
      fail($sformatf("%s: %0d windows from edge %0d, not none", name, pulses, rose));
    if (expected_rise >= 0 && (pulses != 1 || rose != expected_rise || fell - rose != WindowCycles))
      fail($sformatf("%s: %0d windows from edge %0d to %0d, not one from %0d to %0d", name, pulses, rose, fell,
                     expected_rise, expected_rise + WindowCycles));
    step = 1'b0;
    repeat (StepLatency) @(posedge clk);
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

    // step held or pulsed near done; a step seen on edge 189 opens a window with done on edge 191
    foreach (near_done[index])
      step_near_done(near_done[index][0], near_done[index][1], near_done[index][2],
                     $sformatf("step high from edge %0d to %0d", near_done[index][0], near_done[index][1]));

    // a restart while a window is open drops acquire at once
    for (int by_enable = 0; by_enable < 2; by_enable++) begin
      restart(1'b0, 10.0, "window open");
      finish_search(10.0, "window open");
      @(negedge clk);
      step = 1'b1;
      repeat (StepLatency + 3) @(posedge clk);
      #1 if (acquire !== 1'b1) fail("window open: acquire low before the restart");
      search(-10.0, by_enable, $sformatf("%s low in a window", by_enable ? "en" : "rst_n"));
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
