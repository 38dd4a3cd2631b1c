// Reset test of khafil_cal_ctrl: output bits that are X or Z with rst_n low

`timescale 1ns / 1ps

module khafil_cal_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_start = 1'b0;
  logic       cal_en = 1'b1;
  logic [3:0] trim = 4'b1010;
  logic       comp = 1'b0;
  logic [3:0] code;
  logic [4:0] replica;
  logic       en;
  logic       dischg;
  logic       strobe;
  logic       cal_done;

  khafil_cal_ctrl dut (.*);

  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    logic [12:0] outputs;
    int found = 0;
    outputs = {code, replica, en, dischg, strobe, cal_done};
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) found++;
    if (found > 0) $display("%0d unknown output bits %s: %b", found, when, outputs);
    unknown_outputs += found;
  endtask

  task automatic clock(input int cycles);
    repeat (cycles) begin
      #20 clk = 1'b1;
      #20 clk = 1'b0;
    end
  endtask

  initial begin
    // The flops start unknown. rst_n falls after time 0, so that the reset's edge meets every
    // flop's process already waiting.
    #1 rst_n = 1'b0;
    #1 count_unknown("with no clock edge, cal_en high");
    cal_en = 1'b0;
    #1 count_unknown("with no clock edge, cal_en low");

    // clock and inputs moving under reset
    cal_start = 1'b1;
    comp = 1'b1;
    clock(3);
    count_unknown("after 3 cycles, cal_en low");
    cal_en = 1'b1;
    trim = 4'b0101;
    #1 count_unknown("after 3 cycles, cal_en high");

    // reset again in the middle of a search
    cal_start = 1'b0;
    #10 rst_n = 1'b1;
    clock(2);
    cal_start = 1'b1;
    clock(30);
    #7 rst_n = 1'b0;
    #1 count_unknown("reset during a search");
    clock(2);
    count_unknown("reset held during a search");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
