`timescale 1ns/1fs

module sequencer_tb;
  localparam real period_ns = 20.0;
  localparam real first_edge_ns = 10.0;
  localparam real input_delay_ns = 5.0;
  localparam integer rows = 16;
  localparam integer columns = 16;
  localparam integer slot_cycles = 15;

  // every row is refreshed within 4.8 us plus one refresh slot (4.82 us, 241 cycles)
  localparam integer refresh_limit_cycles = 241;

  // failure messages beyond this, and misreads beyond it, are counted, not printed
  localparam integer printed_limit = 40;

  logic clk, rst_n, req, we, ready;
  logic [3:0] addr;
  logic [columns-1:0] din;
  logic ce, we_core, ref_core;
  logic [3:0] a;
  logic [columns-1:0] d, q;

  refresh_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .din(din), .ready(ready),
    .ce(ce), .we_core(we_core), .ref_core(ref_core), .a(a), .d(d));

  edram_model macro (.clk(clk), .ce(ce), .we(we_core), .\ref (ref_core), .a(a), .d(d), .q(q));

  // run options
  integer seed, cycles, first_reset, second_reset, reads_only, read_every;

  // figures
  integer failures, reads_checked, misread_words, requests, refreshes, held_cycles;
  integer idle_cycles, resets, reads_after_refresh, same_row_pairs, longest_gap;
  integer first_misread_edge, printed;

  // reference memory
  logic [columns-1:0] memory [0:rows-1];
  logic written [0:rows-1];

  // checker state
  integer edge_count, started;
  logic rst_n_before;
  integer last_refresh [0:rows-1];
  logic overdue [0:rows-1];
  logic expect_op, expect_we;
  logic [3:0] expect_addr;
  logic [columns-1:0] expect_din;
  logic check_q;
  logic [3:0] check_row;
  logic [columns-1:0] check_word;
  logic last_was_refresh, last_was_user;
  logic [3:0] last_row;
  logic [3:0] upcoming_refresh_row;
  integer last_slot_edge;
  logic ready_before, refresh_seen;

  integer row;

  task automatic fail(input string message);
    failures++;
    if (failures - misread_words <= printed_limit) $display("fail edge=%0d %0s", edge_count, message);
  endtask

  initial begin
    clk = 1'b0;
    #(first_edge_ns);
    forever begin
      clk = 1'b1;
      #(period_ns / 2);
      clk = 1'b0;
      #(period_ns / 2);
    end
  end

  // checker, on the values held just before each edge
  initial begin
    failures = 0;
    reads_checked = 0;
    misread_words = 0;
    requests = 0;
    refreshes = 0;
    held_cycles = 0;
    idle_cycles = 0;
    resets = 0;
    reads_after_refresh = 0;
    same_row_pairs = 0;
    longest_gap = 0;
    first_misread_edge = -1;
    edge_count = 0;
    started = 0;
    rst_n_before = 1'b0;
    expect_op = 1'b0;
    check_q = 1'b0;
    last_was_refresh = 1'b0;
    last_was_user = 1'b0;
    last_row = '0;
    upcoming_refresh_row = '0;
    last_slot_edge = 0;
    ready_before = 1'b1;
    for (row = 0; row < rows; row++) begin
      written[row] = 1'b0;
      last_refresh[row] = 0;
      overdue[row] = 1'b0;
    end
  end

  always @(posedge clk) begin
    edge_count++;

    // q after the read at the edge before
    if (check_q) begin
      reads_checked++;
      // misreads are printed on their own count, so that other failures cannot crowd them out
      if (q !== check_word) begin
        misread_words++;
        failures++;
        if (first_misread_edge < 0) first_misread_edge = edge_count;
        if (misread_words <= printed_limit)
          $display("fail edge=%0d read of row %0d gave %h, %h expected", edge_count, check_row, q, check_word);
      end
      check_q = 1'b0;
    end

    // macro pins, each operation matched with the request taken at the edge before
    refresh_seen = started && ce === 1'b1 && ref_core === 1'b1;
    if (started && ^{ce, we_core, ref_core, a, d, ready} === 1'bx) begin
      fail($sformatf("unknown pin: ce=%b we=%b ref=%b a=%b d=%b ready=%b", ce, we_core, ref_core, a, d, ready));
    end else if (started && ce && ref_core) begin
      refreshes++;
      if (we_core) fail($sformatf("refresh of row %0d with we set", a));
      if (edge_count - last_refresh[a] > longest_gap) longest_gap = edge_count - last_refresh[a];
      last_refresh[a] = edge_count;
      overdue[a] = 1'b0;
      if (expect_op) fail($sformatf("request for row %0d lost to the refresh of row %0d", expect_addr, a));
      if (a !== upcoming_refresh_row) fail($sformatf("refresh of row %0d where row %0d is next", a, upcoming_refresh_row));
      if (edge_count - last_slot_edge != slot_cycles)
        fail($sformatf("refresh %0d edges after the last slot", edge_count - last_slot_edge));
      last_slot_edge = edge_count;
      upcoming_refresh_row = a + 4'd1;
      last_was_refresh = 1'b1;
      last_was_user = 1'b0;
      last_row = a;
    end else if (started && ce) begin
      if (!expect_op) begin
        fail($sformatf("operation at the macro with no request: we=%b a=%0d", we_core, a));
      end else if (we_core !== expect_we || a !== expect_addr || (expect_we && d !== expect_din)) begin
        fail($sformatf("macro got we=%b a=%0d d=%h for the request we=%b addr=%0d din=%h",
                       we_core, a, d, expect_we, expect_addr, expect_din));
      end
      if (last_was_refresh && last_row == a && !we_core) reads_after_refresh++;
      if (last_was_user && last_row == a) same_row_pairs++;
      if (we_core) begin
        memory[a] = d;
        written[a] = 1'b1;
      end else if (written[a]) begin
        check_q = 1'b1;
        check_row = a;
        check_word = memory[a];
      end
      last_was_refresh = 1'b0;
      last_was_user = 1'b1;
      last_row = a;
    end else begin
      if (started && expect_op) fail($sformatf("request for row %0d never reached the macro", expect_addr));
      last_was_refresh = 1'b0;
      last_was_user = 1'b0;
    end

    // READY is low exactly in the cycle before the macro sees a refresh
    if (started && (ready_before === 1'b0) !== refresh_seen)
      fail($sformatf("READY was %b in the cycle before, refresh at the macro %b", ready_before, refresh_seen));
    if (started && !refresh_seen && edge_count - last_slot_edge == slot_cycles)
      fail("refresh slot missed");
    ready_before = ready;

    // each row's refresh timer restarts at the last edge of a reset, and the first slot after it
    // reaches the macro 16 edges later
    if (rst_n === 1'b0) begin
      if (started && rst_n_before === 1'b1) resets++;
      started = 1;
      upcoming_refresh_row = '0;
      last_slot_edge = edge_count + 1;

      // a refresh slot that falls on the reset edge is dropped
      ready_before = 1'b1;
      for (row = 0; row < rows; row++) begin
        last_refresh[row] = edge_count;
        overdue[row] = 1'b0;
      end
    end else if (started) begin
      for (row = 0; row < rows; row++)
        if (!overdue[row] && edge_count - last_refresh[row] > refresh_limit_cycles) begin
          overdue[row] = 1'b1;
          fail($sformatf("row %0d not refreshed within %0d cycles", row, refresh_limit_cycles));
        end
    end

    rst_n_before = rst_n;

    // user side
    expect_op = 1'b0;
    if (rst_n === 1'b1 && ready === 1'b1 && req === 1'b1) begin
      requests++;
      expect_op = 1'b1;
      expect_we = we;
      expect_addr = addr;
      expect_din = din;
    end else if (rst_n === 1'b1 && req === 1'b1) begin
      held_cycles++;
    end else if (started && rst_n === 1'b1) begin
      idle_cycles++;
    end
  end

  // user traffic, set after each edge
  integer cycle, choice, burst_left, fill_row;
  logic [3:0] read_row;
  logic [3:0] burst_row;
  logic taken;

  task automatic issue(input logic write, input logic [3:0] row_address);
    req = 1'b1;
    we = write;
    addr = row_address;
    din = $random(seed);
  endtask

  task automatic idle;
    req = 1'b0;
    we = $random(seed);
    addr = $random(seed);
    din = $random(seed);
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    if (!$value$plusargs("first_reset=%d", first_reset)) first_reset = -1;
    if (!$value$plusargs("second_reset=%d", second_reset)) second_reset = -1;
    if (!$value$plusargs("reads_only=%d", reads_only)) reads_only = 0;
    if (!$value$plusargs("read_every=%d", read_every)) read_every = 1;
    if (read_every < 1) $fatal(1, "+read_every= must be at least 1");

    rst_n = 1'b0;
    req = 1'b0;
    we = 1'b0;
    addr = '0;
    din = '0;
    burst_left = 0;
    fill_row = 0;
    read_row = '0;
    repeat (2) @(posedge clk);
    #(input_delay_ns);
    rst_n = 1'b1;

    for (cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      taken = rst_n === 1'b1 && ready === 1'b1 && req === 1'b1;
      #(input_delay_ns);

      if (cycle == first_reset || cycle == second_reset) begin
        // a reset drops the request on the pins, taken or not
        rst_n = 1'b0;
        idle();
        burst_left = 0;
      end else if (rst_n !== 1'b1) begin
        rst_n = 1'b1;
        idle();
      end else if (req && !taken) begin
        // held until READY
      end else if (fill_row < rows) begin
        issue(1'b1, fill_row);
        fill_row++;
      end else if (reads_only) begin
        // the rows in turn, one read every read_every cycles
        if (cycle % read_every == 0) begin
          issue(1'b0, read_row);
          read_row++;
        end else
          idle();
      end else if (burst_left > 0) begin
        // a write and a read of one row, twice, back to back
        issue(burst_left % 2 == 0, burst_row);
        burst_left--;
      end else begin
        choice = {$random(seed)} % 100;
        if (!ready && choice < 60)
          issue(choice < 40 ? 1'b0 : 1'b1, upcoming_refresh_row);
        else if (choice < 20)
          idle();
        else if (choice < 28) begin
          burst_row = $random(seed);
          issue(1'b1, burst_row);
          burst_left = 3;
        end else
          issue(choice < 62, $random(seed));
      end
    end

    // the last request and its read reach the checker
    @(posedge clk);
    #(input_delay_ns);
    idle();
    repeat (3) @(posedge clk);
    #(input_delay_ns);

    // the traffic must have reached the cases it is meant to
    if (!reads_only) begin
      if (resets == 0) fail("no reset during traffic");
      if (held_cycles == 0) fail("no request was held by READY");
      if (reads_after_refresh == 0) fail("no read of a row just refreshed");
      if (same_row_pairs == 0) fail("no back-to-back operations on one row");
      if (idle_cycles == 0) fail("no idle cycle");
    end
    if (reads_checked == 0) fail("no read was checked");

    // gaps still open at the end count too
    for (row = 0; row < rows; row++)
      if (edge_count - last_refresh[row] > longest_gap) longest_gap = edge_count - last_refresh[row];

    printed = (misread_words < printed_limit ? misread_words : printed_limit)
              + (failures - misread_words < printed_limit ? failures - misread_words : printed_limit);
    if (failures > printed) $display("%0d more failures not printed", failures - printed);
    $display("failures = %0d", failures);
    $display("reads_checked = %0d", reads_checked);
    $display("misread_words = %0d", misread_words);
    $display("first_misread_edge = %0d", first_misread_edge);
    $display("requests = %0d", requests);
    $display("refreshes = %0d", refreshes);
    $display("held_cycles = %0d", held_cycles);
    $display("idle_cycles = %0d", idle_cycles);
    $display("resets = %0d", resets);
    $display("reads_after_refresh = %0d", reads_after_refresh);
    $display("same_row_pairs = %0d", same_row_pairs);
    $display("longest_refresh_gap_cycles = %0d", longest_gap);
    $display("edges = %0d", edge_count);
    $display("done");
    $finish;
  end
endmodule
