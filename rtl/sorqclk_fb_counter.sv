// Window counters and activity toggle clocked by the divided-down feedback clock.
module sorqclk_fb_counter #(
  parameter int WIDTH = 10
) (
  input  logic             fb,
  input  logic             rst_n,
  input  logic             count_clear,   // clk domain, asynchronous clear
  input  logic             count_enable,  // clk domain, synchronised here
  output logic [WIDTH-1:0] count,         // rising and falling edges
  output logic             toggle
);

  logic             fb_rst_meta, fb_rst_n;
  logic             fall_rst_meta, fall_rst_n;
  logic             enable_meta, enable_sync;
  logic             fall_enable_meta, fall_enable_sync;
  logic [WIDTH-2:0] rises, falls;
  logic [2:0]       edges;

  // RESET RELEASE IN THE FB DOMAIN
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_rst_meta <= 1'b0;
      fb_rst_n    <= 1'b0;
    end else begin
      fb_rst_meta <= 1'b1;
      fb_rst_n    <= fb_rst_meta;
    end
  end

  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fall_rst_meta <= 1'b0;
      fall_rst_n    <= 1'b0;
    end else begin
      fall_rst_meta <= 1'b1;
      fall_rst_n    <= fall_rst_meta;
    end
  end

  // START AND STOP
  // Each edge has its own synchroniser, so each counter's window starts and
  // stops on its own edge and the two windows differ by half an fb period.
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= count_enable;
      enable_sync <= enable_meta;
    end
  end

  always_ff @(negedge fb or negedge fall_rst_n) begin
    if (!fall_rst_n) begin
      fall_enable_meta <= 1'b0;
      fall_enable_sync <= 1'b0;
    end else begin
      fall_enable_meta <= count_enable;
      fall_enable_sync <= fall_enable_meta;
    end
  end

  // WINDOW COUNTS
  // The clear comes straight from a clk-domain flop. It is only released while
  // counting is stopped, so a release close to an fb edge still leaves zero.
  always_ff @(posedge fb or posedge count_clear) begin
    if (count_clear)
      rises <= '0;
    else if (enable_sync && rises != '1)
      rises <= rises + 1'b1;
  end

  always_ff @(negedge fb or posedge count_clear) begin
    if (count_clear)
      falls <= '0;
    else if (fall_enable_sync && falls != '1)
      falls <= falls + 1'b1;
  end

  // Each counter is a bit narrower than the sum and stops at its top, so the
  // sum cannot wrap.
  assign count = {1'b0, rises} + {1'b0, falls};

  // ACTIVITY TOGGLE
  // One flip every 8 fb edges, about every 4 clk cycles in lock. A flip on
  // every edge would alias with clk, which comes from the same crystal.
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      edges  <= '0;
      toggle <= 1'b0;
    end else begin
      edges <= edges + 1'b1;
      if (edges == 3'd7)
        toggle <= ~toggle;
    end
  end

endmodule
