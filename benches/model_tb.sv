// ------------------------------------------------------------------------------
// model_tb.sv  replays a pin schedule on nanta_model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

  real         vdd_level;
  logic [15:0] WL, WD, WDB, SL, SLB, FLAG;
  logic [2:0]  RF, TRIM;
  logic [1:0]  TM;
  logic        RS, IG, CP;

  nanta_model dut (
    .VDD (vdd_level), .VSS (0.0),
    .WL  (WL),  .WD  (WD),  .WDB (WDB),
    .SL  (SL),  .SLB (SLB),
    .RF1 (RF[2]), .RF2 (RF[1]), .RF3 (RF[0]),
    .TRIM(TRIM),
    .TMR (TM[1]), .TMM (TM[0]),
    .RS  (RS),  .IG  (IG),  .CP  (CP),
    .FLAG(FLAG)
  );

  reg [8*1024:1] stimulus_path;
  reg [8*256:1]  line;
  reg [7:0]      kind;
  int            handle, fields, number, index, word, position, samples;
  bit            complement;
  real           at;
  logic [15:0]   wl, wd, wdb, sl, slb;
  logic [2:0]    rf, trim;
  logic [1:0]    tm;
  logic          rs, ig, cp;

  initial begin
    {WL, WD, WDB, SL, SLB} = '0;
    RF = '0;
    TRIM = 3'd4;
    TM = '0;
    {RS, IG, CP} = 3'b100;

    if (!$value$plusargs("vdd=%g", vdd_level))
      $fatal(1, "model_tb: no +vdd");
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "model_tb: no +stimulus");
    handle = $fopen(stimulus_path, "r");
    if (handle == 0)
      $fatal(1, "model_tb: stimulus %0s cannot be opened", stimulus_path);

    // stimulus lines, times in ns from the start
    //   p TIME WL WD WDB SL SLB RF1RF2RF3 T2T1T0 TMRTMM RS IG CP   pin levels, buses in binary
    //   s TIME INDEX WORD                                    sample of one word
    //   k TIME WORD BIT COMPLEMENT                           gain cell stuck low from then on
    number = 0;
    samples = 0;
    while (!$feof(handle)) begin
      line = 0;
      if ($fgets(line, handle) == 0) break;
      number++;
      fields = $sscanf(line, "%c %g", kind, at);
      if (fields != 2)
        $fatal(1, "model_tb: stimulus line %0d is garbled", number);
      if (at < $realtime)
        $fatal(1, "model_tb: stimulus line %0d goes back in time", number);
      #(at - $realtime);

      if (kind == "p") begin
        fields = $sscanf(line, "%c %g %b %b %b %b %b %b %b %b %b %b %b",
                         kind, at, wl, wd, wdb, sl, slb, rf, trim, tm, rs, ig, cp);
        if (fields != 13)
          $fatal(1, "model_tb: stimulus line %0d is not a pin line", number);
        {WL, WD, WDB, SL, SLB, RF, TRIM, TM, RS, IG, CP} = {wl, wd, wdb, sl, slb, rf, trim, tm, rs, ig, cp};
      end else if (kind == "s") begin
        fields = $sscanf(line, "%c %g %d %d", kind, at, index, word);
        if (fields != 4 || word < 0 || word > 15)
          $fatal(1, "model_tb: stimulus line %0d is not a sample line", number);
        $display("sample %0d word %0d flag %b stacks %0d ml %.6f rl %.6f offset %.6f", index, word,
                 FLAG[word], dut.stacks[word], dut.ml_level[word], dut.rl_level[word], dut.offset[word]);
        samples++;
      end else if (kind == "k") begin
        fields = $sscanf(line, "%c %g %d %d %b", kind, at, word, position, complement);
        if (fields != 5)
          $fatal(1, "model_tb: stimulus line %0d is not a stuck-cell line", number);
        dut.stick_low(word, position, complement);
      end else begin
        $fatal(1, "model_tb: stimulus line %0d has unknown kind %c", number, kind);
      end
    end
    $fclose(handle);
    $display("done %0d", samples);
    $finish;
  end

endmodule
