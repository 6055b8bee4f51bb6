// =============================================================================
// reset_tb.sv   Outputs of whexa_ctrl left unknown by reset
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       fb_clk  = 1'b0;
  logic       rst_n   = 1'b1;
  logic       phase_wide = 1'b0;
  logic       wr_en   = 1'b0;
  logic [1:0] addr    = 2'd3;
  logic [7:0] wdata   = 8'd0;

  logic [7:0] rdata;
  logic       bias_en, en, pump_en, hold, div_rst, bypass, locked;
  logic [3:0] band;
  logic [2:0] p, s;

  whexa_ctrl dut (.*);

  always #10 ref_clk = ~ref_clk;

  // ------------------------------------------------------------- unknown outputs
  localparam int OUTPUTS = 11;
  logic [OUTPUTS-1:0] unknown = '0;
  logic               checking = 1'b0;

  always @(negedge ref_clk)
    if (checking)
      unknown <= unknown | {$isunknown(rdata), $isunknown(bias_en), $isunknown(en),
                            $isunknown(pump_en), $isunknown(hold), $isunknown(div_rst),
                            $isunknown(bypass), $isunknown(band), $isunknown(p),
                            $isunknown(s), $isunknown(locked)};

  // ------------------------------------------------------------- fb clock
  // fb_clk stays low until the ring would run, as with div_rst high.
  logic fb_running = 1'b0;
  always #10.7 if (fb_running) fb_clk = ~fb_clk;

  task automatic write(input logic [1:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    addr  = address;
    wdata = data;
    wr_en = 1'b1;
    @(negedge ref_clk);
    wr_en = 1'b0;
    addr  = 2'd3;
  endtask

  initial begin
    // registers unknown for two cycles, then reset
    repeat (2) @(posedge ref_clk);
    #3 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (3) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge ref_clk);

    // every register read back
    for (int a = 0; a < 4; a++) begin
      @(negedge ref_clk) addr = 2'(a);
      @(negedge ref_clk);
    end
    addr = 2'd3;

    // start-up with fb running
    write(2'd0, 8'h01);
    fb_running = 1'b1;
    repeat (400) @(posedge ref_clk);
    @(negedge ref_clk);

    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown[10]) $display("unknown: rdata");
    if (unknown[9])  $display("unknown: bias_en");
    if (unknown[8])  $display("unknown: en");
    if (unknown[7])  $display("unknown: pump_en");
    if (unknown[6])  $display("unknown: hold");
    if (unknown[5])  $display("unknown: div_rst");
    if (unknown[4])  $display("unknown: bypass");
    if (unknown[3])  $display("unknown: band");
    if (unknown[2])  $display("unknown: p");
    if (unknown[1])  $display("unknown: s");
    if (unknown[0])  $display("unknown: locked");
    $finish;
  end

endmodule
