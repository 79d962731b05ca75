// ---------------------------------------------------------------------------
// sequencer_cosim.sv  Sequencer views for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// One input and one output vector, because d_cosim maps ports by position.
// The deck lists each vector MSB first.
// inputs  {cmp, exc, pd, clk}
// outputs {dith_on_b, dith_b[2:0], dith_on_a, dith_a[2:0],
//          cmp_clk, valid, strobe, code[3:0], irst, dac_dir, dac_on, ph1, chop, swap, rst}
module sequencer_cosim (
  input  logic [3:0]  inputs,
  output logic [21:0] outputs
);

  sequencer core (
    .clk       (inputs[0]),
    .pd        (inputs[1]),
    .exc       (inputs[2]),
    .cmp       (inputs[3]),
    .rst       (outputs[0]),
    .swap      (outputs[1]),
    .chop      (outputs[2]),
    .ph1       (outputs[3]),
    .dac_on    (outputs[4]),
    .dac_dir   (outputs[5]),
    .irst      (outputs[6]),
    .code      (outputs[10:7]),
    .strobe    (outputs[11]),
    .valid     (outputs[12]),
    .cmp_clk   (outputs[13]),
    .dith_a    (outputs[16:14]),
    .dith_on_a (outputs[17]),
    .dith_b    (outputs[20:18]),
    .dith_on_b (outputs[21])
  );

endmodule
