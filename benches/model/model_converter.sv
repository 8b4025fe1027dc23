// Model converter

`timescale 1ns / 1ps

// Controller, strobe gate and core model, wired as in the converter bench
module model_converter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  real        vinp,
  input  real        vinn,
  output logic [7:0] data,
  output logic       valid,
  output logic       busy
);

  localparam real VDDA = 1.2;
  localparam real VREF = 1.0;

  logic       comp_p;
  logic       comp_n;
  logic       sample;
  logic       strobe_en;
  logic       strobe;
  logic       sleep;
  logic       enable_latched = 1'b0;
  logic [7:0] pa, pb, na, nb;

  sar_control control (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .comp_p    (comp_p),
    .comp_n    (comp_n),
    .sample    (sample),
    .strobe_en (strobe_en),
    .pa        (pa),
    .pb        (pb),
    .na        (na),
    .nb        (nb),
    .data      (data),
    .valid     (valid),
    .sleep     (sleep),
    .busy      (busy)
  );

  arecto_model core (
    .vdda   (VDDA),
    .vss    (0.0),
    .vref   (VREF),
    .vinp   (vinp),
    .vinn   (vinn),
    .sample (sample),
    .strobe (strobe),
    .sleep  (sleep),
    .pa     (pa),
    .nb     (nb),
    .pb     (pb),
    .na     (na),
    .comp_p (comp_p),
    .comp_n (comp_n)
  );

  // Gate the strobe as the kit clock gate does
  always @(posedge clk or strobe_en)
    if (clk)
      enable_latched = strobe_en;

  assign strobe = ~clk & enable_latched;

endmodule
