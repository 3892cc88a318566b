// ------------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of nanta_ctrl around nanta_model
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

  // ----------------------------------------------------------------------------
  // Cycle timing (ns from the rising clock edge)
  // ----------------------------------------------------------------------------

  localparam real PERIOD           = 10.0;
  localparam real PIN_CHECK        = 0.5;
  localparam real RESET_FALL       = 1.5;
  localparam real INTERROGATE_RISE = 2.0;
  localparam real COMPARE_RISE     = 5.30;
  localparam real INTERROGATE_FALL = 5.90;
  localparam real COMPARE_FALL     = 9.5;
  localparam real DRIVE            = 1.0;

  // The macro needs 0.5 ns of WD and WDB setup and hold around the select.
  // The bench holds the controller to a whole clock each side instead, which
  // is what the three-clock write gives at zero delay.
  localparam real SETUP_MIN = PERIOD - 0.001;
  localparam real HOLD_MIN  = PERIOD - 0.001;

  localparam int RANDOM_CYCLES = 4000;
  localparam int MAX_CYCLES    = 12000;

  // ----------------------------------------------------------------------------
  // Controller, macro model and stimulus
  // ----------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        search = 1'b0, write = 1'b0, trim_load = 1'b0;
  logic [15:0] key = '0, mask = '0, write_data = '0, write_care = '0;
  logic [1:0]  dhr = '0;
  logic [3:0]  write_addr = '0;
  logic [2:0]  trim_code = '0;

  logic        ready, hit_valid, any_hit;
  logic [15:0] hits;
  logic [3:0]  hit_index;
  logic [15:0] SL, SLB, WD, WDB, WSEL, FLAG;
  logic        RF1, RF2, RF3;
  logic [2:0]  TRIM;
  logic        TMR, TMM;

  // the model flags X unless the supply is its level table's own
  real  VDD, VSS = 0.0;

  initial
    if (!$value$plusargs("vdd=%g", VDD))
      $fatal(1, "logic_tb: no +vdd given for the level table");
  logic RS = 1'b1, IG = 1'b0, CP = 1'b0;

  nanta_ctrl dut (
    .clk, .rst_n, .search, .key, .mask, .dhr, .ready, .trim_load, .trim_code,
    .write, .write_addr, .write_data, .write_care,
    .hit_valid, .hits, .any_hit, .hit_index,
    .SL, .SLB, .WD, .WDB, .WSEL, .RF1, .RF2, .RF3, .TRIM, .TMR, .TMM, .FLAG
  );

  nanta_model macro (
    .VDD, .VSS, .WL(WSEL), .WD, .WDB, .SL, .SLB, .RF1, .RF2, .RF3, .TRIM, .TMR, .TMM,
    .RS, .IG, .CP, .FLAG
  );

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Check counting
  // ----------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;
  int cycles   = 0;

  function automatic void check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("failure at %0.2f ns: %s", $realtime, what);
    end
  endfunction

  // Icarus 13 miscounts $countones of an expression (16'h0040 & 16'hfe7f
  // counts 7), so the bits are gathered in a variable first.
  function automatic int distance(input logic [15:0] value, care, search_key, search_mask);
    logic [15:0] counted;
    counted = (value ^ search_key) & care & ~search_mask;
    return $countones(counted);
  endfunction

  function automatic logic [2:0] thermometer(input logic [1:0] level);
    return level == 0 ? 3'b000 : level == 1 ? 3'b100 : level == 2 ? 3'b110 : 3'b111;
  endfunction

  // ----------------------------------------------------------------------------
  // Shadow of the controller and the stored words
  // ----------------------------------------------------------------------------

  logic [15:0] stored_value [16];
  logic [15:0] stored_care  [16];
  logic [15:0] written = '0;

  // inputs as they stand at the next rising edge, sampled at the falling one
  logic        pre_rst_n, pre_search, pre_write, pre_trim_load;
  logic [15:0] pre_key, pre_mask, pre_write_data, pre_write_care;
  logic [1:0]  pre_dhr;
  logic [3:0]  pre_write_addr;
  logic [2:0]  pre_trim_code;

  int          since_release = 0;
  int          write_phase   = 0;
  logic [3:0]  write_word    = '0;
  bit          search_cycle  = 0;
  bit          write_cycle   = 0;
  bit          result_due    = 0;
  bit          result_now    = 0;
  logic [15:0] due_hits      = '0, now_hits = '0, last_hits = '0;
  string       due_search    = "", now_search = "";
  logic [15:0] expect_SL     = '0, expect_SLB = '0, expect_WD = '0, expect_WDB = '0;
  logic [2:0]  expect_RF     = '0, expect_TRIM = 3'd4;
  int          searches_taken = 0, writes_taken = 0, results_checked = 0;
  int          at_dhr = 0, past_dhr = 0;

  function automatic bit expect_ready();
    return since_release >= 3 && write_phase != 1 && write_phase != 2;
  endfunction

  always @(negedge clk) begin
    pre_rst_n      = rst_n;
    pre_search     = search;
    pre_write      = write;
    pre_trim_load  = trim_load;
    pre_key        = key;
    pre_mask       = mask;
    pre_dhr        = dhr;
    pre_write_addr = write_addr;
    pre_write_data = write_data;
    pre_write_care = write_care;
    pre_trim_code  = trim_code;
  end

  function automatic void next_state();
    bit taken_write, taken_search, taken_trim;

    result_now   = result_due;
    now_hits     = due_hits;
    now_search   = due_search;
    result_due   = 0;
    search_cycle = 0;
    expect_SL    = '0;
    expect_SLB   = '0;

    if (!pre_rst_n) begin
      since_release = 0;
      write_phase   = 0;
      written       = '0;
      expect_WD     = '0;
      expect_WDB    = '0;
      expect_RF     = '0;
      expect_TRIM   = 3'd4;
      result_now    = 0;
      last_hits     = '0;
      write_cycle   = 0;
      return;
    end

    taken_write  = expect_ready() && pre_write;
    taken_search = expect_ready() && pre_search && !pre_write;
    taken_trim   = expect_ready() && pre_trim_load;
    if (since_release < 3) since_release++;

    // write sequence
    if (write_phase == 3) write_phase = 0;
    if (write_phase == 2) write_phase = 3;
    if (write_phase == 1) write_phase = 2;
    if (taken_write) begin
      write_phase               = 1;
      write_word                = pre_write_addr;
      expect_WD                 =  pre_write_data & pre_write_care;
      expect_WDB                = ~pre_write_data & pre_write_care;
      stored_value[write_word]  = pre_write_data;
      stored_care[write_word]   = pre_write_care;
      written[write_word]       = 1'b1;
      writes_taken++;
    end
    write_cycle = write_phase != 0;

    // search and its expected result
    if (taken_search) begin
      search_cycle = 1;
      expect_SL    =  pre_key & ~pre_mask;
      expect_SLB   = ~pre_key & ~pre_mask;
      expect_RF    = thermometer(pre_dhr);
      result_due   = 1;
      due_search   = $sformatf("key %h mask %h D_HR %0d", pre_key, pre_mask, pre_dhr);
      for (int word = 0; word < 16; word++) begin
        int apart;
        apart          = distance(stored_value[word], stored_care[word], pre_key, pre_mask);
        due_hits[word] = written[word] && apart <= pre_dhr;
        if (written[word] && apart == pre_dhr)     at_dhr++;
        if (written[word] && apart == pre_dhr + 1) past_dhr++;
      end
      searches_taken++;
    end

    if (taken_trim) expect_TRIM = pre_trim_code;
  endfunction

  // ----------------------------------------------------------------------------
  // Cycle checks at the pins
  // ----------------------------------------------------------------------------

  function automatic logic [3:0] lowest(input logic [15:0] flags);
    for (int word = 0; word < 16; word++)
      if (flags[word]) return 4'(word);
    return 4'd0;
  endfunction

  function automatic void check_cycle();
    logic [2:0] rf;
    rf = {RF1, RF2, RF3};

    // results
    check(hit_valid === result_now, $sformatf("hit_valid %b, expected %b", hit_valid, result_now));
    if (result_now) begin
      results_checked++;
      check(hits === now_hits, $sformatf("hits %h, expected %h (%s)", hits, now_hits, now_search));
      check(any_hit === |now_hits, $sformatf("any_hit %b, expected %b", any_hit, |now_hits));
      if (|now_hits)
        check(hit_index === lowest(now_hits),
              $sformatf("hit_index %0d, expected %0d (hits %h)", hit_index, lowest(now_hits), now_hits));
      last_hits = hits;
    end else
      check(hits === last_hits, $sformatf("hits %h changed to %h without a search", last_hits, hits));

    // search lines, thermometer and trim
    check((SL & SLB) === 16'h0000, $sformatf("SL %h and SLB %h both high", SL, SLB));
    check(SL === expect_SL && SLB === expect_SLB,
          $sformatf("SL %h SLB %h, expected %h %h", SL, SLB, expect_SL, expect_SLB));
    check(rf === 3'b000 || rf === 3'b100 || rf === 3'b110 || rf === 3'b111,
          $sformatf("RF %b is no thermometer code", rf));
    check(rf === expect_RF, $sformatf("RF %b, expected %b", rf, expect_RF));
    check(TRIM === expect_TRIM, $sformatf("TRIM %0d, expected %0d", TRIM, expect_TRIM));
    check(TMR === 1'b0 && TMM === 1'b0, $sformatf("test pins TMR %b TMM %b, expected low", TMR, TMM));

    // write port
    check(WSEL === (write_phase == 2 ? 16'(1) << write_word : 16'h0000),
          $sformatf("WSEL %h in write phase %0d of word %0d", WSEL, write_phase, write_word));
    check(!(search_cycle && WSEL !== 16'h0000), $sformatf("WSEL %h in a search cycle", WSEL));
    check(WD === expect_WD && WDB === expect_WDB,
          $sformatf("WD %h WDB %h, expected %h %h", WD, WDB, expect_WD, expect_WDB));
    check((WD & WDB) === 16'h0000, $sformatf("WD %h and WDB %h both high", WD, WDB));
    check(ready === expect_ready(), $sformatf("ready %b, expected %b", ready, expect_ready()));
  endfunction

  // ----------------------------------------------------------------------------
  // Macro cycle
  // ----------------------------------------------------------------------------

  // RS stays high through the three clocks of a write, with no interrogate or
  // compare, as in the transistor benches.
  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "no end after %0d cycles", MAX_CYCLES);
    next_state();
    RS = 1'b1;
    #(PIN_CHECK) check_cycle();
    if (!write_cycle) begin
      #(RESET_FALL - PIN_CHECK)                 RS = 1'b0;
      #(INTERROGATE_RISE - RESET_FALL)          IG = 1'b1;
      #(COMPARE_RISE - INTERROGATE_RISE)        CP = 1'b1;
      #(INTERROGATE_FALL - COMPARE_RISE)        IG = 1'b0;
      #(COMPARE_FALL - INTERROGATE_FALL)        CP = 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Write data setup and hold at the macro pins
  // ----------------------------------------------------------------------------

  realtime data_change = -1.0e9;
  realtime select_fall = -1.0e9;
  bit      hold_open   = 0;
  int      pulses      = 0;

  always @(WD or WDB) begin
    if (WSEL !== 16'h0000)
      check(0, $sformatf("WD %h WDB %h changed with WSEL %h high", WD, WDB, WSEL));
    else if (hold_open)
      check($realtime - select_fall >= HOLD_MIN,
            $sformatf("WD hold %0.2f ns after WSEL fell", $realtime - select_fall));
    hold_open   = 0;
    data_change = $realtime;
  end

  logic [15:0] select_before = '0;

  always @(WSEL) begin
    check(!$isunknown(WSEL) && $onehot0(WSEL), $sformatf("WSEL %b is not one-hot or zero", WSEL));
    if (select_before === 16'h0000 && WSEL !== 16'h0000) begin
      pulses++;
      check(!search_cycle, $sformatf("WSEL %h rose in a search cycle", WSEL));
      check($realtime - data_change >= SETUP_MIN,
            $sformatf("WD setup %0.2f ns before WSEL rose", $realtime - data_change));
    end
    if (select_before !== 16'h0000 && WSEL === 16'h0000) begin
      select_fall = $realtime;
      hold_open   = 1;
    end
    select_before = WSEL;
  end

  // ----------------------------------------------------------------------------
  // Stimulus tasks
  // ----------------------------------------------------------------------------

  int seed  = 1;
  int start = 1;

  function automatic logic [15:0] random16();
    return 16'($random(seed));
  endfunction

  function automatic int below(input int limit);
    return int'($unsigned($random(seed)) % limit);
  endfunction

  // a word of count bits, at random places
  function automatic logic [15:0] random_bits(input int count);
    logic [15:0] bits;
    bits = '0;
    while ($countones(bits) < count) bits[below(16)] = 1'b1;
    return bits;
  endfunction

  task automatic wait_taken();
    bit was_ready;
    do begin
      @(negedge clk) was_ready = ready;
      @(posedge clk) #(DRIVE);
    end while (!was_ready);
  endtask

  task automatic idle(input int count);
    repeat (count) @(posedge clk) #(DRIVE);
  endtask

  task automatic store(input logic [3:0] address, input logic [15:0] data, care);
    write      = 1'b1;
    write_addr = address;
    write_data = data;
    write_care = care;
    wait_taken();
    write      = 1'b0;
    write_data = random16();
    write_care = random16();
  endtask

  task automatic find(input logic [15:0] search_key, search_mask, input logic [1:0] level);
    search = 1'b1;
    key    = search_key;
    mask   = search_mask;
    dhr    = level;
    wait_taken();
    search = 1'b0;
    key    = random16();
    mask   = random16();
    dhr    = 2'(below(4));
  endtask

  task automatic load_trim(input logic [2:0] code);
    trim_load = 1'b1;
    trim_code = code;
    wait_taken();
    trim_load = 1'b0;
    trim_code = 3'(below(8));
  endtask

  task automatic reset_controller(input int count);
    rst_n = 1'b0;
    idle(count);
    rst_n = 1'b1;
  endtask

  // a key at exactly the given distance from a stored word, with masked bits
  // and flips on don't-care and masked bits that must not count
  task automatic near_key(input logic [3:0] word, input int count, input int masked,
                          output logic [15:0] search_key, search_mask);
    logic [15:0] counted, flips;
    int          bit_index;
    search_mask = random_bits(masked);
    counted     = stored_care[word] & ~search_mask;
    if (count > $countones(counted)) count = $countones(counted);
    flips = '0;
    while ($countones(flips) < count) begin
      bit_index = below(16);
      if (counted[bit_index]) flips[bit_index] = 1'b1;
    end
    search_key = (stored_value[word] ^ flips) ^ (random16() & ~counted);
    check(distance(stored_value[word], stored_care[word], search_key, search_mask) == count,
          $sformatf("directed key at distance %0d from word %0d built wrongly", count, word));
  endtask

  // ----------------------------------------------------------------------------
  // Directed cases
  // ----------------------------------------------------------------------------

  task automatic distance_cases();
    logic [15:0] search_key, search_mask;
    for (int word = 0; word < 16; word++)
      store(4'(word), random16(), ~random_bits(word % 5));
    for (int level = 0; level < 4; level++)
      for (int word = 0; word < 16; word += 3)
        for (int step = 0; step < 2; step++)
          for (int masked = 0; masked < 6; masked += 5) begin
            near_key(4'(word), level + step, masked, search_key, search_mask);
            find(search_key, search_mask, 2'(level));
          end
  endtask

  task automatic every_word_cases();
    logic [15:0] pattern;
    pattern = 16'hC3A5;

    // all words hit, then none
    for (int word = 0; word < 16; word++) store(4'(word), pattern, 16'hFFFF);
    for (int level = 0; level < 4; level++) find(pattern, 16'h0000, 2'(level));
    for (int level = 0; level < 4; level++) find(~pattern, 16'h0000, 2'(level));
    find(~pattern, 16'hFFFF, 2'd0);

    // only the highest word hits
    for (int word = 0; word < 15; word++) store(4'(word), pattern ^ random_bits(4 + word % 8), 16'hFFFF);
    store(4'd15, pattern, 16'hFFFF);
    for (int level = 0; level < 4; level++) find(pattern, 16'h0000, 2'(level));
    find(pattern ^ 16'h0001, 16'h0000, 2'd0);

    // lowest flagged word at every position, alone and with all above it
    for (int word = 0; word < 16; word++) store(4'(word), 16'((32'd1 << word) - 1), 16'hFFFF);
    for (int word = 0; word < 16; word++) begin
      find(16'((32'd1 << word) - 1), 16'h0000, 2'd0);
      find(16'((32'd1 << word) - 1), 16'(16'hFFFF << word), 2'd0);
    end
  endtask

  task automatic rewrite_cases();
    logic [15:0] first, second;
    first  = 16'h0F0F;
    second = 16'hF0F0;
    store(4'd5, first, 16'hFFFF);
    find(first, 16'h0000, 2'd0);
    store(4'd5, second, 16'hFFFF);
    find(first, 16'h0000, 2'd3);
    find(second, 16'h0000, 2'd0);

    // back-to-back writes to neighbours, then an all-don't-care word
    store(4'd6, first, 16'hFFFF);
    store(4'd7, second, 16'hFFFF);
    store(4'd8, 16'h0000, 16'h0000);
    find(first, 16'h0000, 2'd0);
    find(second, 16'h0000, 2'd0);
  endtask

  task automatic trim_cases();
    logic [15:0] search_key, search_mask;
    for (int code = 0; code < 8; code++) begin
      load_trim(3'(code));
      for (int level = 0; level < 4; level++) begin
        near_key(4'(code), level, 2, search_key, search_mask);
        find(search_key, search_mask, 2'(level));
        near_key(4'(code), level + 1, 2, search_key, search_mask);
        find(search_key, search_mask, 2'(level));
      end
    end
    load_trim(3'd4);
  endtask

  // requests refused while a write runs, and a write that wins over a search
  task automatic request_cases();
    store(4'd9, 16'h1234, 16'hFFFF);
    search = 1'b1; key = 16'h1234; mask = 16'h0000; dhr = 2'd0;
    write  = 1'b1; write_addr = 4'd10; write_data = 16'h4321; write_care = 16'hFFFF;
    @(posedge clk) #(DRIVE);
    write  = 1'b0;
    repeat (3) @(posedge clk) #(DRIVE);
    search = 1'b0;
    find(16'h4321, 16'h0000, 2'd0);
    find(16'h1234, 16'h0000, 2'd0);
  endtask

  // trim loads made in the first clock after reset and while a write runs
  task automatic trim_wait_cases();
    rst_n = 1'b0;
    idle(3);
    rst_n = 1'b1;
    load_trim(3'd2);
    store(4'd7, 16'hF0F0, 16'hFFFF);
    store(4'd8, 16'h0000, 16'h0000);
    find(16'hF0F0, 16'h0000, 2'd1);
    write = 1'b1; write_addr = 4'd11; write_data = 16'h0F0F; write_care = 16'hFFFF;
    @(posedge clk) #(DRIVE);
    write = 1'b0;
    load_trim(3'd6);
    find(16'h0F0F, 16'h0000, 2'd0);
    load_trim(3'd4);
  endtask

  task automatic reset_cases();
    reset_controller(3);
    find(16'h1234, 16'hFFFF, 2'd3);
    find(16'h4321, 16'h0000, 2'd3);
    store(4'd3, 16'h4321, 16'hFFFF);
    find(16'h4321, 16'hFFFF, 2'd0);
  endtask

  // ----------------------------------------------------------------------------
  // Random cycles
  // ----------------------------------------------------------------------------

  // Requests are drawn every cycle whatever ready shows, so refused requests
  // and writes that win over searches come up as well.
  task automatic random_cycles(input int count);
    logic [15:0] search_key, search_mask;
    int choice;
    repeat (count) begin
      choice    = below(16);
      search    = choice < 9;
      write     = choice >= 8 && choice < 12;
      trim_load = below(32) == 0;
      trim_code = 3'(below(8));
      dhr       = 2'(below(4));
      if (search && written != 0) begin
        int word;
        do word = below(16); while (!written[word]);
        near_key(4'(word), below(6), below(2) == 0 ? below(6) : 0, search_key, search_mask);
        key  = search_key;
        mask = search_mask;
      end else begin
        key  = random16();
        mask = random16() & random16() & random16();
      end
      write_addr = 4'(below(16));
      write_data = random16();
      write_care = ~(random16() & random16() & random16());
      @(posedge clk) #(DRIVE);
    end
    search    = 1'b0;
    write     = 1'b0;
    trim_load = 1'b0;
    idle(4);
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    start = seed;

    @(posedge clk) #(DRIVE);
    reset_controller(3);

    // nothing written yet
    find(16'h0000, 16'hFFFF, 2'd0);
    find(16'hFFFF, 16'h0000, 2'd3);

    distance_cases();
    every_word_cases();
    rewrite_cases();
    trim_cases();
    request_cases();
    trim_wait_cases();
    reset_cases();
    random_cycles(RANDOM_CYCLES);
    load_trim(3'd1);
    random_cycles(RANDOM_CYCLES / 4);
    idle(2);

    if (hold_open)
      check($realtime - select_fall >= HOLD_MIN,
            $sformatf("WD hold %0.2f ns after the last WSEL fall", $realtime - select_fall));

    $display("seed = %0d", start);
    $display("cycles = %0d", cycles);
    $display("searches = %0d", searches_taken);
    $display("results = %0d", results_checked);
    $display("flags_at_dhr = %0d", at_dhr);
    $display("flags_at_dhr_plus_one = %0d", past_dhr);
    $display("writes = %0d", writes_taken);
    $display("pulses = %0d", pulses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
