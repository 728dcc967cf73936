// Successive-approximation search of the delay-line trim code, one trial per trigger period.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       early,
    output logic [4:0] code,
    output logic       half,
    output logic       done
);

  logic       busy;
  logic       cal_sync;
  logic       cal_last;
  logic [2:0] trial;  // 4 to 0 for the bits, 7 for the rounding trial

  // CAL SAMPLING
  // cal is asynchronous to the window's end. It is sampled once here, so that every register of the search below
  // starts from the same value and a sample caught in its setup window has a whole period to settle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cal_sync <= 1'b0;
    else cal_sync <= cal;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= 5'b10000;
      half     <= 1'b0;
      done     <= 1'b0;
      busy     <= 1'b0;
      trial    <= 3'd4;
      cal_last <= 1'b0;
    end else if (cal_sync && !cal_last && !busy) begin
      code     <= 5'b10000;
      half     <= 1'b0;
      done     <= 1'b0;
      busy     <= 1'b1;
      trial    <= 3'd4;
      cal_last <= 1'b1;
    end else if (busy) begin
      cal_last <= cal_sync;
      if (trial == 3'd7) begin
        // A late gate at code plus half a step means the next code is nearer.
        if (!early && code != 5'd31) code <= code + 5'd1;
        half <= 1'b0;
        done <= 1'b1;
        busy <= 1'b0;
      end else begin
        // More code means less delay, so a bit stays if the gate was late.
        if (early) code[trial] <= 1'b0;
        if (trial == 3'd0) begin
          half     <= 1'b1;
          trial <= 3'd7;
        end else begin
          code[trial-1] <= 1'b1;
          trial <= trial - 3'd1;
        end
      end
    end else begin
      cal_last <= cal_sync;
    end
  end

endmodule
