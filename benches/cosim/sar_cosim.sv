// SAR control for d_cosim

`timescale 1ns / 1ps

// Split the outputs into ports of at most 32 bits
// The Icarus shim of d_cosim reads one 32-bit word a port and hangs ngspice on a
// wider one. Its vector is the ports in this order, each most significant bit first.
module sar_cosim (
  input  logic [4:0]  din,
  output logic [2:0]  timing,
  output logic [31:0] plates,
  output logic [9:0]  result
);

  sar_control control (
    .clk       (din[4]),
    .rst_n     (din[3]),
    .start     (din[2]),
    .comp_p    (din[1]),
    .comp_n    (din[0]),
    .sleep     (timing[2]),
    .sample    (timing[1]),
    .strobe_en (timing[0]),
    .pa        (plates[31:24]),
    .pb        (plates[23:16]),
    .na        (plates[15:8]),
    .nb        (plates[7:0]),
    .data      (result[9:2]),
    .valid     (result[1]),
    .busy      (result[0])
  );

  // Report each code as it comes out
  // The controller updates data before valid in one block, so data is new here.
  // The line is flushed, because ngspice writes its log to a file.
  always @(posedge result[1]) begin
    $display("conversion: code %0d at %0t ps", result[9:2], $time);
    $fflush;
  end

endmodule
