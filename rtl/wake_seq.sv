// Wake-up and sleep-entry sequencer of the Placo amplifier.
// A falling PD requests the clock and opens the clock gate, and after a two-flop synchroniser
// the sequencer releases the receivers, powers the driver chains two cycles later and releases
// the gate clamps with the driver data path two cycles after that. MODE passes a synchroniser of
// its own and is taken at the first step of the wake-up: in single-branch mode (MODE high)
// branch 1 keeps its receiver off and stays parked until the next sleep. A rising PD parks both
// branches at once through asynchronously set flops, held until the clamps have asserted three
// cycles later, so a short PD pulse still completes the whole entry.
`timescale 1ns / 1ps

module wake_seq (
    input  logic clk,
    input  logic pd,
    input  logic por_n,
    input  logic mode,
    output logic rx_en1,
    output logic rx_en2,
    output logic drv_en,
    output logic park1,
    output logic park2,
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
  logic   mode_meta, mode_sync;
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

  // MODE synchroniser
  // It is not preset like PD's, because the wake-up reads it only after PD has been low for
  // two edges of the running clock, which flush whatever it held through the sleep.
  always_ff @(posedge gated_clk or negedge por_n) begin
    if (!por_n) begin
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
    end else begin
      mode_meta <= mode;
      mode_sync <= mode_meta;
    end
  end

  // Park latches
  // Branch 1 is released only when the wake-up starts in outphasing mode.
  always_ff @(posedge gated_clk or posedge park_set) begin
    if (park_set) begin
      park1 <= 1'b1;
      park2 <= 1'b1;
    end else if (wake_start) begin
      park1 <= mode_sync;
      park2 <= 1'b0;
    end
  end

  // This synchroniser follows branch 2's latch and is cleared with it, so a stale copy never
  // starts an entry.
  always_ff @(posedge gated_clk or negedge por_n) begin
    if (!por_n) begin
      park_meta <= 1'b1;
      park_sync <= 1'b1;
    end else if (wake_start) begin
      park_meta <= 1'b0;
      park_sync <= 1'b0;
    end else begin
      park_meta <= park2;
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
  // Every output but clk_req is a flop of its own, so no decode in the gate netlist can glitch
  // a branch's PARK or RXEN. scripts/seq_spice.py refuses a netlist where one is not.
  always_ff @(posedge gated_clk or negedge por_n) begin
    if (!por_n) begin
      state  <= SLEEP;
      rx_en1 <= 1'b0;
      rx_en2 <= 1'b0;
      drv_en <= 1'b0;
      clamp  <= 1'b1;
    end else if (entry_start) begin
      state <= CLAMPED;
      clamp <= 1'b1;
    end else begin
      case (state)
        SLEEP: begin
          if (wake_start) begin
            state  <= RX_ON;
            rx_en1 <= !mode_sync;
            rx_en2 <= 1'b1;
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
          rx_en1 <= 1'b0;
          rx_en2 <= 1'b0;
          drv_en <= 1'b0;
        end
        default: begin
          state  <= SLEEP;
          rx_en1 <= 1'b0;
          rx_en2 <= 1'b0;
          drv_en <= 1'b0;
          clamp  <= 1'b1;
        end
      endcase
    end
  end

endmodule
