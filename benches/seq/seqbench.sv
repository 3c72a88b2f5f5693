// Self-checking testbench of wake_seq around a cycle-based reference model
`timescale 1ns / 1ps

module seqbench;

  localparam real PERIOD = 5.0;
  localparam real CHECK_DELAY = 0.05;
  // PD, MODE and por_n only change on a 0.1 ns grid and at least GUARD from a rising clock
  // edge, so the testbench knows which edge samples a change first and never samples on a
  // change. On silicon a change inside the window may be taken by either edge. Some MODE
  // changes are put there on purpose, and the model then accepts either mode.
  localparam real GUARD = 0.25;
  localparam real MAX_TIME = 200000.0;
  localparam int DETAIL_LIMIT = 30;
  localparam int RANDOM_CHANGES = 600;

  logic clk = 1'b0;
  logic pd, por_n, mode;
  wire  rx_en2, rx_en1, drv_en, park2, park1, clamp, clk_req;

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

  // Clock
  realtime last_rise = -100.0;

  initial forever begin
    #(PERIOD / 2) last_rise = $realtime;
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // Checks and their counts
  localparam int MODEL_RX_EN1 = 0, MODEL_RX_EN2 = 1, MODEL_DRV_EN = 2, MODEL_CLAMP = 3,
      MODEL_PARK1 = 4, MODEL_PARK2 = 5, MODEL_GATE = 6, PARK_AT_ONCE = 7, RESET_AT_ONCE = 8,
      ORDER = 9, CLAMP_RELEASE = 10, CLAMP_AFTER_PARK = 11, ENTRY_BEFORE_WAKE = 12,
      WAKE_LATENCY = 13, BRANCH1_MODE = 14, EDGE_ONLY = 15, KNOWN_OUTPUTS = 16, STIMULUS = 17,
      CLOCK_REQUEST = 18, CHECKS = 19;

  int evaluated[CHECKS];
  int failed[CHECKS];
  int shown = 0;

  function automatic string check_label(input int id);
    case (id)
      MODEL_RX_EN1:      return "model rx_en2";
      MODEL_RX_EN2:      return "model rx_en1";
      MODEL_DRV_EN:      return "model drv_en";
      MODEL_CLAMP:       return "model clamp";
      MODEL_PARK1:       return "model park2";
      MODEL_PARK2:       return "model park1";
      MODEL_GATE:        return "model clock gate";
      PARK_AT_ONCE:      return "park at once";
      RESET_AT_ONCE:     return "reset at once";
      ORDER:             return "wake order";
      CLAMP_RELEASE:     return "clamp release edge";
      CLAMP_AFTER_PARK:  return "clamps after park";
      ENTRY_BEFORE_WAKE: return "entry before wake";
      WAKE_LATENCY:      return "wake latency";
      BRANCH1_MODE:      return "branch 1 mode";
      EDGE_ONLY:         return "changes on edges";
      KNOWN_OUTPUTS:     return "known outputs";
      STIMULUS:          return "stimulus timing";
      CLOCK_REQUEST:     return "clock request";
      default:           return "?";
    endcase
  endfunction

  // Scenario groups
  localparam int GROUPS = 15;
  string group_names[GROUPS];
  int group_failures[GROUPS];
  int group = 0;

  function automatic void check(input int id, input bit ok, input string what);
    evaluated[id]++;
    if (!ok) begin
      failed[id]++;
      group_failures[group]++;
      // the first failure of every check is shown, whatever the limit
      if (shown < DETAIL_LIMIT || failed[id] == 1) begin
        $display("  FAIL %0.2f ns [%s] %s: %s", $realtime, group_names[group], check_label(id),
                 what);
        shown++;
      end
    end
  endfunction

  // Coverage bins, filled from the model's state when PD, MODE or por_n changes
  localparam int RISE_BEFORE_EDGE = 0, RISE_SYNC = 1, RISE_WAKE = 3, RISE_RUN = 7,
      FALL_ENTRY = 8, HIGH_PULSE = 12, LOW_PULSE = 17, POR_RELEASE_HIGH = 25,
      POR_RELEASE_LOW = 26, POR_IN_RUN = 27, POR_IN_WAKE = 28, MODE_IN_STATE = 29,
      MODE_AT_SAMPLE = 43, SINGLE_WAKE = 44, TO_SINGLE = 45, TO_OUTPHASING = 46,
      SINGLE_RISE_WAKE = 47, POR_IN_SINGLE = 48, POR_RELEASE_MODE_HIGH = 49, MODE_IN_RESET = 50,
      BINS = 51;

  int hits[BINS];

  localparam int STATES = 7;

  function automatic string state_name(input int state);
    case (state)
      0: return "SLEEP";
      1: return "RX_ON";
      2: return "RX_WAIT";
      3: return "DRV_ON";
      4: return "DRV_WAIT";
      5: return "RUN";
      default: return "CLAMPED";
    endcase
  endfunction

  function automatic string bin_label(input int bin);
    if (bin == RISE_BEFORE_EDGE) return "PD rise before the first edge of a wake-up";
    if (bin < RISE_WAKE)
      return $sformatf("PD rise after synchroniser edge %0d", bin - RISE_SYNC + 1);
    if (bin < RISE_RUN) return $sformatf("PD rise at wake step %0d", bin - RISE_WAKE);
    if (bin == RISE_RUN) return "PD rise in run";
    if (bin < HIGH_PULSE) return $sformatf("PD fall at entry step %0d", bin - FALL_ENTRY);
    if (bin < LOW_PULSE)
      return $sformatf("high PD pulse of %0d periods in run", bin - HIGH_PULSE + 1);
    if (bin < POR_RELEASE_HIGH)
      return $sformatf("low PD pulse of %0d periods in sleep", bin - LOW_PULSE + 1);
    if (bin == POR_RELEASE_HIGH) return "por_n release with PD high";
    if (bin == POR_RELEASE_LOW) return "por_n release with PD low";
    if (bin == POR_IN_RUN) return "por_n low in run";
    if (bin == POR_IN_WAKE) return "por_n low during wake-up";
    if (bin < MODE_AT_SAMPLE)
      return $sformatf("MODE %s in %s", (bin - MODE_IN_STATE) % 2 ? "rise" : "fall",
                       state_name((bin - MODE_IN_STATE) / 2));
    if (bin == MODE_AT_SAMPLE) return "MODE change at the edge that samples it for a wake-up";
    if (bin == SINGLE_WAKE) return "single-branch wake-up";
    if (bin == TO_SINGLE) return "single-branch wake-up after an outphasing one";
    if (bin == TO_OUTPHASING) return "outphasing wake-up after a single-branch one";
    if (bin == SINGLE_RISE_WAKE) return "PD rise during a single-branch wake-up";
    if (bin == POR_IN_SINGLE) return "por_n low while awake in single-branch mode";
    if (bin == POR_RELEASE_MODE_HIGH) return "por_n release with MODE high";
    return "MODE change while por_n is low";
  endfunction

  // Reference model
  // The model works from the PD and MODE levels at each rising edge and from the asynchronous
  // PD and por_n events, in terms of the documented sequence, not of the RTL's state encoding.
  typedef enum {
    ASLEEP,
    WAKING,
    RUNNING
  } phase_t;

  phase_t phase = ASLEEP;
  int wake_step = 0;  // edges since rx_en2 rose
  int entry_step = 0;  // edges since the running sequencer first saw park, 0 when idle
  int low_edges = 0;  // rising edges since PD last fell, while it stays low, at most 3
  logic parked = 1'b1;
  logic expect_rx_en = 1'b0, expect_drv_en = 1'b0, expect_clamp = 1'b1, expect_gate = 1'b0;

  // MODE as taken by the last wake-up. Branch 1 copies branch 2 in outphasing mode, and in
  // single-branch mode keeps its receiver off and stays parked.
  logic single = 1'b0;
  bit single_open = 1'b0;  // taken at an edge that MODE changed on, so read from the outputs
  logic last_single = 1'b0;
  bit woke_before = 1'b0;
  logic [1:0] mode_seen = '0;  // MODE at the last two rising edges, bit 1 the older
  realtime edge_seen[2] = '{-100.0, -100.0};

  function automatic logic expect_rx_en1();
    return expect_rx_en && !single;
  endfunction

  function automatic logic expect_park1();
    return parked || single;
  endfunction

  function automatic void model_reset();
    phase = ASLEEP;
    wake_step = 0;
    entry_step = 0;
    low_edges = 0;
    parked = 1'b1;
    expect_rx_en = 1'b0;
    expect_drv_en = 1'b0;
    expect_clamp = 1'b1;
    single = 1'b0;
    single_open = 1'b0;
    woke_before = 1'b0;
  endfunction

  // The sequencer state that the model's phase stands for
  function automatic int sequencer_state();
    if (entry_step == 3) return 6;
    if (phase == WAKING) return 1 + wake_step;
    if (phase == RUNNING) return 5;
    return 0;
  endfunction

  // MODE change times, the last few
  localparam int MODE_CHANGES_KEPT = 8;
  realtime mode_change_times[MODE_CHANGES_KEPT];
  int mode_change_count = 0;

  function automatic bit mode_changed_near(input realtime edge_time);
    for (int index = 0; index < MODE_CHANGES_KEPT && index < mode_change_count; index++)
      if (mode_change_times[index] > edge_time - GUARD
          && mode_change_times[index] < edge_time + GUARD)
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic void mode_taken();
    if (single) hits[SINGLE_WAKE]++;
    if (woke_before && single !== last_single) hits[single ? TO_SINGLE : TO_OUTPHASING]++;
    woke_before = 1'b1;
    last_single = single;
  endfunction

  always @(posedge clk) begin
    if (por_n !== 1'b1) begin
      expect_gate = !pd;
      low_edges = 0;
    end else begin
      expect_gate = (phase != ASLEEP) || !pd;
      if (pd) low_edges = 0;
      else if (low_edges < 3) low_edges++;

      if (entry_step > 0) entry_step++;
      else if (parked && phase != ASLEEP) entry_step = 1;

      // Park passes two synchroniser edges, and the third asserts the clamps. The wake-up
      // carries on until then.
      if (entry_step == 3) begin
        expect_clamp = 1'b1;
      end else if (entry_step == 4) begin
        expect_rx_en = 1'b0;
        expect_drv_en = 1'b0;
        phase = ASLEEP;
        entry_step = 0;
      end else if (phase == ASLEEP) begin
        // PD must have stayed low since it fell, through the two synchroniser edges and this
        // one. A rise of any width starts the count again, because the wake-up must begin
        // 10 to 15 ns after the last fall.
        if (low_edges == 3) begin
          phase = WAKING;
          wake_step = 0;
          expect_rx_en = 1'b1;
          parked = 1'b0;

          // MODE has passed its synchroniser on the two edges before this one.
          single = mode_seen[1];
          single_open = mode_changed_near(edge_seen[1]);
          if (!single_open) mode_taken();
        end
      end else if (phase == WAKING) begin
        wake_step++;
        if (wake_step == 2) expect_drv_en = 1'b1;
        if (wake_step == 4) begin
          expect_clamp = 1'b0;
          phase = RUNNING;
        end
      end
    end

    mode_seen = {mode_seen[0], mode};
    edge_seen[1] = edge_seen[0];
    edge_seen[0] = $realtime;
  end

  // Observed history
  // The samples are taken just after each rising edge. Index 0 is the newest.
  logic [4:0] sample_rx_en2, sample_drv_en, sample_clamp;
  int edges_since_low = 0;  // rising edges since PD last fell or por_n was released
  bit entry_pending = 1'b0;
  int entry_edges = 0;
  bit branch1_held = 1'b0;  // from the first step of a wake-up until rx_en2 falls
  bit branch1_single = 1'b0;

  function automatic void history_reset();
    sample_rx_en2 = '0;
    sample_drv_en = '0;
    sample_clamp = '1;
    entry_pending = 1'b0;
    entry_edges = 0;
    branch1_held = 1'b0;
  endfunction

  // Stimulus helpers
  // Every change of PD, MODE and por_n goes through these tasks, which keep the times and
  // coverage the checks need.
  realtime pd_rise_time = -100.0, pd_fall_time = -100.0, por_fall_time = -100.0;
  bit pd_fell_since_edge = 1'b0;
  bit pulse_in_run = 1'b0, pulse_in_sleep = 1'b0;
  logic park2_before_rise, park1_before_rise;
  realtime park2_rise_time = -100.0, park1_rise_time = -100.0;
  bit armed = 1'b0;  // por_n has been low for a clock period

  always @(posedge clk) pd_fell_since_edge = 1'b0;
  always @(posedge park2) park2_rise_time = $realtime;
  always @(posedge park1) park1_rise_time = $realtime;

  function automatic void check_stimulus_time();
    realtime since_edge = $realtime - last_rise;
    check(STIMULUS, since_edge >= GUARD && since_edge <= PERIOD - GUARD,
          $sformatf("input change %0.2f ns after a rising edge", since_edge));
  endfunction

  task automatic drive_pd(input logic value);
    if (value !== pd) change_pd(value);
  endtask

  task automatic change_pd(input logic value);
    check_stimulus_time();

    if (por_n === 1'b1 && value) begin
      if (phase == ASLEEP && low_edges == 0 && pd_fell_since_edge) hits[RISE_BEFORE_EDGE]++;
      else if (phase == ASLEEP && low_edges > 0 && low_edges < 3)
        hits[RISE_SYNC+low_edges-1]++;
      else if (phase == WAKING && entry_step == 0) hits[RISE_WAKE+wake_step]++;
      else if (phase == RUNNING && entry_step == 0) hits[RISE_RUN]++;
      if (phase == WAKING && entry_step == 0 && single === 1'b1 && !single_open)
        hits[SINGLE_RISE_WAKE]++;
      if (pulse_in_sleep && $realtime - pd_fall_time >= PERIOD)
        hits[LOW_PULSE+width_bin($realtime - pd_fall_time, 8)]++;
      pulse_in_run = phase == RUNNING && entry_step == 0;
      pulse_in_sleep = 1'b0;
    end else if (por_n === 1'b1) begin
      if (phase != ASLEEP && parked && entry_step < 4) hits[FALL_ENTRY+entry_step]++;
      if (pulse_in_run && $realtime - pd_rise_time >= PERIOD)
        hits[HIGH_PULSE+width_bin($realtime - pd_rise_time, 5)]++;
      pulse_in_sleep = phase == ASLEEP && low_edges == 0 && !pd_fell_since_edge;
      pulse_in_run = 1'b0;
    end

    if (value) begin
      pd_rise_time = $realtime;
      park2_before_rise = park2;
      park1_before_rise = park1;
      parked = 1'b1;
      low_edges = 0;
      pd = 1'b1;
      if (por_n === 1'b1 && !entry_pending && rx_en2 === 1'b1) begin
        entry_pending = 1'b1;
        entry_edges = 0;
      end
    end else begin
      pd_fall_time = $realtime;
      pd_fell_since_edge = 1'b1;
      pd = 1'b0;
      edges_since_low = 0;
    end
  endtask

  function automatic int width_bin(input realtime width, input int last);
    int periods = int'($floor(width / PERIOD));
    return (periods > last ? last : periods) - 1;
  endfunction

  // Responses that need no clock edge, checked before the next edge can come
  always @(posedge pd)
    if ($realtime == pd_rise_time) begin
      #(CHECK_DELAY);
      check(PARK_AT_ONCE, park2 === 1'b1
            && (park2_before_rise === 1'b1 || park2_rise_time == pd_rise_time),
            $sformatf("park2 %b, set at %0.2f ns", park2, park2_rise_time));
      check(PARK_AT_ONCE, park1 === 1'b1
            && (park1_before_rise === 1'b1 || park1_rise_time == pd_rise_time),
            $sformatf("park1 %b, set at %0.2f ns", park1, park1_rise_time));
    end

  task automatic drive_mode(input logic value);
    if (value !== mode) change_mode(value, 1'b0);
  endtask

  // With near set the change may fall inside the guard band of an edge.
  task automatic change_mode(input logic value, input bit near);
    if (!near) check_stimulus_time();
    if (por_n === 1'b0) hits[MODE_IN_RESET]++;
    else if (por_n === 1'b1) hits[MODE_IN_STATE+2*sequencer_state()+value]++;
    mode_change_times[mode_change_count%MODE_CHANGES_KEPT] = $realtime;
    mode_change_count++;
    mode = value;
  endtask

  task automatic drive_por_n(input logic value);
    if (value !== por_n) change_por_n(value);
  endtask

  task automatic change_por_n(input logic value);
    check_stimulus_time();
    if (!value) begin
      if (phase == RUNNING) hits[POR_IN_RUN]++;
      if (phase == WAKING) hits[POR_IN_WAKE]++;
      if (phase != ASLEEP && single === 1'b1 && !single_open) hits[POR_IN_SINGLE]++;
      por_fall_time = $realtime;
      model_reset();
      por_n = 1'b0;
      history_reset();
    end else begin
      hits[pd ? POR_RELEASE_HIGH : POR_RELEASE_LOW]++;
      if (mode === 1'b1) hits[POR_RELEASE_MODE_HIGH]++;
      por_n = 1'b1;
      edges_since_low = 0;
    end
  endtask

  always @(negedge por_n)
    if ($realtime == por_fall_time) begin
      #(CHECK_DELAY);
      check(RESET_AT_ONCE,
            rx_en2 === 1'b0 && rx_en1 === 1'b0 && drv_en === 1'b0 && clamp === 1'b1
            && park2 === 1'b1 && park1 === 1'b1,
            $sformatf("rx_en %b%b drv_en %b clamp %b park %b%b", rx_en2, rx_en1, drv_en, clamp,
                      park2, park1));
    end

  // Change PD, MODE or por_n an offset after the given number of rising edges
  task automatic pd_at(input int edges, input real offset, input logic value);
    repeat (edges) @(posedge clk);
    #(offset);
    drive_pd(value);
  endtask

  task automatic por_at(input int edges, input real offset, input logic value);
    repeat (edges) @(posedge clk);
    #(offset);
    drive_por_n(value);
  endtask

  task automatic mode_at(input int edges, input real offset, input logic value);
    repeat (edges) @(posedge clk);
    #(offset);
    drive_mode(value);
  endtask

  // Change PD after a delay, half a nanosecond later if that lands in the guard band
  task automatic pd_after(input real delay, input logic value);
    realtime since_edge;
    #(delay);
    since_edge = $realtime - last_rise;
    if (since_edge < GUARD || since_edge > PERIOD - GUARD) #(0.5);
    drive_pd(value);
  endtask

  task automatic mode_after(input real delay, input logic value);
    realtime since_edge;
    #(delay);
    since_edge = $realtime - last_rise;
    if (since_edge < GUARD || since_edge > PERIOD - GUARD) #(0.5);
    drive_mode(value);
  endtask

  task automatic wait_edges(input int edges);
    repeat (edges) @(posedge clk);
  endtask

  // Sequence checks
  function automatic void sequence_checks();
    logic rx_rose = sample_rx_en2[1] === 1'b0 && rx_en2 === 1'b1;
    logic drv_rose = sample_drv_en[1] === 1'b0 && drv_en === 1'b1;
    logic clamp_fell = sample_clamp[1] === 1'b1 && clamp === 1'b0;
    logic clamp_rose = sample_clamp[1] === 1'b0 && clamp === 1'b1;

    check(ORDER, (drv_en !== 1'b1 || rx_en2 === 1'b1) && (clamp !== 1'b0 || drv_en === 1'b1),
          $sformatf("rx_en2 %b drv_en %b clamp %b", rx_en2, drv_en, clamp));
    if (drv_rose)
      check(ORDER, sample_rx_en2[2:1] === 2'b11, "drv_en rose less than two edges after rx_en2");

    // The drivers' data path is enabled by the inverse of clamp, so this edge must change
    // nothing else.
    if (clamp_fell)
      check(CLAMP_RELEASE,
            sample_drv_en[2:1] === 2'b11 && drv_en === 1'b1 && sample_rx_en2[4:1] === 4'b1111
            && rx_en2 === 1'b1,
            $sformatf("rx_en2 %b drv_en %b over the last edges", sample_rx_en2, sample_drv_en));

    if (entry_pending) begin
      entry_edges++;
      if (entry_edges < 3)
        check(CLAMP_AFTER_PARK,
              !clamp_rose && rx_en2 === 1'b1 && !(sample_drv_en[1] === 1'b1 && drv_en !== 1'b1),
              $sformatf("edge %0d after park: rx_en2 %b drv_en %b clamp %b", entry_edges, rx_en2,
                        drv_en, clamp));
      else if (entry_edges == 3)
        check(CLAMP_AFTER_PARK,
              clamp === 1'b1 && rx_en2 === 1'b1 && !(sample_drv_en[1] === 1'b1 && drv_en !== 1'b1),
              $sformatf("edge 3 after park: rx_en2 %b drv_en %b clamp %b", rx_en2, drv_en, clamp));
      else begin
        check(CLAMP_AFTER_PARK, clamp === 1'b1 && rx_en2 === 1'b0 && drv_en === 1'b0,
              $sformatf("edge 4 after park: rx_en2 %b drv_en %b clamp %b", rx_en2, drv_en, clamp));
        entry_pending = 1'b0;
      end
    end

    if (rx_rose) begin
      check(ENTRY_BEFORE_WAKE,
            !entry_pending && sample_drv_en[1] === 1'b0 && sample_clamp[1] === 1'b1,
            "wake-up started before the entry completed");
      check(WAKE_LATENCY, pd === 1'b0 && edges_since_low >= 3,
            $sformatf("rx_en2 rose %0d edges after PD fell or reset released, PD %b",
                      edges_since_low, pd));
      branch1_held = 1'b1;
      branch1_single = park1 === 1'b1;
    end
    if (sample_rx_en2[1] === 1'b1 && rx_en2 === 1'b0) branch1_held = 1'b0;
  endfunction

  // Branch 1 either copies branch 2 or is parked with its receiver off, and keeps to one of
  // the two through a wake-up, whatever the model says.
  function automatic void branch1_check(input string when);
    bit copies = rx_en1 === rx_en2 && park1 === park2;
    bit parked_off = rx_en1 === 1'b0 && park1 === 1'b1;
    string woke = "asleep";
    if (branch1_held) woke = branch1_single ? "woke single" : "woke outphasing";
    check(BRANCH1_MODE, branch1_held ? (branch1_single ? parked_off : copies)
          : copies || parked_off,
          $sformatf("%s: rx_en %b%b park %b%b, %s", when, rx_en2, rx_en1, park2, park1, woke));
  endfunction

  // Sampling just after each rising edge
  realtime gate_rise_time = -100.0;

  always @(posedge dut.gated_clk)
    if (armed) begin
      gate_rise_time = $realtime;
      if ($realtime != last_rise) check(MODEL_GATE, 1'b0, "gated clock rose between clock edges");
    end

  function automatic void compare_model(input string when);
    // Either mode may have been taken, but both branch 1 outputs must agree with it.
    if (single_open) begin
      single = park1 === 1'b1;
      single_open = 1'b0;
      hits[MODE_AT_SAMPLE]++;
      mode_taken();
    end

    check(MODEL_RX_EN1, rx_en2 === expect_rx_en,
          $sformatf("%s: rx_en2 %b, expected %b", when, rx_en2, expect_rx_en));
    check(MODEL_RX_EN2, rx_en1 === expect_rx_en1(),
          $sformatf("%s: rx_en1 %b, expected %b", when, rx_en1, expect_rx_en1()));
    check(MODEL_DRV_EN, drv_en === expect_drv_en,
          $sformatf("%s: drv_en %b, expected %b", when, drv_en, expect_drv_en));
    check(MODEL_CLAMP, clamp === expect_clamp,
          $sformatf("%s: clamp %b, expected %b", when, clamp, expect_clamp));
    check(MODEL_PARK1, park2 === parked,
          $sformatf("%s: park2 %b, expected %b", when, park2, parked));
    check(MODEL_PARK2, park1 === expect_park1(),
          $sformatf("%s: park1 %b, expected %b", when, park1, expect_park1()));
  endfunction

  function automatic void check_known(input string when);
    check(KNOWN_OUTPUTS, !$isunknown(rx_en2), {when, ": rx_en2 unknown"});
    check(KNOWN_OUTPUTS, !$isunknown(rx_en1), {when, ": rx_en1 unknown"});
    check(KNOWN_OUTPUTS, !$isunknown(drv_en), {when, ": drv_en unknown"});
    check(KNOWN_OUTPUTS, !$isunknown(park2), {when, ": park2 unknown"});
    check(KNOWN_OUTPUTS, !$isunknown(park1), {when, ": park1 unknown"});
    check(KNOWN_OUTPUTS, !$isunknown(clamp), {when, ": clamp unknown"});
    check(KNOWN_OUTPUTS, !$isunknown(clk_req), {when, ": clk_req unknown"});
  endfunction

  always @(posedge clk) begin
    if (por_n === 1'b0 && !armed && $realtime >= PERIOD) armed = 1'b1;
    #(CHECK_DELAY);
    if (armed) begin
      check_known("after a rising edge");
      compare_model("after a rising edge");
      check(MODEL_GATE, (gate_rise_time == last_rise) == expect_gate,
            $sformatf("gated clock pulse %0d, expected %0d", gate_rise_time == last_rise,
                      expect_gate));
      sample_rx_en2 = {sample_rx_en2[3:0], rx_en2};
      sample_drv_en = {sample_drv_en[3:0], drv_en};
      sample_clamp = {sample_clamp[3:0], clamp};
      if (por_n === 1'b1) begin
        edges_since_low++;
        sequence_checks();
      end
      branch1_check("after a rising edge");
    end
  end

  // The clock request follows PD at once and the sequence on the falling edge, so it has
  // settled by each falling-edge sample and must be high exactly while the model is awake.
  always @(negedge clk) begin
    #(CHECK_DELAY);
    if (armed) begin
      check_known("after a falling edge");
      compare_model("after a falling edge");
      branch1_check("after a falling edge");
      check(CLOCK_REQUEST, clk_req === ((phase != ASLEEP) || !pd),
            $sformatf("after a falling edge: clk_req %b, expected %b", clk_req,
                      (phase != ASLEEP) || !pd));
    end
  end

  // Outputs move only on a rising edge, on por_n falling and, for park, on PD rising
  always @(rx_en2 or rx_en1 or drv_en or clamp)
    if (armed)
      check(EDGE_ONLY, $realtime == last_rise || $realtime == por_fall_time,
            $sformatf("rx_en %b%b drv_en %b clamp %b changed between edges", rx_en2, rx_en1,
                      drv_en, clamp));

  always @(park2 or park1)
    if (armed)
      check(EDGE_ONLY, $realtime == last_rise || $realtime == por_fall_time
            || $realtime == pd_rise_time,
            $sformatf("park %b%b changed between edges", park2, park1));

  // Scenarios
  // PD and por_n change at these offsets after a rising edge, in turn
  localparam int OFFSETS = 7;
  int offset_index = 0;

  function automatic real pick_offset();
    case (offset_index)
      0: pick_offset = 0.4;
      1: pick_offset = 1.1;
      2: pick_offset = 1.8;
      3: pick_offset = 2.3;
      4: pick_offset = 3.0;
      5: pick_offset = 3.7;
      default: pick_offset = 4.4;
    endcase
    offset_index = (offset_index + 1) % OFFSETS;
  endfunction

  // Each group starts from a reset, with MODE set while por_n is low
  task automatic start_group(input int index, input string name, input logic level);
    group = index;
    group_names[index] = name;
    por_at(1, pick_offset(), 1'b0);
    mode_at(0, 0.0, level);
    pd_at(1, pick_offset(), 1'b1);
    por_at(2, pick_offset(), 1'b1);
    wait_edges(3);
  endtask

  // A wake-up to run and an entry back to sleep, each left to settle
  task automatic full_cycle();
    pd_at(1, pick_offset(), 1'b0);
    wait_edges(10);
    pd_at(1, pick_offset(), 1'b1);
    wait_edges(8);
  endtask

  // A reset while running, released with PD low
  task automatic reset_in_run();
    pd_at(1, pick_offset(), 1'b0);
    wait_edges(10);
    por_at(1, pick_offset(), 1'b0);
    por_at(3, pick_offset(), 1'b1);
    wait_edges(10);
    pd_at(1, pick_offset(), 1'b1);
    wait_edges(8);
  endtask

  task automatic power_up();
    group = 0;
    group_names[0] = "power-up";
    wait_edges(4);
    por_at(1, pick_offset(), 1'b1);
    wait_edges(6);
    full_cycle();

    reset_in_run();

    // reset during the wake-up, released with PD high
    for (int step = 1; step <= 7; step++) begin
      pd_at(1, pick_offset(), 1'b0);
      wait_edges(step - 1);
      por_at(1, pick_offset(), 1'b0);
      pd_at(1, pick_offset(), 1'b1);
      por_at(2, pick_offset(), 1'b1);
      wait_edges(4);
      full_cycle();
    end
  endtask

  task automatic wake_and_entry();
    start_group(1, "wake-up and entry", 1'b0);
    for (int i = 0; i < 2 * OFFSETS; i++) full_cycle();
  endtask

  // PD rises once the wake-up has passed the given number of edges, then the sequencer
  // settles in sleep and wakes once in full
  task automatic rise_during_wake(input int index, input string name, input logic level);
    real fall_offset;
    start_group(index, name, level);
    for (int repeat_index = 0; repeat_index < 2; repeat_index++)
      for (int step = 0; step <= 7; step++) begin
        fall_offset = pick_offset();
        pd_at(1, fall_offset, 1'b0);
        if (step == 0) pd_at(0, 0.3, 1'b1);
        else pd_at(step, pick_offset(), 1'b1);
        wait_edges(8);
        full_cycle();
      end
  endtask

  // PD falls again after the given number of entry edges
  task automatic fall_during_entry(input int index, input string name, input logic level);
    real rise_offset;
    start_group(index, name, level);
    pd_at(1, pick_offset(), 1'b0);
    wait_edges(10);
    for (int repeat_index = 0; repeat_index < 2; repeat_index++)
      for (int step = 0; step <= 5; step++) begin
        rise_offset = pick_offset();
        pd_at(1, rise_offset, 1'b1);
        if (step == 0) pd_at(0, 0.3, 1'b0);
        else pd_at(step, pick_offset(), 1'b0);
        wait_edges(12);
      end
    pd_at(1, pick_offset(), 1'b1);
    wait_edges(8);
  endtask

  // High PD pulses in run, from one clock period to past the whole entry
  task automatic high_pulses();
    start_group(4, "high PD pulse sweep", 1'b0);
    pd_at(1, pick_offset(), 1'b0);
    wait_edges(10);
    for (int width = 50; width <= 300; width += 7) begin
      pd_at(1, pick_offset(), 1'b1);
      pd_after(width / 10.0, 1'b0);
      wait_edges(14);
    end
    pd_at(1, pick_offset(), 1'b1);
    wait_edges(8);
    full_cycle();
  endtask

  // Low PD pulses in sleep, from one clock period to past the whole wake-up and entry
  task automatic low_pulses();
    start_group(5, "low PD pulse sweep", 1'b0);
    for (int width = 50; width <= 450; width += 7) begin
      pd_at(1, pick_offset(), 1'b0);
      pd_after(width / 10.0, 1'b1);
      wait_edges(10);
    end
    full_cycle();
  endtask

  // PD changes at random times on the 0.1 ns grid, outside the guard band
  task automatic random_changes();
    integer seed = 7219;
    int hold;
    start_group(6, "random PD", 1'b0);
    for (int i = 0; i < RANDOM_CHANGES; i++) begin
      if ($unsigned($random(seed)) % 2) hold = 3 + $unsigned($random(seed)) % 100;
      else hold = 3 + $unsigned($random(seed)) % 600;
      pd_after(hold / 10.0, !pd);
    end
    pd_at(1, pick_offset(), 1'b1);
    wait_edges(8);
    full_cycle();
  endtask

  // MODE set in sleep with the clock stopped, then changed at times from 6 ns before PD falls
  // to 14 ns after, past the first step of the wake-up. The MODE on the first edge after the
  // fall is taken.
  task automatic mode_around_fall();
    real fall_time, change_time;
    start_group(7, "MODE around PD fall", 1'b0);
    for (int i = 0; i < OFFSETS; i++) begin
      mode_at(2, pick_offset(), !mode);
      if (i % 2) begin
        mode_at(1, pick_offset(), !mode);
        mode_at(1, pick_offset(), !mode);
      end
      full_cycle();
    end

    for (int level = 0; level < 2; level++)
      for (int delta = -60; delta <= 140; delta += 7) begin
        mode_at(1, pick_offset(), level);
        wait_edges(1);
        fall_time = 2 * PERIOD + pick_offset();
        change_time = fall_time + delta / 10.0;
        @(posedge clk);
        if (change_time < fall_time) begin
          #(change_time);
          change_mode(!level, 1'b1);
          #(fall_time - change_time);
          drive_pd(1'b0);
        end else begin
          #(fall_time);
          drive_pd(1'b0);
          #(change_time - fall_time);
          change_mode(!level, 1'b1);
        end
        wait_edges(10);
        pd_at(1, pick_offset(), 1'b1);
        wait_edges(8);
      end
  endtask

  // MODE changed up to 0.2 ns either side of the edge that samples it for the wake-up, and on
  // that edge. Either mode may be taken.
  task automatic mode_at_sample();
    start_group(8, "MODE at the sampling edge", 1'b0);
    for (int level = 0; level < 2; level++)
      for (int nudge = -2; nudge <= 2; nudge++) begin
        mode_at(1, pick_offset(), level);
        pd_at(1, pick_offset(), 1'b0);
        #(last_rise + PERIOD - $realtime + nudge / 10.0);
        change_mode(!level, 1'b1);
        wait_edges(10);
        pd_at(1, pick_offset(), 1'b1);
        wait_edges(8);
      end
  endtask

  // MODE changed in each state of a wake-up, in run and at each step of the entry, and toggled
  // on every period through a whole wake-up and entry. Only the next wake-up takes it.
  task automatic mode_while_awake();
    start_group(9, "MODE while awake", 1'b0);
    for (int level = 0; level < 2; level++) begin
      for (int step = 0; step <= 5; step++) begin
        mode_at(1, pick_offset(), level);
        pd_at(1, pick_offset(), 1'b0);
        mode_at(3 + step, pick_offset(), !level);
        wait_edges(8 - step);
        pd_at(1, pick_offset(), 1'b1);
        wait_edges(8);
        full_cycle();
      end

      for (int step = 0; step <= 4; step++) begin
        mode_at(1, pick_offset(), level);
        pd_at(1, pick_offset(), 1'b0);
        wait_edges(10);
        pd_at(1, pick_offset(), 1'b1);
        if (step == 0) mode_at(0, 0.0, !level);
        else mode_at(step, pick_offset(), !level);
        wait_edges(8);
        full_cycle();
      end

      mode_at(1, pick_offset(), level);
      pd_at(1, pick_offset(), 1'b0);
      for (int period = 0; period < 20; period++) begin
        if (period == 12) pd_at(0, 0.0, 1'b1);
        mode_at(1, pick_offset(), !mode);
      end
      wait_edges(4);
      full_cycle();
    end
  endtask

  // Reset while awake in single-branch mode, with MODE at both levels during the reset
  task automatic single_reset();
    start_group(12, "reset in single-branch mode", 1'b1);

    reset_in_run();

    // reset during the wake-up, released with PD high
    for (int step = 1; step <= 7; step++) begin
      mode_at(1, pick_offset(), 1'b1);
      pd_at(1, pick_offset(), 1'b0);
      wait_edges(step - 1);
      por_at(1, pick_offset(), 1'b0);
      pd_at(1, pick_offset(), 1'b1);
      mode_at(0, 0.0, step % 2);
      por_at(2, pick_offset(), 1'b1);
      wait_edges(4);
      full_cycle();
    end
  endtask

  // PD and MODE change at random times on the 0.1 ns grid, outside the guard band
  task automatic random_mode_changes();
    integer seed = 5081;
    int hold;
    start_group(13, "random PD and MODE", 1'b0);
    for (int i = 0; i < RANDOM_CHANGES; i++) begin
      if ($unsigned($random(seed)) % 2) hold = 3 + $unsigned($random(seed)) % 100;
      else hold = 3 + $unsigned($random(seed)) % 600;
      if ($unsigned($random(seed)) % 3) pd_after(hold / 10.0, !pd);
      else mode_after(hold / 10.0, !mode);
    end
    pd_at(1, pick_offset(), 1'b1);
    wait_edges(8);
    full_cycle();
  endtask

  task automatic closing_cycle();
    start_group(14, "final wake-up and entry", 1'b0);
    full_cycle();
  endtask

  // Summary
  string label;

  task automatic report(input int extra);
    int mismatches = 0, unevaluated = 0, missed = 0;
    $display("seqbench on the %s", label);
    $display("  %-22s %10s %7s", "check", "evaluated", "failed");
    for (int id = 0; id < CHECKS; id++) begin
      if (evaluated[id] == 0) begin
        $display("  %-22s %10d %7d  never evaluated", check_label(id), evaluated[id], failed[id]);
        unevaluated++;
      end else $display("  %-22s %10d %7d", check_label(id), evaluated[id], failed[id]);
      mismatches += failed[id];
    end
    for (int bin = 0; bin < BINS; bin++)
      if (hits[bin] == 0) begin
        $display("  not reached: %s", bin_label(bin));
        missed++;
      end
    $display("  coverage: %0d of %0d bins reached", BINS - missed, BINS);
    for (int index = 0; index < GROUPS; index++)
      $display("  %-34s %5d failed", group_names[index], group_failures[index]);
    if (mismatches > shown) $display("  %0d more failures not shown", mismatches - shown);

    // A check never evaluated and a bin never reached count as failures too.
    $display("failures_%s = %0d", label, mismatches + unevaluated + missed + extra);
  endtask

  initial begin
    if (!$value$plusargs("label=%s", label)) label = "rtl";
    model_reset();
    history_reset();
    pd = 1'b1;
    por_n = 1'b0;
    mode = 1'b0;

    power_up();
    wake_and_entry();
    rise_during_wake(2, "PD rise during wake-up", 1'b0);
    fall_during_entry(3, "PD fall during entry", 1'b0);
    high_pulses();
    low_pulses();
    random_changes();
    mode_around_fall();
    mode_at_sample();
    mode_while_awake();
    rise_during_wake(10, "single-branch PD rise in wake-up", 1'b1);
    fall_during_entry(11, "single-branch PD fall in entry", 1'b1);
    single_reset();
    random_mode_changes();
    closing_cycle();

    report(0);
    $finish;
  end

  // The watchdog counts as one failure, so a hung sequence never passes.
  initial begin
    #(MAX_TIME);
    $display("  FAIL watchdog: the scenarios did not finish within %0.0f ns", MAX_TIME);
    report(1);
    $finish;
  end

endmodule
