`timescale 1ns / 1ps

package reset_tally;
  int unknown_outputs = 0;
  int counts          = 0;
  int finished        = 0;

  // STATES BEFORE THE RESET
  localparam int POWER_UP = 0;
  localparam int IDLE     = 1;
  localparam int SEARCH   = 2;
  localparam int ROUNDING = 3;
  localparam int DONE     = 4;

  // INPUTS DURING THE RESET
  localparam int UNKNOWN   = 0;
  localparam int FLOATING  = 1;
  localparam int HELD_HIGH = 2;
  localparam int HELD_LOW  = 3;
  localparam int RUNNING   = 4;
endpackage

module reset_case import reset_tally::*; #(
    parameter int STATE  = IDLE,
    parameter int INPUTS = UNKNOWN
);

  logic       clk, rst_n, cal, early;
  logic [4:0] code;
  logic       half, done;
  string      label;

  trim_sar dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cal  (cal),
      .early(early),
      .code (code),
      .half (half),
      .done (done)
  );

  task automatic clock(input logic decision);
    early = decision;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  task automatic count(input string when);
    logic [6:0] outputs;
    outputs = {code, half, done};
    counts = counts + 1;
    for (int i = 0; i < 7; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs = unknown_outputs + 1;
    end
    if ($isunknown(outputs)) $display("unknown: %s, %s: code %b half %b done %b", label, when, code, half, done);
  endtask

  // Every input but rst_n takes the same value, and the clock is pulsed through it twice.
  task automatic drive_inputs(input logic value, input bit pulse);
    cal   = value;
    early = value;
    clk   = value;
    if (pulse) begin
      repeat (2) begin
        #3 clk = 1'b0;
        #3 clk = value;
      end
    end
  endtask

  initial begin
    case (STATE)
      POWER_UP: label = "from power-up";
      IDLE:     label = "from idle";
      SEARCH:   label = "from the middle of a search";
      ROUNDING: label = "from the rounding trial";
      default:  label = "from done";
    endcase
    case (INPUTS)
      UNKNOWN:   label = {label, " with inputs unknown"};
      FLOATING:  label = {label, " with inputs floating"};
      HELD_HIGH: label = {label, " with inputs held high"};
      HELD_LOW:  label = {label, " with inputs held low"};
      default:   label = {label, " with the clock running and early unknown"};
    endcase

    // REACH THE STATE
    // cal is sampled, a search starts at code 10000, then early, late, early, late, early and a late rounding trial
    // give 01011.
    if (STATE != POWER_UP) begin
      {clk, cal, early} = 3'b000;
      rst_n = 1'b0;
      clock(1'b0);
      rst_n = 1'b1;
      #10;
      if (STATE != IDLE) begin
        cal = 1'b1;
        clock(1'b0);
        clock(1'b0);
        cal = 1'b0;
        clock(1'b1);
        clock(1'b0);
        clock(1'b1);
        if (STATE != SEARCH) begin
          clock(1'b0);
          clock(1'b1);
        end
        if (STATE == DONE) clock(1'b0);
      end
      case (STATE)
        IDLE:     if (code !== 5'b10000 || done !== 1'b0) $fatal(1, "%s: idle state not reached", label);
        SEARCH:   if (code !== 5'b01010 || done !== 1'b0) $fatal(1, "%s: search state not reached", label);
        ROUNDING: if (code !== 5'b01010 || half !== 1'b1) $fatal(1, "%s: rounding state not reached", label);
        DONE:     if (code !== 5'b01011 || done !== 1'b1) $fatal(1, "%s: done state not reached", label);
        default:  ;
      endcase
    end
    #10;

    // RESET
    rst_n = 1'b0;
    case (INPUTS)
      UNKNOWN:   drive_inputs(1'bx, 1'b1);
      FLOATING:  drive_inputs(1'bz, 1'b1);
      HELD_HIGH: drive_inputs(1'b1, 1'b0);
      HELD_LOW:  drive_inputs(1'b0, 1'b0);
      default: begin
        drive_inputs(1'b1, 1'b1);
        early = 1'bx;
        repeat (2) begin
          #3 clk = 1'b0;
          #3 clk = 1'b1;
        end
      end
    endcase
    #5 count("during the reset");
    rst_n = 1'b1;
    #5 count("after the release");
    finished = finished + 1;
  end

endmodule

module sar_reset;

  import reset_tally::*;

  localparam int STATES = 5;
  localparam int INPUT_SETS = 5;

  for (genvar s = 0; s < STATES; s++) begin : state
    for (genvar i = 0; i < INPUT_SETS; i++) begin : inputs
      reset_case #(
          .STATE (s),
          .INPUTS(i)
      ) run ();
    end
  end

  initial begin
    #1000;
    if (finished != STATES * INPUT_SETS) $fatal(1, "%0d of %0d reset cases finished", finished, STATES * INPUT_SETS);
    $display("cases = %0d", finished);
    $display("counts = %0d", counts);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
