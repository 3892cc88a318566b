// ------------------------------------------------------------------------------
// nanta_ctrl.sv  synchronous control logic of the NANTA macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module nanta_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  // search port
  input  logic        search,
  input  logic [15:0] key,
  input  logic [15:0] mask,
  input  logic [1:0]  dhr,
  output logic        ready,
  // trim port
  input  logic        trim_load,
  input  logic [2:0]  trim_code,
  // write port
  input  logic        write,
  input  logic [3:0]  write_addr,
  input  logic [15:0] write_data,
  input  logic [15:0] write_care,
  // results
  output logic        hit_valid,
  output logic [15:0] hits,
  output logic        any_hit,
  output logic [3:0]  hit_index,
  // macro side
  output logic [15:0] SL, SLB, WD, WDB,
  output logic [15:0] WSEL,
  output logic        RF1, RF2, RF3,
  output logic [2:0]  TRIM,
  output logic        TMR, TMM,
  input  logic [15:0] FLAG
);

  localparam logic [2:0] TRIM_CENTRE = 3'd4;

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    SETUP = 2'd1,
    PULSE = 2'd2
  } write_state_t;

  // ----------------------------------------------------------------------------
  // Reset synchronizer
  // ----------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ----------------------------------------------------------------------------
  // Requests
  // ----------------------------------------------------------------------------

  // A write asserted with a search in the same cycle wins. The dropped search
  // gives no hit_valid, whereas a dropped write would leave no trace.
  logic write_take, search_take;

  assign write_take  = ready && write;
  assign search_take = ready && search && !write;

  // ----------------------------------------------------------------------------
  // Search register and thermometer encoder
  // ----------------------------------------------------------------------------

  logic [2:0] thermometer;

  always_comb
    case (dhr)
      2'd0:    thermometer = 3'b000;
      2'd1:    thermometer = 3'b100;
      2'd2:    thermometer = 3'b110;
      default: thermometer = 3'b111;
    endcase

  // SL and SLB return low on every cycle without a search, so a write cycle
  // sees every search device off.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      SL            <= '0;
      SLB           <= '0;
      {RF1,RF2,RF3} <= 3'b000;
    end else if (search_take) begin
      SL            <=  key & ~mask;
      SLB           <= ~key & ~mask;
      {RF1,RF2,RF3} <= thermometer;
    end else begin
      SL            <= '0;
      SLB           <= '0;
    end

  // ----------------------------------------------------------------------------
  // Trim register
  // ----------------------------------------------------------------------------

  // A load is taken only while ready, as every other request, so one made
  // in the clocks after reset or during a write waits instead of being lost
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                TRIM <= TRIM_CENTRE;
    else if (trim_load && ready) TRIM <= trim_code;

  // test pins, low in normal use
  assign TMR = 1'b0;
  assign TMM = 1'b0;

  // ----------------------------------------------------------------------------
  // Write sequence
  // ----------------------------------------------------------------------------

  // WD and WDB load at the request and then hold until the next write, so the
  // clock after the select pulse keeps the data at the pins. Both low as an
  // idle value would store don't care under any stray select.
  write_state_t state;
  logic [3:0]   address;
  logic [15:0]  valid;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state   <= IDLE;
      ready   <= 1'b0;
      address <= '0;
      WD      <= '0;
      WDB     <= '0;
      WSEL    <= '0;
      valid   <= '0;
    end else
      case (state)
        IDLE:
          if (write_take) begin
            state   <= SETUP;
            ready   <= 1'b0;
            address <= write_addr;
            WD      <=  write_data & write_care;
            WDB     <= ~write_data & write_care;
          end else
            ready   <= 1'b1;
        SETUP: begin
          state          <= PULSE;
          WSEL[address]  <= 1'b1;
        end
        default: begin
          state          <= IDLE;
          ready          <= 1'b1;
          WSEL           <= '0;
          valid[address] <= 1'b1;
        end
      endcase

  // ----------------------------------------------------------------------------
  // Flag register and priority encoder
  // ----------------------------------------------------------------------------

  // FLAG of a word never written is undefined, so the valid bit masks it
  // before it reaches any register.
  logic        pending;
  logic [15:0] flagged;
  logic [3:0]  lowest;

  assign flagged = FLAG & valid;

  always_comb begin
    lowest = '0;
    for (int word = 15; word >= 0; word--)
      if (flagged[word]) lowest = 4'(word);
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pending   <= 1'b0;
      hit_valid <= 1'b0;
      hits      <= '0;
      any_hit   <= 1'b0;
      hit_index <= '0;
    end else begin
      pending   <= search_take;
      hit_valid <= pending;
      if (pending) begin
        hits      <= flagged;
        any_hit   <= |flagged;
        hit_index <= lowest;
      end
    end

endmodule
