// ------------------------------------------------------------------------------
// logic_reset_tb.sv  reset bench of nanta_ctrl for unknown outputs
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD   = 10.0;
  localparam int  EPISODES = 12;
  localparam int  OUTPUTS  = 111;

  // ----------------------------------------------------------------------------
  // Controller
  // ----------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        rst_n;
  logic        search, write, trim_load;
  logic [15:0] key, mask, write_data, write_care, FLAG;
  logic [1:0]  dhr;
  logic [3:0]  write_addr;
  logic [2:0]  trim_code;

  logic        ready, hit_valid, any_hit;
  logic [15:0] hits;
  logic [3:0]  hit_index;
  logic [15:0] SL, SLB, WD, WDB, WSEL;
  logic        RF1, RF2, RF3;
  logic [2:0]  TRIM;
  logic        TMR, TMM;

  nanta_ctrl dut (
    .clk, .rst_n, .search, .key, .mask, .dhr, .ready, .trim_load, .trim_code,
    .write, .write_addr, .write_data, .write_care,
    .hit_valid, .hits, .any_hit, .hit_index,
    .SL, .SLB, .WD, .WDB, .WSEL, .RF1, .RF2, .RF3, .TRIM, .TMR, .TMM, .FLAG
  );

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Output checks
  // ----------------------------------------------------------------------------

  int unknown_outputs = 0;
  int reset_checks    = 0;
  int reset_failures  = 0;

  // every output bit, in port order
  function automatic logic [OUTPUTS-1:0] outputs();
    return {ready, hit_valid, hits, any_hit, hit_index, SL, SLB, WD, WDB, WSEL, RF1, RF2, RF3, TRIM, TMR, TMM};
  endfunction

  function automatic void check_known(input string when);
    logic [OUTPUTS-1:0] now;
    int                 unknown;
    now     = outputs();
    unknown = 0;
    for (int k = 0; k < OUTPUTS; k++) begin
      reset_checks++;
      if (now[k] === 1'bx || now[k] === 1'bz) unknown++;
    end
    if (unknown > 0)
      $display("unknown at %0.2f ns: %0d output bits %s: %b", $realtime, unknown, when, now);
    unknown_outputs += unknown;
  endfunction

  function automatic void check_value(input bit pass, input string what);
    if (!pass) begin
      reset_failures++;
      $display("failure at %0.2f ns: %s", $realtime, what);
    end
  endfunction

  // registers at their reset values, with no search result and no write
  function automatic void check_cleared(input string when, input bit ready_expected);
    check_value(WSEL === '0 && SL === '0 && SLB === '0,
                $sformatf("%s: WSEL %h SL %h SLB %h not low", when, WSEL, SL, SLB));
    check_value(hit_valid === 1'b0 && hits === '0 && any_hit === 1'b0 && hit_index === '0,
                $sformatf("%s: results %b %h %b %0d not clear", when, hit_valid, hits, any_hit, hit_index));
    check_value(WD === '0 && WDB === '0 && {RF1, RF2, RF3} === 3'b000,
                $sformatf("%s: WD %h WDB %h RF %b not low", when, WD, WDB, {RF1, RF2, RF3}));
    check_value(TRIM === 3'd4, $sformatf("%s: TRIM %b, not code 4", when, TRIM));
    check_value(TMR === 1'b0 && TMM === 1'b0, $sformatf("%s: TMR %b TMM %b not low", when, TMR, TMM));
    check_value(ready === ready_expected, $sformatf("%s: ready %b, expected %b", when, ready, ready_expected));
  endfunction

  // ----------------------------------------------------------------------------
  // Input drive
  // ----------------------------------------------------------------------------

  int seed = 1;

  function automatic logic [15:0] random16();
    return 16'($random(seed));
  endfunction

  task automatic drive_unknown();
    {search, write, trim_load} = 'x;
    {key, mask, write_data, write_care, FLAG} = 'x;
    {dhr, write_addr, trim_code} = 'x;
  endtask

  task automatic drive_random();
    {search, write, trim_load} = 3'(random16());
    {key, mask, write_data, write_care, FLAG} = {random16(), random16(), random16(), random16(), random16()};
    {dhr, write_addr, trim_code} = 9'(random16());
  endtask

  // requests low and every data input unknown, FLAG included, because a word
  // never written gives an undefined flag
  task automatic drive_idle();
    drive_unknown();
    {search, write, trim_load} = 3'b000;
  endtask

  // ----------------------------------------------------------------------------
  // Reset episodes
  // ----------------------------------------------------------------------------

  // The reset is asserted and released away from the clock edges, with the
  // inputs unknown or random throughout, and the outputs are read just before
  // the release and after each clock until ready rises.
  task automatic episode(input int number, input bit unknown_inputs, input int busy_cycles,
                         input bit during_select);
    realtime offset;

    repeat (busy_cycles) begin
      @(posedge clk) #1;
      drive_random();
    end

    // a write brought to its select pulse, which the reset must cut
    if (during_select) begin
      {search, write, trim_load} = 3'b000;
      repeat (3) @(posedge clk) #1;
      write = 1'b1;
      @(posedge clk) #1;
      write = 1'b0;
      @(posedge clk) #1;
      check_value(WSEL !== '0, $sformatf("no select pulse before reset %0d", number));
    end

    offset = 1.0 + (number % 7);
    #(offset);
    rst_n = 1'b0;

    repeat (3) begin
      if (unknown_inputs) drive_unknown(); else drive_random();
      @(posedge clk) #2;
    end
    #(PERIOD - 3.0);
    check_known($sformatf("at the end of reset %0d", number));
    check_cleared($sformatf("reset %0d", number), 1'b0);

    #0.5;
    rst_n = 1'b1;
    drive_idle();
    for (int clock = 1; clock <= 4; clock++) begin
      @(posedge clk) #0.5;
      check_known($sformatf("%0d clocks after reset %0d", clock, number));
      check_cleared($sformatf("%0d clocks after reset %0d", clock, number), clock >= 3);
    end

    // a search over words never written, whose FLAG is unknown
    search = 1'b1;
    key    = random16();
    mask   = random16();
    dhr    = 2'(random16());
    @(posedge clk) #0.5;
    drive_idle();
    @(posedge clk) #0.5;
    check_known($sformatf("at the result of a search after reset %0d", number));
    check_value(hit_valid === 1'b1 && hits === '0 && any_hit === 1'b0,
                $sformatf("search after reset %0d: hit_valid %b hits %h any_hit %b",
                          number, hit_valid, hits, any_hit));
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    // rst_n itself unknown until the first reset
    rst_n = 1'bx;
    drive_unknown();
    #(2.3 * PERIOD);
    episode(0, 1, 0, 0);

    for (int number = 1; number < EPISODES; number++)
      episode(number, number % 3 == 0, 2 + number, number % 4 == 1);

    $display("reset_failures = %0d", reset_failures);
    $display("reset_checks = %0d", reset_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
