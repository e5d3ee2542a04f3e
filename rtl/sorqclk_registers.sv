// APB3 register block of the clock IP.
module sorqclk_registers (
  input  logic        clk,
  input  logic        rst_n,

  // APB3
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // CONTROL
  output logic        start,
  output logic        manual,
  output logic        soft_reset,   // one clk cycle
  output logic [1:0]  icp,
  output logic [2:0]  band,
  output logic [4:0]  trim_i,
  output logic [4:0]  trim_q,
  output logic        rate,
  output logic        rate_hold,
  output logic        rate_change,  // one clk cycle, a RATE write that moved rate or hold
  output logic [13:0] codes,        // CODES of the present rate

  // SEQUENCER WRITES, automatic mode only
  input  logic        band_write,
  input  logic [2:0]  band_value,
  input  logic        trim_write,
  input  logic [4:0]  trim_i_value,
  input  logic [4:0]  trim_q_value,
  input  logic        codes_write,  // to CODES of the present rate
  input  logic [13:0] codes_value,

  // STATUS
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        search_failed,
  input  logic        lock_failed,
  input  logic        trim_failed,
  input  logic        fb_dead,
  input  logic [9:0]  count
);

  localparam logic [7:0] CTRL    = 8'h00;
  localparam logic [7:0] PUMP    = 8'h04;
  localparam logic [7:0] BAND    = 8'h08;
  localparam logic [7:0] TRIM_I  = 8'h0C;
  localparam logic [7:0] TRIM_Q  = 8'h10;
  localparam logic [7:0] STATUS  = 8'h14;
  localparam logic [7:0] COUNT   = 8'h18;
  localparam logic [7:0] RATE    = 8'h1C;
  localparam logic [7:0] CODES0  = 8'h20;
  localparam logic [7:0] CODES1  = 8'h24;

  logic        access, mapped, write;
  logic [13:0] codes0, codes1;  // valid, band[3:1], trim_i[8:4], trim_q[13:9]

  always_comb begin
    case (paddr)
      CTRL, PUMP, BAND, TRIM_I, TRIM_Q, STATUS, COUNT, RATE, CODES0, CODES1: mapped = 1'b1;
      default:                                                           mapped = 1'b0;
    endcase
  end

  assign codes = rate ? codes1 : codes0;

  assign access  = psel && penable;
  assign write   = access && pwrite && mapped;
  assign pready  = 1'b1;
  assign pslverr = access && !mapped;

  // CONFIGURATION
  // Band and trims belong to the sequencer in automatic mode, so bus writes to
  // them are ignored there and a locked loop cannot be disturbed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start      <= 1'b1;
      manual     <= 1'b0;
      soft_reset <= 1'b0;
      icp        <= 2'd1;
      band       <= 3'd4;
      trim_i     <= 5'd16;
      trim_q     <= 5'd16;
    end else begin
      soft_reset <= 1'b0;

      // A soft reset restarts the sequence on the mode already set, so its write
      // leaves start and mode alone whatever bits 0 and 1 carry.
      if (write && paddr == CTRL) begin
        if (pwdata[2]) begin
          soft_reset <= 1'b1;
        end else begin
          start  <= pwdata[0];
          manual <= pwdata[1];
        end
      end
      if (write && paddr == PUMP)
        icp <= pwdata[1:0];

      if (!manual && band_write)
        band <= band_value;
      else if (manual && write && paddr == BAND)
        band <= pwdata[2:0];

      if (!manual && trim_write) begin
        trim_i <= trim_i_value;
        trim_q <= trim_q_value;
      end else if (manual && write) begin
        if (paddr == TRIM_I)
          trim_i <= pwdata[4:0];
        if (paddr == TRIM_Q)
          trim_q <= pwdata[4:0];
      end
    end
  end

  // RATE AND STORED CODES
  // RATE keeps its value through a soft reset, which clears CODES.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rate        <= 1'b0;
      rate_hold   <= 1'b0;
      rate_change <= 1'b0;
      codes0      <= '0;
      codes1      <= '0;
    end else begin
      rate_change <= 1'b0;
      if (write && paddr == RATE) begin
        rate        <= pwdata[0];
        rate_hold   <= pwdata[1];
        rate_change <= pwdata[1:0] != {rate_hold, rate};
      end

      if (write && paddr == CTRL && pwdata[2]) begin
        codes0 <= '0;
        codes1 <= '0;
      end else if (codes_write) begin
        if (rate)
          codes1 <= codes_value;
        else
          codes0 <= codes_value;
      end else if (write && paddr == CODES0) begin
        codes0 <= pwdata[13:0];
      end else if (write && paddr == CODES1) begin
        codes1 <= pwdata[13:0];
      end
    end
  end

  // READ BACK
  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        CTRL:    prdata[1:0] = {manual, start};
        PUMP:    prdata[1:0] = icp;
        BAND:    prdata[2:0] = band;
        TRIM_I:  prdata[4:0] = trim_i;
        TRIM_Q:  prdata[4:0] = trim_q;
        STATUS:  prdata[7:0] = {fb_dead, trim_failed, lock_failed, search_failed, locked, state};
        COUNT:   prdata[9:0] = count;
        RATE:    prdata[1:0] = {rate_hold, rate};
        CODES0:  prdata[13:0] = codes0;
        CODES1:  prdata[13:0] = codes1;
        default: prdata = '0;
      endcase
    end
  end

endmodule
