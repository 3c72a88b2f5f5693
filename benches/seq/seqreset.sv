// Unknown outputs of wake_seq from power-on through the release of por_n
`timescale 1ns / 1ps

module seqreset;

  localparam real PERIOD = 5.0;
  localparam int RAMP_PERIODS = 3;
  localparam int RESET_PERIODS = 4;
  localparam int AFTER_PERIODS = 12;
  localparam real RELEASE_OFFSET = 3.8;  // after a rising edge
  // Inputs change on a 0.1 ns grid and the samples fall between its points.
  localparam real SAMPLE_STEP = 0.1;

  // Left unknown until driven, as the flops are
  logic clk, pd, por_n;
  wire rx_en, drv_en, park, clamp, clk_req;

  wake_seq dut (
      .clk   (clk),
      .pd    (pd),
      .por_n (por_n),
      .rx_en (rx_en),
      .drv_en(drv_en),
      .park  (park),
      .clamp (clamp),
      .clk_req(clk_req)
  );

  // Sampling window
  bit sampling = 1'b0;
  int samples = 0;
  int unknown_rx_en = 0, unknown_drv_en = 0, unknown_park = 0, unknown_clamp = 0, unknown_clk_req = 0;

  initial begin
    wait (sampling);
    #(SAMPLE_STEP / 2);
    while (sampling) begin
      samples++;
      if ($isunknown(rx_en)) unknown_rx_en++;
      if ($isunknown(drv_en)) unknown_drv_en++;
      if ($isunknown(park)) unknown_park++;
      if ($isunknown(clamp)) unknown_clamp++;
      if ($isunknown(clk_req)) unknown_clk_req++;
      #(SAMPLE_STEP);
    end
  end

  task automatic run_clock();
    forever begin
      clk = 1'b0;
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2);
    end
  endtask

  // Cases
  // In the ramp cases every input is unknown while the supply comes up, until the power-on
  // detector pulls por_n low and the clock and PD buffers start driving.
  int ramp, pd_level;

  initial begin
    if (!$value$plusargs("ramp=%d", ramp) || !$value$plusargs("pd=%d", pd_level)) begin
      $display("seqreset: give +ramp=0|1 and +pd=0|1");
      $finish;
    end

    if (ramp) #(RAMP_PERIODS * PERIOD);
    por_n = 1'b0;
    pd = pd_level != 0;
    fork
      run_clock();
    join_none

    #(PERIOD) sampling = 1'b1;
    #((RESET_PERIODS - 1) * PERIOD + PERIOD / 2 + RELEASE_OFFSET) por_n = 1'b1;
    #(AFTER_PERIODS * PERIOD) sampling = 1'b0;

    // Known outputs must show a wake-up with PD low and sleep with PD high. Otherwise the
    // stimulus did not work, and no count is printed.
    if (!$isunknown({rx_en, drv_en, park, clamp, clk_req})
        && {rx_en, drv_en, park, clamp, clk_req} !== (pd_level != 0 ? 5'b00110 : 5'b11001)) begin
      $display("seqreset: rx_en %b drv_en %b park %b clamp %b clk_req %b at the end, PD %0d",
               rx_en, drv_en, park, clamp, clk_req, pd_level);
      $finish;
    end

    $display("seqreset: unknown rx_en %0d, drv_en %0d, park %0d, clamp %0d, clk_req %0d in %0d samples",
             unknown_rx_en, unknown_drv_en, unknown_park, unknown_clamp, unknown_clk_req, samples);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d",
             unknown_rx_en + unknown_drv_en + unknown_park + unknown_clamp + unknown_clk_req);
    $finish;
  end

endmodule
