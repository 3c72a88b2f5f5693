// Wake-up and sleep-entry sequencer of the Placo amplifier.
// A falling PD requests the clock and opens the clock gate, and after a two-flop synchroniser
// the sequencer releases the receivers, powers the driver chains two cycles later and releases
// the gate clamps with the driver data path two cycles after that. A rising PD parks both
// branches at once through an asynchronously set flop, which is held until the clamps have
// asserted three cycles later, so a short PD pulse still completes the whole entry. The clock
// request falls one cycle after the clamps.
`timescale 1ns / 1ps

module wake_seq (
    input  logic clk,
    input  logic pd,
    input  logic por_n,
    output logic rx_en,
    output logic drv_en,
    output logic park,
    output logic clamp,
    output logic clk_req
);

  typedef enum logic [2:0] {
    SLEEP,
    RX_ON,
    RX_WAIT,
    DRV_ON,
    DRV_WAIT,
    RUN,
    CLAMPED
  } state_t;

  state_t state;
  logic   awake, gated_clk;
  logic   pd_meta, pd_sync;
  logic   park_set, park_meta, park_sync;
  logic   wake_start, entry_start;

  // Clock request and gate
  // pd_ctl passes the clock into the macro only while clk_req is high, so in sleep not even
  // the clock gate's own clock pin toggles. The request rises with PD falling, without a
  // clock, and falls from the awake flop at the end of the entry, so no state decode can
  // glitch it. The kit's gate latches it while clk is low.
  assign clk_req = awake | ~pd;

  sg13g2_lgcp_1 clock_gate (
      .CLK (clk),
      .GATE(clk_req),
      .GCLK(gated_clk)
  );

  // PD synchroniser
  // It is preset while PD is high. A short low PD pulse in sleep would otherwise leave a 0 in
  // it when the gate closes, and the next wake-up would start one or two edges early.
  assign park_set   = pd | ~por_n;
  assign wake_start = (state == SLEEP) & ~pd_sync;

  always_ff @(posedge gated_clk or posedge park_set) begin
    if (park_set) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end
  end

  // Park latch
  always_ff @(posedge gated_clk or posedge park_set) begin
    if (park_set) park <= 1'b1;
    else if (wake_start) park <= 1'b0;
  end

  // The synchroniser is cleared with the latch, so a stale copy never starts an entry.
  always_ff @(posedge gated_clk or negedge por_n) begin
    if (!por_n) begin
      park_meta <= 1'b1;
      park_sync <= 1'b1;
    end else if (wake_start) begin
      park_meta <= 1'b0;
      park_sync <= 1'b0;
    end else begin
      park_meta <= park;
      park_sync <= park_meta;
    end
  end

  assign entry_start = park_sync & (state != SLEEP) & (state != CLAMPED);

  // Awake flag
  // It follows the state on the falling edge, so the clock request only falls while the clock
  // is low and the last pulse of an entry keeps its full width.
  always_ff @(negedge gated_clk or negedge por_n) begin
    if (!por_n) awake <= 1'b0;
    else awake <= state != SLEEP;
  end

  // Sequence
  always_ff @(posedge gated_clk or negedge por_n) begin
    if (!por_n) begin
      state  <= SLEEP;
      rx_en  <= 1'b0;
      drv_en <= 1'b0;
      clamp  <= 1'b1;
    end else if (entry_start) begin
      state <= CLAMPED;
      clamp <= 1'b1;
    end else begin
      case (state)
        SLEEP: begin
          if (wake_start) begin
            state <= RX_ON;
            rx_en <= 1'b1;
          end
        end
        RX_ON:   state <= RX_WAIT;
        RX_WAIT: begin
          state  <= DRV_ON;
          drv_en <= 1'b1;
        end
        DRV_ON:   state <= DRV_WAIT;
        DRV_WAIT: begin
          state <= RUN;
          clamp <= 1'b0;
        end
        RUN: ;
        CLAMPED: begin
          state  <= SLEEP;
          rx_en  <= 1'b0;
          drv_en <= 1'b0;
        end
        default: begin
          state  <= SLEEP;
          rx_en  <= 1'b0;
          drv_en <= 1'b0;
          clamp  <= 1'b1;
        end
      endcase
    end
  end

endmodule
