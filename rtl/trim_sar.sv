// Successive-approximation search of the neuron's 4-bit trim code, one 5-clock frame per bit.
`timescale 1ns / 1ps

module trim_sar #(
    // The slowest power-on hold seen lets go 35 us after the start of a 10 us supply ramp, in
    // the trim bench at ss, whose reference sink first charges its own 400 fF of decoupling from
    // 10 nA; 30 us in the power-up bench at ss_cold. 5 clocks more cover the timer's spread in
    // mismatch.
    parameter int WAIT_CYCLES = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       spike,
    output logic [3:0] trim,
    output logic       mem_rst,
    output logic       done
);

  // POWER-ON WAIT
  // The neuron's power-on hold keeps the membrane at zero for some time after the supply is
  // valid. A frame inside it never fires and would keep every bit, so the first frame waits
  // until WAIT_CYCLES clocks have passed since rst_n was released. A start that comes earlier
  // is kept pending, and the membrane is held at zero while it waits.
  localparam int WaitWidth = $clog2(WAIT_CYCLES + 1);

  logic [WaitWidth-1:0] wait_count;
  logic                 wait_over;

  assign wait_over = (wait_count == WaitWidth'(WAIT_CYCLES));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) wait_count <= '0;
    else if (!wait_over) wait_count <= wait_count + 1'b1;
  end

  // FIRING FLAG
  // Set by the spike itself, which is asynchronous to clk; cleared while the membrane is held.
  logic fired_flag;

  always_ff @(posedge spike or posedge mem_rst) begin
    if (mem_rst) fired_flag <= 1'b0;
    else fired_flag <= 1'b1;
  end

  logic fired_meta, fired_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fired_meta <= 1'b0;
      fired_sync <= 1'b0;
    end else begin
      fired_meta <= fired_flag;
      fired_sync <= fired_meta;
    end
  end

  // START REQUEST
  logic running;
  logic [2:0] phase;
  logic [1:0] bit_index;
  logic start_seen, start_pending;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_seen    <= 1'b0;
      start_pending <= 1'b0;
    end else begin
      start_seen <= start;
      if (start && !start_seen) start_pending <= 1'b1;
      else if (running) start_pending <= 1'b0;
    end
  end

  // SEARCH
  // Phase 0 holds the membrane and applies the code, phase 1 releases it, phase 3 samples the
  // flag (2 us after the release at 1 MHz) and phase 4 moves it through the second flop. The
  // decision is taken at the next phase 0, from the flag as sampled at phase 3.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running   <= 1'b0;
      phase     <= '0;
      bit_index <= '0;
      trim      <= 4'b1000;
      mem_rst   <= 1'b0;
      done      <= 1'b0;
    end else if (!running) begin
      if (start_pending && wait_over) begin
        running   <= 1'b1;
        phase     <= 3'd1;
        bit_index <= 2'd3;
        trim      <= 4'b1000;
        mem_rst   <= 1'b1;
        done      <= 1'b0;
      end else if (start_pending) begin
        mem_rst <= 1'b1;
      end
    end else begin
      case (phase)
        3'd0: begin
          if (fired_sync) trim[bit_index] <= 1'b0;
          if (bit_index == 2'd0) begin
            running <= 1'b0;
            mem_rst <= 1'b0;
            done    <= 1'b1;
          end else begin
            trim[bit_index-1'b1] <= 1'b1;
            bit_index            <= bit_index - 1'b1;
            mem_rst              <= 1'b1;
            phase                <= 3'd1;
          end
        end
        3'd1: begin
          mem_rst <= 1'b0;
          phase   <= 3'd2;
        end
        3'd4: phase <= 3'd0;
        default: phase <= phase + 1'b1;
      endcase
    end
  end

endmodule
