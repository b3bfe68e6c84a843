// Trim search wrapped for ngspice's d_cosim: one input vector, one output vector, and the 1 MHz clock.
`timescale 1ns / 1ps

module sar_cosim (
    input  logic [2:0] digital_in,   // rst_n, start, spike
    output logic [5:0] digital_out   // trim[3:0], mem_rst, done
);

  // BENCH CLOCK
  // The clock runs inside Icarus. d_cosim cannot take back an event when ngspice rejects a time
  // step, and a clock brought in through an adc_bridge then gained or lost edges after some
  // 30 us of simulation; the asynchronous inputs are single edges, which a repeat cannot harm.
  logic clk = 1'b0;
  always #500 clk = ~clk;

  logic [3:0] trim;
  logic       mem_rst;
  logic       done;

  trim_sar sar (
      .clk    (clk),
      .rst_n  (digital_in[2]),
      .start  (digital_in[1]),
      .spike  (digital_in[0]),
      .trim   (trim),
      .mem_rst(mem_rst),
      .done   (done)
  );

  assign digital_out = {trim, mem_rst, done};

endmodule
