// Reset test of datring_ctrl: outputs left unknown by reset, with every other input X or toggling
`timescale 1ns / 1ps

module reset_tb;

  localparam real T_REF = 4.0;
  localparam real T_FB = 3.3;
  localparam int TOGGLE_CYCLES = 20;
  localparam int SEARCH_CYCLES = 200;

  logic clk_ref, clk_fb, slip, rst_n;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic reg_we;
  logic [7:0] reg_rdata;
  logic [3:0] band, band_b;
  logic [4:0] trim;
  logic [1:0] ndiv;
  logic pd, cp_en, preset, locked, cal_fail;

  datring_ctrl dut (.*);

  int checked = 0;
  int unknown = 0;

  function automatic void check(input string name, input logic [7:0] value, input int width);
    for (int i = 0; i < width; i++) begin
      checked++;
      if ($isunknown(value[i])) begin
        unknown++;
        $display("unknown %s[%0d] = %b", name, i, value[i]);
      end
    end
  endfunction

  // Every output port, and reg_rdata at every address
  task automatic check_outputs(input string phase);
    check({phase, " band"}, {4'd0, band}, 4);
    check({phase, " band_b"}, {4'd0, band_b}, 4);
    check({phase, " trim"}, {3'd0, trim}, 5);
    check({phase, " ndiv"}, {6'd0, ndiv}, 2);
    check({phase, " pd"}, {7'd0, pd}, 1);
    check({phase, " cp_en"}, {7'd0, cp_en}, 1);
    check({phase, " preset"}, {7'd0, preset}, 1);
    check({phase, " locked"}, {7'd0, locked}, 1);
    check({phase, " cal_fail"}, {7'd0, cal_fail}, 1);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1;
      check($sformatf("%s reg_rdata@%0d", phase, address), reg_rdata, 8);
    end
  endtask

  // Reset with the clocks and the register port unknown
  initial begin
    {clk_ref, clk_fb, slip, rst_n, reg_we} = 'x;
    reg_addr = 'x;
    reg_wdata = 'x;
    #10 rst_n = 1'b0;
    #2 check_outputs("asserted");
    reg_addr = 'x;

    // Toggling while held
    for (int cycle = 0; cycle < TOGGLE_CYCLES; cycle++) begin
      clk_ref = 1'b0;
      slip = cycle[0];
      reg_we = cycle[1] ? 1'bx : cycle[0];
      reg_addr = cycle[2] ? 4'bx : 4'(cycle);
      reg_wdata = cycle[0] ? 8'bx : 8'(cycle * 37);
      #(T_REF / 2) clk_ref = 1'b1;
      #(T_REF / 2);
    end

    // Release between reference edges, register port quiet
    clk_ref = 1'b0;
    reg_we = 1'b0;
    reg_wdata = 8'd0;
    reg_addr = 4'd0;
    #(T_REF / 4) rst_n = 1'b1;
    #(T_REF / 4);
    fork
      forever #(T_REF / 2) clk_ref = ~clk_ref;
      forever begin
        clk_fb = 1'b0;
        #(T_FB / 2) clk_fb = 1'b1;
        #(T_FB / 2);
      end
      forever #(T_REF * 1.7) slip = ~slip;
    join_none
    slip = 1'b0;

    repeat (4) @(negedge clk_ref);
    check_outputs("released");

    // Into the band search, past its first count
    repeat (SEARCH_CYCLES) @(negedge clk_ref);
    check_outputs("searching");

    $display("checked %0d", checked);
    $display("unknown_outputs %0d", unknown);
    $finish;
  end

endmodule
