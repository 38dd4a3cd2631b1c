// Self-checking bench of khafil_cal_ctrl around a model of the replica and comparator

`timescale 1ns / 1ps

module khafil_cal_ctrl_tb;

  // replica and comparator, from the replica run of the model bench at tt on the drawn replica
  // (files of commit 971e31b)
  localparam real Period = 40.0;
  localparam real ChargeTime = 640.0;
  localparam real TauCode14 = 629.2;  // 8 R C in ns at replica code 14
  localparam real Tap = 0.6485;  // of the level that the node charges toward
  localparam real CapCode0 = 3.891;  // pF, the node at replica code 0, its parasitic included
  localparam real CapHalfStep = 0.078;  // pF
  localparam real CapCode14 = CapCode0 + 14 * CapHalfStep;
  localparam real DecisionDelay = 8.8;
  localparam real OffsetLimit = 0.002 / 1.2;  // 2 mV at 1.2 V, as a fraction of vdd

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_start = 1'b0;
  logic       cal_en = 1'b1;
  logic [3:0] trim = 4'd0;
  logic       comp;
  logic [3:0] code;
  logic [4:0] replica;
  logic       en;
  logic       dischg;
  logic       strobe;
  logic       cal_done;

  khafil_cal_ctrl dut (.*);

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("check failed at %0.0f ns: %s", $realtime, what);
  endtask

  // 25 MHz clock that a test may stop while low
  bit     clock_running = 1'b1;
  longint cycle = 0;

  always begin
    #(Period / 2);
    if (clock_running) clk = ~clk;
  end

  always @(posedge clk) cycle++;

  // model
  real rc_ratio = 1.0;
  real offset = 0.0;
  real charge_start = 0.0;
  logic [4:0] charged_code;

  function automatic real tau(input int replica_code);
    return TauCode14 * rc_ratio * (CapCode0 + replica_code * CapHalfStep) / CapCode14;
  endfunction

  // comp is high when the node at time_ns stands above the tap by more than the offset
  function automatic bit above_tap(input int replica_code, input real time_ns);
    return (1.0 - $exp(-time_ns / tau(replica_code))) - Tap > offset;
  endfunction

  // the search's result on a comparator that decides without fault
  function automatic int model_result();
    for (int r = 31; r > 0; r--) if (above_tap(r, ChargeTime)) return r;
    return 0;
  endfunction

  // filter code for each replica code, typed from the RTL's table
  logic [3:0] table_codes[32] = '{1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 7, 7, 7, 8, 8, 9, 9, 10, 10, 11, 11, 12, 12, 13, 13, 14, 14, 15, 15, 15};

  always @(negedge dischg) begin
    charge_start = $realtime;
    charged_code = replica;
  end

  // The comparator's output is valid from just after strobe rises until just after it falls, and
  // unknown otherwise, so that a read at any other time corrupts the search.
  always @(posedge strobe) begin
    if (en !== 1'b1 || dischg !== 1'b0 || replica !== charged_code) begin
      fail("strobe without a whole charge of one replica code");
      comp <= #(DecisionDelay) 1'bx;
    end else begin
      comp <= #(DecisionDelay) above_tap(replica, $realtime - charge_start);
    end
  end

  always @(negedge strobe) comp <= #1 1'bx;

  // search as the model expects it, trial by trial
  logic [4:0] expected_kept;
  int         expected_bit;
  logic [3:0] held_code = 4'd7;

  always @(posedge en) begin
    expected_kept = '0;
    expected_bit  = 4;
  end

  always @(posedge strobe) begin
    if (expected_bit < 0) begin
      fail("a sixth trial");
    end else begin
      if (replica !== (expected_kept | 5'(1 << expected_bit)))
        fail($sformatf("trial on bit %0d with replica %0d, expected %0d", expected_bit, replica,
                       expected_kept | 5'(1 << expected_bit)));
      if (above_tap(expected_kept | 5'(1 << expected_bit), ChargeTime))
        expected_kept |= 5'(1 << expected_bit);
      expected_bit--;
    end
  end

  // cycle counts of every search, sampled at the falling clock edge
  longint start_cycle = -100;
  int search_cycles, discharge_run, charge_run, strobe_run, trials;
  logic en_last, dischg_last, strobe_last, done_last;

  always @(negedge rst_n) begin
    en_last = 1'b0;
    dischg_last = 1'b1;
    strobe_last = 1'b0;
    done_last = 1'b0;
    expected_bit = -1;
    held_code = 4'd7;
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      // Icarus's $isunknown misreads a concatenation, so the parity serves
      if (^{code, replica, en, dischg, strobe, cal_done} === 1'bx) fail("unknown output");
      if (!en && (!dischg || strobe)) fail("replica not held discharged outside a search");
      if (strobe && dischg) fail("strobe while discharging");
      if (en && cal_done) fail("en and cal_done high together");

      // search start
      if (en && !en_last) begin
        if (cycle - start_cycle != 3) fail($sformatf("en rose %0d cycles after cal_start", cycle - start_cycle));
        if (done_last === 1'b1 && cal_done) fail("cal_done still high in a new search");
        search_cycles = 0;
        trials = 0;
        discharge_run = 0;
        charge_run = 0;
        strobe_run = 0;
      end

      // trial phases
      if (en) begin
        search_cycles++;
        if (dischg) begin
          discharge_run++;
        end else if (!strobe) begin
          if (dischg_last) begin
            if (discharge_run != 4) fail($sformatf("dischg high for %0d cycles", discharge_run));
            discharge_run = 0;
          end
          charge_run++;
        end else begin
          if (!strobe_last) begin
            if (charge_run != 16) fail($sformatf("charge of %0d cycles", charge_run));
            charge_run = 0;
          end
          strobe_run++;
        end
      end
      if (!strobe && strobe_last) begin
        if (strobe_run != 1) fail($sformatf("strobe high for %0d cycles", strobe_run));
        strobe_run = 0;
        trials++;
      end

      // search end
      if (!en && en_last) begin
        if (!cal_done) fail("en fell without cal_done");
        if (trials != 5) fail($sformatf("%0d trials", trials));
        if (search_cycles != 105) fail($sformatf("en high for %0d cycles", search_cycles));
        if (replica !== expected_kept) fail($sformatf("replica %0d after the search, expected %0d", replica, expected_kept));
        held_code = table_codes[expected_kept];
      end
      if (cal_done && !done_last && !(en_last && !en)) fail("cal_done rose outside the end of a search");

      // code mux, and the previous result held during a search
      if (code !== (cal_en ? held_code : trim)) fail($sformatf("code %0d with cal_en %b", code, cal_en));

      en_last = en;
      dischg_last = dischg;
      strobe_last = strobe;
      done_last = cal_done;
    end
  end

  // tests
  real offset_steps[3] = '{0.0, OffsetLimit, -OffsetLimit};

  task automatic check_reset_state(input string when);
    if (en !== 1'b0 || dischg !== 1'b1 || strobe !== 1'b0 || replica !== 5'd0 || cal_done !== 1'b0)
      fail($sformatf("%s: en %b dischg %b strobe %b replica %b cal_done %b", when, en, dischg, strobe, replica, cal_done));
    if (code !== (cal_en ? 4'd7 : trim)) fail($sformatf("%s: code %b with cal_en %b", when, code, cal_en));
  endtask

  task automatic raise_start();
    @(negedge clk);
    #7 cal_start = 1'b1;
    start_cycle = cycle;
  endtask

  task automatic wait_done();
    int waited = 0;
    while (en !== 1'b1 && waited < 10) begin
      @(negedge clk);
      waited++;
    end
    if (en !== 1'b1) fail("no search within 10 cycles");
    while (cal_done !== 1'b1 && waited < 200) begin
      @(negedge clk);
      waited++;
    end
    if (cal_done !== 1'b1) fail("no cal_done within 200 cycles");
  endtask

  // One whole calibration, judged against the model's result, the ideal code and the table
  task automatic calibrate(input real ratio, input real input_offset);
    int expected, nearest;
    real ideal;
    rc_ratio = ratio;
    offset = input_offset;
    expected = model_result();
    ideal = (ChargeTime / -$ln(1.0 - Tap) * CapCode14 / (TauCode14 * ratio) - CapCode0) / CapHalfStep;
    nearest = ideal < 0.0 ? 0 : ideal > 31.0 ? 31 : $rtoi(ideal + 0.5);

    raise_start();
    repeat (2) @(negedge clk);
    cal_start = 1'b0;
    wait_done();
    @(negedge clk);

    if (replica !== 5'(expected))
      fail($sformatf("ratio %.4f offset %.5f: replica %0d, model %0d", ratio, input_offset, replica, expected));
    if (replica > nearest + 1 || replica + 1 < nearest)
      fail($sformatf("ratio %.4f offset %.5f: replica %0d, ideal %.2f", ratio, input_offset, replica, ideal));
    if (cal_en && code !== table_codes[replica])
      fail($sformatf("ratio %.4f: code %0d from replica %0d, table %0d", ratio, code, replica, table_codes[replica]));
    if (en !== 1'b0 || cal_done !== 1'b1) fail("en or cal_done wrong after the search");
  endtask

  // replica codes worked by hand as the largest r with 629.2 ns x ratio x (3.891 + 0.078 r) / 4.983
  // below the 612.1 ns that reaches the tap in 640 ns, and the table's code for each
  task automatic known_answer(input real ratio, input int replica_code, input int filter_code);
    calibrate(ratio, 0.0);
    if (replica !== 5'(replica_code) || code !== 4'(filter_code))
      fail($sformatf("ratio %.2f: replica %0d code %0d, expected %0d and %0d", ratio, replica, code,
                     replica_code, filter_code));
  endtask

  initial begin
    logic [3:0] code_before;
    logic [12:0] outputs_before;

    // reset with no clock edge
    #1 rst_n = 1'b0;
    #9 check_reset_state("reset at start");
    repeat (2) @(negedge clk);
    #5 rst_n = 1'b1;
    repeat (5) @(negedge clk);
    if (en !== 1'b0) fail("search started without cal_start");

    // known answers, the ceiling at 0.70 (replica 31) among them
    known_answer(0.70, 31, 15);
    known_answer(0.78, 29, 15);
    known_answer(0.80, 27, 14);
    known_answer(0.90, 19, 10);
    known_answer(0.985, 13, 7);
    known_answer(1.00, 12, 7);
    known_answer(1.10, 6, 4);
    known_answer(1.24, 0, 1);
    known_answer(1.50, 0, 1);

    // sweep of R*C over 0.78 to 1.25, with no offset and 2 mV either way
    foreach (offset_steps[i]) begin
      for (int k = 0; k < 48; k++) calibrate(0.78 + k * (1.25 - 0.78) / 47.0, offset_steps[i]);
    end

    // reset during a search
    rc_ratio = 0.9;
    raise_start();
    repeat (2) @(negedge clk);
    cal_start = 1'b0;
    repeat (2) @(negedge strobe);
    repeat (7) @(posedge clk);
    #13 rst_n = 1'b0;
    #1 check_reset_state("reset during a search");
    cal_en = 1'b0;
    trim = 4'b1010;
    #1 check_reset_state("reset during a search, cal_en low");
    cal_en = 1'b1;
    repeat (3) @(negedge clk);
    check_reset_state("reset held with the clock running");
    #5 rst_n = 1'b1;
    repeat (10) @(negedge clk);
    if (en !== 1'b0) fail("search started after reset without cal_start");
    calibrate(1.10, 0.0);

    // cal_start already high when reset ends starts a search
    rst_n = 1'b0;
    cal_start = 1'b1;
    rc_ratio = 0.95;
    repeat (2) @(negedge clk);
    #5 rst_n = 1'b1;
    start_cycle = cycle;
    wait_done();
    if (replica !== 5'(model_result())) fail("search from cal_start held through reset");
    cal_start = 1'b0;

    // cal_start during a search is ignored, even when held past cal_done
    rc_ratio = 1.05;
    raise_start();
    repeat (2) @(negedge clk);
    cal_start = 1'b0;
    @(negedge strobe);
    repeat (9) @(negedge clk);
    #3 cal_start = 1'b1;
    repeat (3) @(negedge clk);
    cal_start = 1'b0;
    repeat (2) @(negedge strobe);
    repeat (2) @(negedge clk);
    cal_start = 1'b1;
    wait_done();
    repeat (20) @(negedge clk);
    if (en !== 1'b0 || cal_done !== 1'b1) fail("cal_start during a search started another");
    if (replica !== 5'(model_result())) fail("search with cal_start raised during it");
    cal_start = 1'b0;
    repeat (20) @(negedge clk);
    if (en !== 1'b0) fail("cal_start falling started a search");
    calibrate(0.85, 0.0);

    // cal_en toggled during a search: the mux follows at once and the search carries on
    code_before = code;
    rc_ratio = 1.2;
    raise_start();
    repeat (2) @(negedge clk);
    cal_start = 1'b0;
    repeat (30) @(negedge clk);
    #11 cal_en = 1'b0;
    trim = 4'b0101;
    #1 if (code !== 4'b0101) fail("code did not follow trim with cal_en low");
    #3 trim = 4'b1110;
    #1 if (code !== 4'b1110) fail("code did not follow trim with cal_en low");
    #7 cal_en = 1'b1;
    #1 if (code !== code_before) fail("code did not hold the previous result during a search");
    #5 cal_en = 1'b0;
    wait_done();
    if (code !== 4'b1110) fail("code left the trim pins at the end of a search with cal_en low");
    if (replica !== 5'(model_result())) fail("search with cal_en toggled");
    #9 cal_en = 1'b1;
    #1 if (code !== table_codes[model_result()]) fail("code did not take the result when cal_en rose");

    // a stopped clock holds everything, during a discharge and after cal_done
    rc_ratio = 1.15;
    raise_start();
    repeat (2) @(negedge clk);
    cal_start = 1'b0;
    repeat (2) @(negedge strobe);
    @(negedge clk);
    clock_running = 1'b0;
    outputs_before = {code, replica, en, dischg, strobe, cal_done};
    #2000;
    if ({code, replica, en, dischg, strobe, cal_done} !== outputs_before)
      fail("outputs moved while the clock was stopped");
    clock_running = 1'b1;
    wait_done();
    if (replica !== 5'(model_result())) fail("search with the clock stopped while discharging");
    @(negedge clk);
    clock_running = 1'b0;
    outputs_before = {code, replica, en, dischg, strobe, cal_done};
    #2000;
    if ({code, replica, en, dischg, strobe, cal_done} !== outputs_before)
      fail("outputs moved while the clock was stopped after cal_done");
    clock_running = 1'b1;

    repeat (5) @(negedge clk);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $fatal(1, "watchdog: the bench did not finish");
  end

endmodule
