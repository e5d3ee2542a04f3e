// Reset release to each final status of the logic, counted in clk edges, with forced detection failures.
`timescale 1ps / 1fs

module status_times_tb;

  // SCENARIO
  real    base_hz = 7.64e9;  // VCO at band 0, rising by step_hz a band
  real    step_hz = 0.1e9;
  integer high_failures = 0;  // vctrl_high in the last cycle of the first detections
  integer wide_failures = 0;  // then wide alone in the last cycle of the next ones
  integer limit = 3000;
  integer no_fb = 0;          // fb never starts
  integer rate = 0;           // RATE written in the bias wait
  integer relock = 0;         // after lock, CODES1 written and the two-write change to rate 1
  integer restore = 0;        // CODES of the rate written valid in the bias wait, band 4
  logic   measuring = 1'b0;   // counting from the hold-clear write

  logic clk = 1'b0, rst_n = 1'b0, fb = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic pready, pslverr;
  logic en, hold, clear, mon_clk, det_clk, det_swap, locked, rate_out;
  logic [2:0] band;
  logic [1:0] icp;
  logic [4:0] trim_i, trim_q;

  sorqclk_logic dut (
    .clk(clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .fb(fb), .wide(1'b0), .vctrl_high(1'b0), .vctrl_low(1'b0), .duty_i(1'b0), .duty_q(1'b0),
    .en(en), .band(band), .rate(rate_out), .icp(icp), .hold(hold), .clear(clear), .mon_clk(mon_clk),
    .det_clk(det_clk), .det_swap(det_swap), .trim_i(trim_i), .trim_q(trim_q), .locked(locked)
  );

  // CLOCKS
  always #4167 clk = ~clk;  // 120 MHz to 0.1 ps

  always begin
    #(16.0e12 / (base_hz + step_hz * band)) fb = no_fb ? 1'b0 : ~fb;
  end

  // FORCED FLAGS
  // The synchronised flags are forced, so each lands exactly in the last cycle of a detection.
  logic high_flag = 1'b0, wide_flag = 1'b0;
  integer failures = 0;

  initial begin
    force dut.high_sync = high_flag;
    force dut.wide_sync = wide_flag;
  end

  always @(negedge clk) begin
    high_flag <= 1'b0;
    wide_flag <= 1'b0;
    if (dut.sequencer.state == 3'd4 && dut.sequencer.timer == dut.sequencer.detect_end) begin
      if (failures < high_failures)
        high_flag <= 1'b1;
      else if (failures < high_failures + wide_failures)
        wide_flag <= 1'b1;
      if (failures < high_failures + wide_failures)
        failures = failures + 1;
    end
  end

  // APB WRITE
  task automatic write(input logic [7:0] address, input logic [31:0] data);
    @(posedge clk);
    psel <= 1'b1;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= data;
    @(posedge clk);
    penable <= 1'b1;
    @(posedge clk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  // COUNT
  integer edges = 0, windows = 0;

  initial begin
    void'($value$plusargs("rate=%d", rate));
    void'($value$plusargs("relock=%d", relock));
    void'($value$plusargs("restore=%d", restore));
    wait (rst_n);
    if (rate) begin
      repeat (10) @(posedge clk);
      write(8'h1C, rate);
    end
    if (restore)
      write(rate ? 8'h24 : 8'h20, 32'h1 | 32'd4 << 1 | 32'd16 << 4 | 32'd16 << 9);
    if (relock) begin
      wait (locked);
      write(8'h24, 32'h1 | 32'(band) << 1 | 32'd16 << 4 | 32'd16 << 9);
      write(8'h1C, 32'h3);
      repeat (12) @(posedge clk);
      write(8'h1C, 32'h1);
      edges = 0;
      windows = 0;
      measuring = 1'b1;
    end
  end

  initial begin
    void'($value$plusargs("base_hz=%f", base_hz));
    void'($value$plusargs("high_failures=%d", high_failures));
    void'($value$plusargs("wide_failures=%d", wide_failures));
    void'($value$plusargs("no_fb=%d", no_fb));
    repeat (4) @(posedge clk);
    #1000 rst_n = 1'b1;
    while (edges < limit) begin
      @(posedge clk);
      edges = edges + 1;
      #1;
      if (dut.sequencer.state == 3'd2 && dut.sequencer.timer == 10'd0)
        windows = windows + 1;
      if ((locked && (!relock || measuring)) || dut.sequencer.search_failed || dut.sequencer.lock_failed || dut.sequencer.fb_lost) begin
        $display("status locked=%0d search_failed=%0d lock_failed=%0d fb_lost=%0d edges=%0d windows=%0d failures=%0d band=%0d",
                 locked, dut.sequencer.search_failed, dut.sequencer.lock_failed, dut.sequencer.fb_lost,
                 edges, windows, failures, band);
        $finish;
      end
    end
    $display("status none edges=%0d", edges);
    $finish;
  end

endmodule
