// ---------------------------------------------------------------------------
// sequencer_cosim.sv  Sequencer views for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// One input and one output vector, because d_cosim maps ports by position.
// The deck lists each vector MSB first.
// inputs  {cmp, exc, pd, clk}
// outputs {cmp_clk, valid, strobe, code[3:0], irst, dac_dir, dac_on, ph1, chop, swap, rst}
module sequencer_cosim (
  input  logic [3:0]  inputs,
  output logic [13:0] outputs
);

  sequencer core (
    .clk     (inputs[0]),
    .pd      (inputs[1]),
    .exc     (inputs[2]),
    .cmp     (inputs[3]),
    .rst     (outputs[0]),
    .swap    (outputs[1]),
    .chop    (outputs[2]),
    .ph1     (outputs[3]),
    .dac_on  (outputs[4]),
    .dac_dir (outputs[5]),
    .irst    (outputs[6]),
    .code    (outputs[10:7]),
    .strobe  (outputs[11]),
    .valid   (outputs[12]),
    .cmp_clk (outputs[13])
  );

endmodule

// Two sequencers in one instance, for benches with two whole circuits.
module sequencer_cosim_pair (
  input  logic [7:0]  inputs,
  output logic [27:0] outputs
);

  sequencer_cosim first  (.inputs(inputs[3:0]), .outputs(outputs[13:0]));
  sequencer_cosim second (.inputs(inputs[7:4]), .outputs(outputs[27:14]));

endmodule
