module cal_sar #(
    parameter int SettleCycles = 128,
    parameter int DwellCycles = 8,
    parameter int LeadCycles = 30,
    parameter int WindowCycles = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       q,
    input  logic       step,
    output logic [5:0] trim,
    output logic       done,
    output logic       strobe,
    output logic       acquire
);

  typedef enum logic [2:0] {
    Settle,
    Dwell,
    Decide,
    Finish,
    Hold
  } state_t;

  localparam logic [5:0] MidCode = 6'd32;
  localparam int WindowBits = $clog2(WindowCycles + 1);

  state_t state;
  logic [7:0] count;
  logic [2:0] position;
  logic [1:0] release_sync;
  logic arm, run;
  logic [2:0] step_sync;
  logic [WindowBits-1:0] window;
  logic trigger;

  // reset and en both force the search back to its start
  assign arm = rst_n & en;

  always_ff @(posedge clk or negedge arm)
    if (!arm) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      state <= Settle;
      count <= '0;
      position <= 3'd5;
      trim <= MidCode;
      done <= 1'b0;
      strobe <= 1'b0;
    end else begin
      case (state)
        Settle:
          if (count == 8'(SettleCycles - 1)) begin
            state <= Dwell;
            count <= '0;
            trim <= MidCode;
          end else count <= count + 1'b1;

        Dwell:
          if (count == 8'(DwellCycles)) begin
            state <= Decide;
            strobe <= 1'b1;
          end else count <= count + 1'b1;

        // q high means the output still sits above zero, so the trial bit is cleared
        Decide: begin
          strobe <= 1'b0;
          count <= '0;
          if (q) trim[position] <= 1'b0;
          if (position == 3'd0) state <= Finish;
          else begin
            state <= Dwell;
            position <= position - 1'b1;
            trim[position-1'b1] <= 1'b1;
          end
        end

        Finish: begin
          done <= 1'b1;
          state <= Hold;
        end

        default: state <= Hold;
      endcase
    end

  // acquisition window
  // a step already high when done rises opens a window with done, because its rising edge came during the search
  assign trigger = done ? step_sync[1] && !step_sync[2] : state == Finish && step_sync[1];

  // count trails the edge number by three, so acquire falls on edge SettleCycles - LeadCycles + 1,
  // LeadCycles + 1 edges before the first trial code is set
  localparam logic [7:0] WaitLast = 8'(SettleCycles - LeadCycles - 2);

  // a window closes on time whatever step does, and an edge inside it opens nothing
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      step_sync <= '0;
      window <= '0;
      acquire <= 1'b0;
    end else begin
      step_sync <= {step_sync[1:0], step};
      if (window != '0) window <= window - 1'b1;
      else if (trigger) window <= WindowBits'(WindowCycles);

      if (state == Settle) acquire <= count < WaitLast;
      else acquire <= window > 1 || (window == '0 && trigger);
    end

endmodule
