// ------------------------------------------------------------------------------
// nanta_model.sv  real-number model of the NANTA macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module nanta_model (
  input  real         VDD, VSS,
  input  logic [15:0] WL, WD, WDB,
  input  logic [15:0] SL, SLB,
  input  logic        RF1, RF2, RF3,
  input  logic [2:0]  TRIM,
  input  logic        TMR, TMM,
  input  logic        RS, IG, CP,
  output logic [15:0] FLAG
);

  localparam int    WORDS      = 16;
  localparam int    BITS       = 16;
  localparam int    DISTANCES  = 17;
  localparam int    CODES      = 8;
  localparam int    DHRS       = 4;
  localparam int    WAITS      = 4;
  localparam real   SETUP_NS   = 0.5;
  localparam real   HOLD_NS    = 0.5;
  localparam real   SLACK_NS   = 1e-6;
  localparam real   SUPPLY_TOL = 0.05;
  // the level tables hold the lines 3.30 ns after IG rose
  localparam real   WINDOW_NS  = 3.30;

  // ------------------------------------------------------------------------------
  // Level table
  // ------------------------------------------------------------------------------

  real         ml_table     [0:DISTANCES-1];
  real         rl_table     [0:DHRS*CODES-1];
  real         ml_tmm_table [0:DISTANCES-1];
  real         rl_tmr_table [0:DHRS*CODES-1];
  bit          ml_seen      [0:DISTANCES-1];
  bit          rl_seen      [0:DHRS*CODES-1];
  bit          ml_tmm_seen  [0:DISTANCES-1];
  bit          rl_tmr_seen  [0:DHRS*CODES-1];
  real         table_vdd;
  real         table_temp;
  real         decision_ns;
  reg [8*16:1] corner;

  // droop after a write, at the retention bench's waits in ascending order
  real         wait_us      [0:WAITS-1];
  real         droop_table  [0:WAITS-1];
  real         share_table  [0:WAITS-1];
  bit          share_seen   [0:WAITS-1];
  int          waits;
  real         retention_us;
  bit          no_droop;

  reg [8*512:1] levels_path;
  reg [8*256:1] line;
  reg [8*32:1]  name, extra;
  int           handle, fields, number, first, second;
  real          value, at_us;
  bit           seen_vdd, seen_temp, seen_decision, seen_corner, seen_retention;

  function automatic bit blank_or_comment(input reg [8*256:1] text);
    reg [7:0] char;
    for (int k = 256; k >= 1; k--) begin
      char = text[8*k -: 8];
      if (char != 0 && char != " " && char != "\t" && char != "\n" && char != "\r")
        return char == "#";
    end
    return 1;
  endfunction

  // slot of a wait in the droop entries, added in ascending order
  function automatic int wait_slot(input real at);
    for (int k = 0; k < waits; k++)
      if (wait_us[k] == at) return k;
    if (waits == WAITS || (waits > 0 && at < wait_us[waits-1]) || !(at > 0.0))
      return -1;
    wait_us[waits] = at;
    droop_table[waits] = -1.0;
    share_seen[waits] = 0;
    waits++;
    return waits - 1;
  endfunction

  initial begin
    if (!$value$plusargs("levels=%s", levels_path))
      levels_path = "rtl/levels/tt.txt";
    no_droop = $test$plusargs("no_droop");
    handle = $fopen(levels_path, "r");
    if (handle == 0)
      $fatal(1, "nanta_model: level table %0s cannot be opened", levels_path);

    foreach (ml_seen[d]) begin
      ml_seen[d] = 0;
      ml_tmm_seen[d] = 0;
    end
    foreach (rl_seen[k]) begin
      rl_seen[k] = 0;
      rl_tmr_seen[k] = 0;
    end
    seen_vdd = 0;
    seen_temp = 0;
    seen_decision = 0;
    seen_corner = 0;
    seen_retention = 0;
    waits = 0;
    number = 0;

    while (!$feof(handle)) begin
      line = 0;
      if ($fgets(line, handle) == 0) break;
      number++;
      if (blank_or_comment(line)) continue;
      extra = 0;
      fields = $sscanf(line, "%s", name);
      if (name == "ml" || name == "ml_tmm") begin
        fields = $sscanf(line, "%s %d %g %s", name, first, value, extra);
        if (fields != 3 || first < 0 || first >= DISTANCES || value != value
            || (name == "ml" ? ml_seen[first] : ml_tmm_seen[first]))
          $fatal(1, "nanta_model: %0s line %0d is not '%0s DISTANCE VOLTS'", levels_path, number, name);
        if (name == "ml") begin
          ml_table[first] = value;
          ml_seen[first] = 1;
        end else begin
          ml_tmm_table[first] = value;
          ml_tmm_seen[first] = 1;
        end
      end else if (name == "rl" || name == "rl_tmr") begin
        fields = $sscanf(line, "%s %d %d %g %s", name, first, second, value, extra);
        if (fields != 4 || first < 0 || first >= DHRS || second < 0 || second >= CODES || value != value
            || (name == "rl" ? rl_seen[first*CODES + second] : rl_tmr_seen[first*CODES + second]))
          $fatal(1, "nanta_model: %0s line %0d is not '%0s D_HR CODE VOLTS'", levels_path, number, name);
        if (name == "rl") begin
          rl_table[first*CODES + second] = value;
          rl_seen[first*CODES + second] = 1;
        end else begin
          rl_tmr_table[first*CODES + second] = value;
          rl_tmr_seen[first*CODES + second] = 1;
        end
      end else if (name == "droop" || name == "share") begin
        fields = $sscanf(line, "%s %g %g %s", name, at_us, value, extra);
        first = (fields == 3) ? wait_slot(at_us) : -1;
        if (first < 0 || value != value
            || (name == "droop" ? droop_table[first] >= 0.0 : share_seen[first])
            || (name == "droop" ? value < 0.0 : !(value > 0.0 && value < 2.0)))
          $fatal(1, "nanta_model: %0s line %0d is not '%0s MICROSECONDS VALUE' at a new, later wait",
                 levels_path, number, name);
        if (name == "droop") begin
          droop_table[first] = value;
        end else begin
          share_table[first] = value;
          share_seen[first] = 1;
        end
      end else if (name == "retention_us") begin
        fields = $sscanf(line, "%s %g %s", name, value, extra);
        if (fields != 2 || seen_retention || !(value >= 0.0))
          $fatal(1, "nanta_model: %0s line %0d is not 'retention_us MICROSECONDS'", levels_path, number);
        retention_us = value;
        seen_retention = 1;
      end else if (name == "vdd") begin
        fields = $sscanf(line, "%s %g %s", name, value, extra);
        if (fields != 2 || seen_vdd || !(value > 0.0))
          $fatal(1, "nanta_model: %0s line %0d is not 'vdd VOLTS'", levels_path, number);
        table_vdd = value;
        seen_vdd = 1;
      end else if (name == "temp_c") begin
        fields = $sscanf(line, "%s %g %s", name, value, extra);
        if (fields != 2 || seen_temp || value != value)
          $fatal(1, "nanta_model: %0s line %0d is not 'temp_c CELSIUS'", levels_path, number);
        table_temp = value;
        seen_temp = 1;
      end else if (name == "decision_ns") begin
        fields = $sscanf(line, "%s %g %s", name, value, extra);
        if (fields != 2 || seen_decision || !(value > 0.0 && value < 5.0))
          $fatal(1, "nanta_model: %0s line %0d is not 'decision_ns NS'", levels_path, number);
        decision_ns = value;
        seen_decision = 1;
      end else if (name == "corner") begin
        fields = $sscanf(line, "%s %s %s", name, corner, extra);
        if (fields != 2 || seen_corner)
          $fatal(1, "nanta_model: %0s line %0d is not 'corner NAME'", levels_path, number);
        seen_corner = 1;
      end else begin
        $fatal(1, "nanta_model: %0s line %0d: unknown entry %0s", levels_path, number, name);
      end
    end
    $fclose(handle);

    // short table
    foreach (ml_seen[d])
      if (!ml_seen[d] || !ml_tmm_seen[d])
        $fatal(1, "nanta_model: %0s has no ML or ML-with-TMM level at distance %0d", levels_path, d);
    foreach (rl_seen[k])
      if (!rl_seen[k] || !rl_tmr_seen[k])
        $fatal(1, "nanta_model: %0s has no RL or RL-with-TMR level at D_HR %0d, code %0d", levels_path,
               k / CODES, k % CODES);
    if (!seen_vdd || !seen_temp || !seen_decision || !seen_corner)
      $fatal(1, "nanta_model: %0s lacks vdd, temp_c, decision_ns or corner", levels_path);
    for (int d = 1; d < DISTANCES; d++)
      if (!(ml_table[d] < ml_table[d-1]))
        $fatal(1, "nanta_model: %0s: ML does not fall from distance %0d to %0d", levels_path, d - 1, d);

    // The model bench's own table is read just after its write and carries
    // no droop; every other table must
    if (!no_droop) begin
      if (!seen_retention || waits == 0)
        $fatal(1, "nanta_model: %0s has no retention_us or droop entries", levels_path);
      for (int k = 0; k < waits; k++)
        if (droop_table[k] < 0.0 || !share_seen[k])
          $fatal(1, "nanta_model: %0s has no droop and share pair at %g us", levels_path, wait_us[k]);
      if (retention_us > wait_us[waits-1])
        $fatal(1, "nanta_model: %0s: retention %g us beyond the last droop wait", levels_path, retention_us);
    end
  end

  // ------------------------------------------------------------------------------
  // Latch offsets
  // ------------------------------------------------------------------------------

  real offset [0:WORDS-1];
  real offset_sigma_mv;
  int  seed;

  // $dist_normal works in integers, so the draw is made in microvolts
  initial begin
    foreach (offset[w]) offset[w] = 0.0;
    if ($value$plusargs("offset_sigma_mv=%g", offset_sigma_mv)) begin
      if (!$value$plusargs("seed=%d", seed))
        $fatal(1, "nanta_model: +offset_sigma_mv needs +seed");
      if (!(offset_sigma_mv >= 0.0))
        $fatal(1, "nanta_model: offset sigma %g mV is not a standard deviation", offset_sigma_mv);
      foreach (offset[w])
        offset[w] = 1e-6 * $dist_normal(seed, 0, $rtoi(1000.0 * offset_sigma_mv + 0.5));
    end
  end

  // ------------------------------------------------------------------------------
  // Storage and writes
  // ------------------------------------------------------------------------------

  logic [BITS-1:0] value_cell      [0:WORDS-1];
  logic [BITS-1:0] complement_cell [0:WORDS-1];
  bit              written         [0:WORDS-1];
  realtime         rise_time       [0:WORDS-1];
  realtime         hold_end        [0:WORDS-1];
  realtime         write_time      [0:WORDS-1];
  logic [BITS-1:0] stuck_value     [0:WORDS-1];
  logic [BITS-1:0] stuck_complement[0:WORDS-1];
  realtime         data_time       [0:BITS-1];
  logic [WORDS-1:0] wl_last;
  logic [BITS-1:0]  wd_last, wdb_last;

  initial begin
    for (int w = 0; w < WORDS; w++) begin
      value_cell[w] = 'x;
      complement_cell[w] = 'x;
      written[w] = 0;
      rise_time[w] = 0.0;
      hold_end[w] = -1.0;
      write_time[w] = 0.0;
      stuck_value[w] = '0;
      stuck_complement[w] = '0;
    end
    foreach (data_time[b]) data_time[b] = -1.0;
    wl_last = '0;
    wd_last = 'x;
    wdb_last = 'x;
  end

  // A data change inside a word's hold window spoils that bit of the word
  always @(WD or WDB) begin
    for (int b = 0; b < BITS; b++) begin
      if (WD[b] !== wd_last[b] || WDB[b] !== wdb_last[b]) begin
        data_time[b] = $realtime;
        for (int w = 0; w < WORDS; w++) begin
          if (written[w] && $realtime < hold_end[w] - SLACK_NS) begin
            value_cell[w][b] = 1'bx;
            complement_cell[w][b] = 1'bx;
          end
        end
      end
    end
    wd_last = WD;
    wdb_last = WDB;
  end

  // The bit is taken when WL falls. A data change since SETUP_NS before WL
  // rose stores X in that bit.
  always @(WL) begin
    for (int w = 0; w < WORDS; w++) begin
      if (WL[w] !== wl_last[w]) begin
        if (WL[w] === 1'b1 && wl_last[w] === 1'b0) begin
          rise_time[w] = $realtime;
        end else if (WL[w] === 1'b0 && wl_last[w] === 1'b1) begin
          for (int b = 0; b < BITS; b++) begin
            if (data_time[b] > rise_time[w] - SETUP_NS + SLACK_NS) begin
              value_cell[w][b] = 1'bx;
              complement_cell[w][b] = 1'bx;
            end else begin
              value_cell[w][b] = WD[b];
              complement_cell[w][b] = WDB[b];
            end
          end
          hold_end[w] = $realtime + HOLD_NS;
          write_time[w] = $realtime;
          written[w] = 1;
        end else begin
          value_cell[w] = 'x;
          complement_cell[w] = 'x;
          hold_end[w] = -1.0;
          written[w] = 1;
        end
      end
    end
    wl_last = WL;
  end

  // A defective gain cell: its stored level stays at zero from now on, and
  // later writes do not restore it
  task automatic stick_low(input int word, input int position, input bit complement);
    if (word < 0 || word >= WORDS || position < 0 || position >= BITS)
      $fatal(1, "nanta_model: stick_low of word %0d, bit %0d, which does not exist", word, position);
    if (complement)
      stuck_complement[word][position] = 1'b1;
    else
      stuck_value[word][position] = 1'b1;
  endtask

  // ------------------------------------------------------------------------------
  // Cycle timing
  // ------------------------------------------------------------------------------

  // The tables hold lines that were reset, then pulled up for the whole window
  // with the search, reference and trim pins already settled. A decision made
  // otherwise is X.
  realtime input_time, reset_rise, reset_fall, interrogate_rise, compare_time;

  initial begin
    input_time       = 0.0;
    reset_rise       = -1.0;
    reset_fall       = -1.0;
    interrogate_rise = -1.0;
    compare_time     = -1.0;
  end

  always @(SL or SLB or RF1 or RF2 or RF3 or TRIM or TMR or TMM) input_time = $realtime;
  always @(posedge RS) reset_rise = $realtime;
  always @(negedge RS) reset_fall = $realtime;
  always @(posedge IG) interrogate_rise = $realtime;

  function automatic bit cycle_in_order(input realtime now);
    return reset_rise > compare_time && reset_fall > reset_rise
        && input_time <= reset_fall + SLACK_NS
        && interrogate_rise >= reset_fall
        && now - interrogate_rise >= WINDOW_NS - SLACK_NS;
  endfunction

  // ------------------------------------------------------------------------------
  // Compare
  // ------------------------------------------------------------------------------

  real  ml_level       [0:WORDS-1];
  real  rl_level       [0:WORDS-1];
  int   stacks         [0:WORDS-1];
  int   dhr, code;
  logic decided        [0:WORDS-1];
  bit   supply_warned;

  initial begin
    foreach (ml_level[w]) begin
      ml_level[w] = 0.0;
      rl_level[w] = 0.0;
      stacks[w] = -1;
    end
    FLAG = 'x;
    supply_warned = 0;
  end

  // One test stack at a time; the tables hold no level with both on
  function automatic bit test_pins_valid();
    return !$isunknown({TMR, TMM}) && !(TMR && TMM);
  endfunction

  // ------------------------------------------------------------------------------
  // Droop
  // ------------------------------------------------------------------------------

  // Every conducting stack, data, reference, trim and test alike, takes its
  // gate from a gain cell written to one by the word's own WL, so all of them
  // droop together. A stored one falls by droop(t) after the write, and each
  // stack then carries share(t) of its current just after the write. With the
  // linear pull-up the line sits where a fresh line with share(t) times as
  // many stacks would sit, so every level L is read at the effective distance
  // share(t) * x(L), where x(L) is the distance at which the ML table gives L:
  //
  //   L(t) = ML(share(t) * x(L))
  //
  // droop(t) and share(t) are piecewise linear in t through droop 0 and share
  // 1 at the write and the table's entries at the retention bench's waits.
  // A word whose last write lies more than retention_us back reads X.

  // ML at a fractional distance, extended along the end segments
  function automatic real ml_at(input real x);
    int k;
    k = (x < 1.0) ? 0 : (x >= DISTANCES - 1) ? DISTANCES - 2 : $rtoi($floor(x));
    return ml_table[k] + (ml_table[k+1] - ml_table[k]) * (x - k);
  endfunction

  // distance at which the ML table gives a level; inverse of ml_at
  function automatic real distance_of(input real level);
    int k;
    k = 0;
    while (k < DISTANCES - 2 && level < ml_table[k+1])
      k++;
    return k + (ml_table[k] - level) / (ml_table[k] - ml_table[k+1]);
  endfunction

  function automatic real after_write(input real age_us, input bit of_share);
    real at_last, value_last, here;
    at_last = 0.0;
    value_last = of_share ? 1.0 : 0.0;
    for (int k = 0; k < waits; k++) begin
      here = of_share ? share_table[k] : droop_table[k];
      if (age_us <= wait_us[k])
        return value_last + (here - value_last) * (age_us - at_last) / (wait_us[k] - at_last);
      at_last = wait_us[k];
      value_last = here;
    end
    return value_last;
  endfunction

  function automatic real drooped(input real level, input real share);
    return (share == 1.0) ? level : ml_at(share * distance_of(level));
  endfunction

  // Conducting stacks of one word, or -1 when a stored bit or a search line
  // leaves one of them unknown
  function automatic int count_stacks(input logic [BITS-1:0] value, complement, sl, slb);
    logic [BITS-1:0] value_on, complement_on;
    value_on = value & slb;
    complement_on = complement & sl;
    if ((^value_on) === 1'bx || (^complement_on) === 1'bx)
      return -1;
    return $countones(value_on) + $countones(complement_on);
  endfunction

  bit in_order;

  real  age_us         [0:WORDS-1];
  real  share          [0:WORDS-1];
  real  droop          [0:WORDS-1];
  bit   expired;
  int   top;

  always @(posedge CP) begin
    in_order = cycle_in_order($realtime);
    compare_time = $realtime;
    dhr = ({RF1, RF2, RF3} === 3'b000) ? 0 :
          ({RF1, RF2, RF3} === 3'b100) ? 1 :
          ({RF1, RF2, RF3} === 3'b110) ? 2 :
          ({RF1, RF2, RF3} === 3'b111) ? 3 : -1;
    code = ($isunknown(TRIM)) ? -1 : TRIM;

    if (!supply_warned && (VDD - VSS > table_vdd * (1.0 + SUPPLY_TOL) || VDD - VSS < table_vdd * (1.0 - SUPPLY_TOL))) begin
      $display("nanta_model: VDD - VSS is %g V against the table's %g V, so every flag is X", VDD - VSS, table_vdd);
      supply_warned = 1;
    end

    for (int w = 0; w < WORDS; w++) begin
      stacks[w] = count_stacks(value_cell[w] & ~stuck_value[w], complement_cell[w] & ~stuck_complement[w], SL, SLB);
      age_us[w] = ($realtime - write_time[w]) / 1000.0;
      expired = !no_droop && written[w] && age_us[w] > retention_us;
      share[w] = (no_droop || expired) ? 1.0 : after_write(age_us[w], 1);
      droop[w] = (no_droop || expired) ? 0.0 : after_write(age_us[w], 0);

      // more than 16 stacks only with SL and SLB both high; taken as 16
      ml_level[w] = 0.0;
      rl_level[w] = 0.0;
      if (stacks[w] >= 0) begin
        top = (stacks[w] < DISTANCES) ? stacks[w] : DISTANCES - 1;
        ml_level[w] = (TMM === 1'b1) ? ml_tmm_table[top] : ml_table[top];
      end
      if (dhr >= 0 && code >= 0)
        rl_level[w] = (TMR === 1'b1) ? rl_tmr_table[dhr*CODES + code] : rl_table[dhr*CODES + code];
      if (stacks[w] >= 0 && dhr >= 0 && code >= 0) begin
        ml_level[w] = drooped(ml_level[w], share[w]);
        rl_level[w] = drooped(rl_level[w], share[w]);
      end

      if (CP !== 1'b1 || IG !== 1'b1 || RS !== 1'b0 || !in_order || !written[w] || expired || stacks[w] < 0 || dhr < 0
          || code < 0 || !test_pins_valid()
          || VDD - VSS > table_vdd * (1.0 + SUPPLY_TOL) || VDD - VSS < table_vdd * (1.0 - SUPPLY_TOL))
        decided[w] = 1'bx;
      else
        decided[w] = (ml_level[w] - rl_level[w] + offset[w] > 0.0);
      FLAG[w] <= #(decision_ns) decided[w];
    end
  end

endmodule
