// Unknown outputs of wake_seq from power-on through the release of por_n
`timescale 1ns / 1ps

module seqreset;

  localparam real PERIOD = 5.0;
  localparam int RAMP_PERIODS = 3;
  localparam int RESET_PERIODS = 4;
  localparam int AWAKE_PERIODS = 12;
  localparam int AFTER_PERIODS = 12;
  localparam real RELEASE_OFFSET = 3.8;  // after a rising edge
  // Inputs change on a 0.1 ns grid and the samples fall between its points.
  localparam real SAMPLE_STEP = 0.1;

  // Left unknown until driven, as the flops are
  logic clk, pd, por_n, mode;
  wire rx_en2, rx_en1, drv_en, park2, park1, clamp, clk_req;

  wake_seq dut (
      .clk    (clk),
      .pd     (pd),
      .por_n  (por_n),
      .mode   (mode),
      .rx_en2 (rx_en2),
      .rx_en1 (rx_en1),
      .drv_en (drv_en),
      .park2  (park2),
      .park1  (park1),
      .clamp  (clamp),
      .clk_req(clk_req)
  );

  // Sampling window
  bit sampling = 1'b0;
  int samples = 0;
  int unknown_rx_en2 = 0, unknown_rx_en1 = 0, unknown_drv_en = 0, unknown_park2 = 0;
  int unknown_park1 = 0, unknown_clamp = 0, unknown_clk_req = 0;

  initial begin
    wait (sampling);
    #(SAMPLE_STEP / 2);
    while (sampling) begin
      samples++;
      if ($isunknown(rx_en2)) unknown_rx_en2++;
      if ($isunknown(rx_en1)) unknown_rx_en1++;
      if ($isunknown(drv_en)) unknown_drv_en++;
      if ($isunknown(park2)) unknown_park2++;
      if ($isunknown(park1)) unknown_park1++;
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

  task automatic after_edges(input int edges);
    repeat (edges) @(posedge clk);
    #(RELEASE_OFFSET);
  endtask

  // MODE level from a plusarg, x for never driven
  function automatic logic mode_level(input string text);
    return text == "1" ? 1'b1 : text == "0" ? 1'b0 : 1'bx;
  endfunction

  // Cases
  // In the ramp cases every input is unknown while the supply comes up, until the power-on
  // detector pulls por_n low and the clock and PD buffers start driving. MODE takes its first
  // level with por_n low and its second halfway through the reset. In the awake cases the
  // sequencer is first released and woken in single-branch mode, and the reset comes in run.
  int ramp, pd_level, awake;
  string mode_first, mode_second;
  logic [6:0] outputs, expected;

  initial begin
    if (!$value$plusargs("ramp=%d", ramp) || !$value$plusargs("pd=%d", pd_level)
        || !$value$plusargs("mode_first=%s", mode_first)
        || !$value$plusargs("mode_second=%s", mode_second)
        || !$value$plusargs("awake=%d", awake)) begin
      $display("seqreset: give +ramp=0|1 +pd=0|1 +mode_first=0|1|x +mode_second=0|1|x +awake=0|1");
      $finish;
    end

    if (ramp) #(RAMP_PERIODS * PERIOD);
    por_n = 1'b0;
    pd = awake ? 1'b0 : pd_level != 0;
    mode = awake ? 1'b1 : mode_level(mode_first);
    fork
      run_clock();
    join_none

    #(PERIOD) sampling = 1'b1;
    if (awake) begin
      after_edges(RESET_PERIODS);
      por_n = 1'b1;
      after_edges(AWAKE_PERIODS);
      if ({rx_en2, rx_en1, park2, park1, clamp} !== 5'b10010) begin
        $display("seqreset: rx_en %b%b park %b%b clamp %b before the reset, not running single",
                 rx_en2, rx_en1, park2, park1, clamp);
        $finish;
      end
      por_n = 1'b0;
      pd = pd_level != 0;
      mode = mode_level(mode_first);
    end
    after_edges(RESET_PERIODS / 2);
    mode = mode_level(mode_second);
    after_edges(RESET_PERIODS / 2);
    por_n = 1'b1;
    #(AFTER_PERIODS * PERIOD) sampling = 1'b0;

    // Known outputs must show a wake-up in the selected mode with PD low and sleep with PD
    // high. Otherwise the stimulus did not work, and no count is printed.
    outputs = {rx_en2, rx_en1, drv_en, park2, park1, clamp, clk_req};
    if (pd_level != 0) expected = 7'b0001110;
    else if (mode === 1'b1) expected = 7'b1010101;
    else expected = 7'b1110001;
    if (!$isunknown(outputs) && outputs !== expected) begin
      $display("seqreset: outputs %b at the end, expected %b with PD %0d and MODE %b", outputs,
               expected, pd_level, mode);
      $finish;
    end

    $display({"seqreset: unknown rx_en2 %0d, rx_en1 %0d, drv_en %0d, park2 %0d, park1 %0d, ",
              "clamp %0d, clk_req %0d in %0d samples"},
             unknown_rx_en2, unknown_rx_en1, unknown_drv_en, unknown_park2, unknown_park1,
             unknown_clamp, unknown_clk_req, samples);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_rx_en2 + unknown_rx_en1 + unknown_drv_en
             + unknown_park2 + unknown_park1 + unknown_clamp + unknown_clk_req);
    $finish;
  end

endmodule
