// Vector ports for d_cosim. Its first node is the vector's left bit, so the
// deck lists the nodes in the order of these indices.
`timescale 1ns / 1ps

module wake_seq_cosim (
    input  logic [0:3] inputs,  // clk, pd, por_n, mode
    output logic [0:6] outputs  // rx_en1, rx_en2, drv_en, park1, park2, clamp, clk_req
);

  wake_seq sequencer (
      .clk    (inputs[0]),
      .pd     (inputs[1]),
      .por_n  (inputs[2]),
      .mode   (inputs[3]),
      .rx_en1 (outputs[0]),
      .rx_en2 (outputs[1]),
      .drv_en (outputs[2]),
      .park1  (outputs[3]),
      .park2  (outputs[4]),
      .clamp  (outputs[5]),
      .clk_req(outputs[6])
  );

endmodule
