// Vector ports for d_cosim. Its first node is the vector's left bit, so the
// deck lists the nodes in the order of these indices.
`timescale 1ns / 1ps

module wake_seq_cosim (
    input  logic [0:2] inputs,  // clk, pd, por_n
    output logic [0:4] outputs  // rx_en, drv_en, park, clamp, clk_req
);

  wake_seq sequencer (
      .clk   (inputs[0]),
      .pd    (inputs[1]),
      .por_n (inputs[2]),
      .rx_en (outputs[0]),
      .drv_en(outputs[1]),
      .park  (outputs[2]),
      .clamp (outputs[3]),
      .clk_req(outputs[4])
  );

endmodule
