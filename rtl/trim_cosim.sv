`timescale 1ns / 1ps

module trim_cosim #(
  parameter logic [6:0] START_CODE = 7'd64
) (
  input  logic [3:0]  inputs,
  output logic [10:0] outputs
);

  // One input and one output vector, because vlnggen reorders the ports of the
  // model that it builds. d_cosim lists each port most significant bit first.
  //
  // | inputs  | bits |    | outputs | bits |
  // |---------|------|----|---------|------|
  // | clock   | 0    |    | trim    | 6:0  |
  // | reset_n | 1    |    | fast    | 7    |
  // | start   | 2    |    | busy    | 8    |
  // | early   | 3    |    | done    | 9    |
  // |         |      |    | fail    | 10   |
  trim_calibration #(.START_CODE(START_CODE)) calibration (
    .clock     (inputs[0]),
    .reset_n   (inputs[1]),
    .start     (inputs[2]),
    .load      (1'b0),
    .load_trim (7'd0),
    .early     (inputs[3]),
    .trim      (outputs[6:0]),
    .fast      (outputs[7]),
    .busy      (outputs[8]),
    .done      (outputs[9]),
    .fail      (outputs[10])
  );

endmodule
