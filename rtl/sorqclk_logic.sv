// Digital top of the clock IP: registers, sequencer and fb counter.
module sorqclk_logic (
  input  logic        clk,       // 120 MHz, same crystal as the reference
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

  // FROM THE ANALOG CORE
  input  logic        fb,
  input  logic        wide,
  input  logic        vctrl_high,
  input  logic        vctrl_low,
  input  logic        duty_i,
  input  logic        duty_q,

  // TO THE ANALOG CORE
  output logic        en,
  output logic [2:0]  band,
  output logic        rate,      // rate capacitor and the pump's rate step
  output logic [1:0]  icp,
  output logic        hold,
  output logic        clear,
  output logic        mon_clk,
  output logic        det_clk,
  output logic        det_swap,
  output logic [4:0]  trim_i,
  output logic [4:0]  trim_q,

  output logic        locked
);

  logic       reset_meta, reset_n;
  logic       start, manual, soft_reset;
  logic       count_clear, count_enable, toggle;
  logic [9:0] count, last_count;
  logic       toggle_sync, toggle_last, fb_dead, fb_lost;
  logic [4:0] idle_cycles;
  logic       wide_sync, high_sync, low_sync, duty_i_sync, duty_q_sync;
  logic       monitor_enable;
  logic       band_write, trim_write;
  logic [2:0] band_value, state;
  logic [4:0] trim_i_value, trim_q_value;
  logic       search_failed, lock_failed, trim_failed;
  logic        rate_hold, rate_change, codes_write;
  logic [13:0] codes, codes_value;

  // RESET
  // Asserted asynchronously, released on a clk edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // SYNCHRONISERS
  sorqclk_sync #(.WIDTH(6)) flags (
    .clk   (clk),
    .rst_n (reset_n),
    .in    ({toggle, wide, vctrl_high, vctrl_low, duty_i, duty_q}),
    .out   ({toggle_sync, wide_sync, high_sync, low_sync, duty_i_sync, duty_q_sync})
  );

  // FB ACTIVITY
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      toggle_last <= 1'b0;
      idle_cycles <= '0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last)
        idle_cycles <= '0;
      else if (!idle_cycles[4])
        idle_cycles <= idle_cycles + 1'b1;
    end
  end

  assign fb_dead = idle_cycles[4];  // 16 cycles without a flip

  sorqclk_fb_counter counter (
    .fb           (fb),
    .rst_n        (reset_n),
    .count_clear  (count_clear),
    .count_enable (count_enable),
    .count        (count),
    .toggle       (toggle)
  );

  sorqclk_registers registers (
    .clk           (clk),
    .rst_n         (reset_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .start         (start),
    .manual        (manual),
    .soft_reset    (soft_reset),
    .icp           (icp),
    .band          (band),
    .trim_i        (trim_i),
    .trim_q        (trim_q),
    .rate          (rate),
    .rate_hold     (rate_hold),
    .rate_change   (rate_change),
    .codes         (codes),
    .band_write    (band_write),
    .band_value    (band_value),
    .trim_write    (trim_write),
    .trim_i_value  (trim_i_value),
    .trim_q_value  (trim_q_value),
    .codes_write   (codes_write),
    .codes_value   (codes_value),
    .state         (state),
    .locked        (locked),
    .search_failed (search_failed),
    .lock_failed   (lock_failed),
    .trim_failed   (trim_failed),
    .fb_dead       (fb_dead || fb_lost),
    .count         (last_count)
  );

  sorqclk_sequencer sequencer (
    .clk            (clk),
    .rst_n          (reset_n),
    .soft_reset     (soft_reset),
    .start          (start),
    .manual         (manual),
    .band           (band),
    .trim_i         (trim_i),
    .trim_q         (trim_q),
    .rate           (rate),
    .rate_hold      (rate_hold),
    .rate_change    (rate_change),
    .codes          (codes),
    .codes_write    (codes_write),
    .codes_value    (codes_value),
    .count_clear    (count_clear),
    .count_enable   (count_enable),
    .count          (count),
    .fb_dead        (fb_dead),
    .wide           (wide_sync),
    .vctrl_high     (high_sync),
    .vctrl_low      (low_sync),
    .duty_i         (duty_i_sync),
    .duty_q         (duty_q_sync),
    .en             (en),
    .hold           (hold),
    .clear          (clear),
    .monitor_enable (monitor_enable),
    .det_clk        (det_clk),
    .det_swap       (det_swap),
    .band_write     (band_write),
    .band_value     (band_value),
    .trim_write     (trim_write),
    .trim_i_value   (trim_i_value),
    .trim_q_value   (trim_q_value),
    .state          (state),
    .locked         (locked),
    .search_failed  (search_failed),
    .lock_failed    (lock_failed),
    .trim_failed    (trim_failed),
    .fb_lost        (fb_lost),
    .last_count     (last_count)
  );

  // MONITOR CLOCK GATE
  sorqclk_clock_gate monitor_gate (
    .clk    (clk),
    .enable (monitor_enable),
    .gated  (mon_clk)
  );

endmodule
