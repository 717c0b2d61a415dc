`timescale 1ns/1fs

module sequencer_tb;
  localparam real period_ns = 20.0;
  localparam real first_edge_ns = 10.0;
  localparam real input_delay_ns = 5.0;
  localparam integer rows = 16;
  localparam integer columns = 16;
  localparam integer slot_cycles = 15;
  localparam integer power_on_edges = 2;

  // the first slot reaches the macro 16 edges after the power-on reset, so the last row waits 241 cycles
  // (4.82 us) for its first refresh, and every row 240 cycles between refreshes after that
  localparam integer refresh_limit_cycles = 241;

  // what the traffic must reach
  localparam integer least_resets = 16;
  localparam integer long_reset_cycles = 100;

  // failure messages beyond this, and misreads beyond it, are counted, not printed
  localparam integer printed_limit = 40;

  logic clk, por_n, rst_n, req, we, ready;
  logic [3:0] addr;
  logic [columns-1:0] din;
  logic ce, we_core, ref_core;
  logic [3:0] a;
  logic [columns-1:0] d, q;

  refresh_sequencer sequencer (
    .clk(clk), .por_n(por_n), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .din(din), .ready(ready),
    .ce(ce), .we_core(we_core), .ref_core(ref_core), .a(a), .d(d));

  edram_model macro (.clk(clk), .ce(ce), .we(we_core), .\ref (ref_core), .a(a), .d(d), .q(q));

  // run options
  integer seed, cycles, resets_planned, reads_only, read_every;

  // figures
  integer failures, reads_checked, misread_words, requests, refreshes, held_cycles;
  integer idle_cycles, resets, reads_after_refresh, same_row_pairs, longest_gap;
  integer first_misread_edge, printed;
  integer phases_covered, longest_reset, shortest_reset, reads_after_reset;
  integer requests_in_reset, held_into_reset;

  // reference memory
  logic [columns-1:0] memory [0:rows-1];
  logic written [0:rows-1];

  // checker state
  integer edge_count, started;
  integer last_refresh [0:rows-1];
  logic overdue [0:rows-1];
  logic phase_seen [0:slot_cycles-1];
  logic expect_op, expect_we;
  logic [3:0] expect_addr;
  logic [columns-1:0] expect_din;
  logic check_q;
  logic [3:0] check_row;
  logic [columns-1:0] check_word;
  logic last_was_refresh, last_was_user;
  logic [3:0] last_row;
  logic [3:0] upcoming_refresh_row;
  integer last_slot_edge, reset_length, phase;
  logic ready_before, refresh_seen, in_reset, data_cleared, held_before, held_now;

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
    phases_covered = 0;
    longest_reset = 0;
    shortest_reset = 0;
    reads_after_reset = 0;
    requests_in_reset = 0;
    held_into_reset = 0;
    edge_count = 0;
    started = 0;
    expect_op = 1'b0;
    check_q = 1'b0;
    last_was_refresh = 1'b0;
    last_was_user = 1'b0;
    last_row = '0;
    upcoming_refresh_row = '0;
    last_slot_edge = 0;
    reset_length = 0;
    ready_before = 1'b1;
    in_reset = 1'b0;
    data_cleared = 1'b0;
    held_before = 1'b0;
    for (row = 0; row < rows; row++) begin
      written[row] = 1'b0;
      last_refresh[row] = 0;
      overdue[row] = 1'b0;
    end
    for (row = 0; row < slot_cycles; row++) phase_seen[row] = 1'b0;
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
    end else if (refresh_seen) begin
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

    // write data cleared by a reset until the next write
    if (started && data_cleared && d !== '0) fail($sformatf("D is %h after a reset with no write since", d));

    // READY is low exactly in the cycle before the macro sees a refresh, reset or not
    if (started && (ready_before === 1'b0) !== refresh_seen)
      fail($sformatf("READY was %b in the cycle before, refresh at the macro %b", ready_before, refresh_seen));
    if (started && !refresh_seen && edge_count - last_slot_edge == slot_cycles)
      fail("refresh slot missed");
    ready_before = ready;

    if (por_n !== 1'b1) begin
      // every row's timer starts at the power-on reset's edge, and the first slot reaches the macro
      // 16 edges after its last one
      started = 1;
      upcoming_refresh_row = '0;
      last_slot_edge = edge_count + 1;
      ready_before = 1'b1;
      data_cleared = 1'b1;
      in_reset = 1'b0;
      for (row = 0; row < rows; row++) begin
        last_refresh[row] = edge_count;
        overdue[row] = 1'b0;
      end
    end else begin
      // a warm reset restarts no timer
      for (row = 0; row < rows; row++)
        if (!overdue[row] && edge_count - last_refresh[row] > refresh_limit_cycles) begin
          overdue[row] = 1'b1;
          fail($sformatf("row %0d not refreshed within %0d cycles", row, refresh_limit_cycles));
        end

      if (rst_n !== 1'b1) begin
        if (!in_reset) begin
          resets++;
          reset_length = 0;
          if (held_before && req === 1'b1) held_into_reset++;
        end
        in_reset = 1'b1;
        reset_length++;
        data_cleared = 1'b1;
        if (req === 1'b1) requests_in_reset++;
      end else if (in_reset) begin
        // the release's phase is counted from the last refresh seen at the macro
        phase = ((edge_count - last_slot_edge) % slot_cycles + slot_cycles) % slot_cycles;
        if (!phase_seen[phase]) phases_covered++;
        phase_seen[phase] = 1'b1;
        if (reset_length > longest_reset) longest_reset = reset_length;
        if (shortest_reset == 0 || reset_length < shortest_reset) shortest_reset = reset_length;
        if (req === 1'b1 && we === 1'b0 && written[addr]) reads_after_reset++;
        in_reset = 1'b0;
      end
    end

    // user side
    expect_op = 1'b0;
    held_now = 1'b0;
    if (por_n === 1'b1 && rst_n === 1'b1 && ready === 1'b1 && req === 1'b1) begin
      requests++;
      expect_op = 1'b1;
      expect_we = we;
      expect_addr = addr;
      expect_din = din;
      if (we === 1'b1) data_cleared = 1'b0;
    end else if (por_n === 1'b1 && rst_n === 1'b1 && req === 1'b1) begin
      held_cycles++;
      held_now = 1'b1;
    end else if (started && por_n === 1'b1 && rst_n === 1'b1) begin
      idle_cycles++;
    end
    held_before = held_now;
  end

  // user traffic, set after each edge
  integer cycle, choice, burst_left, fill_row, spacing, next_reset, reset_index, reset_left, waited, shuffle;
  integer targets [0:slot_cycles-1];
  logic [3:0] read_row;
  logic [3:0] burst_row;
  logic [3:0] last_written;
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

  // edges of the next warm reset: one edge first, then one release on each slot phase in shuffled
  // order (one of them held past long_reset_cycles), then random lengths
  function automatic integer reset_edges(input integer index);
    integer length;
    if (index == 0) return 1;
    if (index > slot_cycles) return 1 + {$random(seed)} % 40;

    // the release edge is edge_count + length + 1
    length = ((targets[index - 1] - (edge_count + 1 - last_slot_edge)) % slot_cycles + 2 * slot_cycles)
             % slot_cycles;
    if (length == 0) length = slot_cycles;
    if (index == slot_cycles / 2) length += 7 * slot_cycles;
    return length;
  endfunction

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    if (!$value$plusargs("resets=%d", resets_planned)) resets_planned = 0;
    if (!$value$plusargs("reads_only=%d", reads_only)) reads_only = 0;
    if (!$value$plusargs("read_every=%d", read_every)) read_every = 1;
    if (read_every < 1) $fatal(1, "+read_every= must be at least 1");

    por_n = 1'b0;
    rst_n = 1'b0;
    req = 1'b0;
    we = 1'b0;
    addr = '0;
    din = '0;
    burst_left = 0;
    fill_row = 0;
    read_row = '0;
    last_written = '0;
    reset_index = 0;
    reset_left = 0;
    waited = 0;
    for (choice = 0; choice < slot_cycles; choice++) targets[choice] = choice;
    for (choice = slot_cycles - 1; choice > 0; choice--) begin
      shuffle = {$random(seed)} % (choice + 1);
      {targets[choice], targets[shuffle]} = {targets[shuffle], targets[choice]};
    end

    // resets spread over the traffic after the rows are filled, the long one and the wait for a held
    // request booked in
    spacing = resets_planned > 0 ? (cycles - 400) / resets_planned : cycles;
    next_reset = 2 * rows + {$random(seed)} % (spacing / 2 + 1);

    repeat (power_on_edges) @(posedge clk);
    #(input_delay_ns);
    por_n = 1'b1;
    rst_n = 1'b1;

    for (cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      taken = por_n === 1'b1 && rst_n === 1'b1 && ready === 1'b1 && req === 1'b1;
      if (taken && we) last_written = addr;
      #(input_delay_ns);

      if (reset_left > 0) begin
        // requests come and go on the pins in a warm reset, and none may be taken
        reset_left--;
        if (reset_left == 0) begin
          // the first request after the release reads the row written last before the reset
          rst_n = 1'b1;
          issue(1'b0, last_written);
        end else begin
          choice = {$random(seed)} % 4;
          if (choice == 0) idle();
          else if (choice < 3) issue(choice == 1, $random(seed));
        end
      end else if (reset_index < resets_planned && cycle >= next_reset
                   && (reset_index % 2 == 0 || (req && !taken) || waited >= 3 * slot_cycles)) begin
        // every other reset waits for a request held by READY, which stays on the pins into it
        rst_n = 1'b0;
        reset_left = reset_edges(reset_index);
        if (!(req && !taken)) issue({$random(seed)} % 2, $random(seed));
        burst_left = 0;
        next_reset = cycle + reset_left + spacing / 2 + {$random(seed)} % (spacing / 2 + 1);
        reset_index++;
        waited = 0;
      end else begin
        if (reset_index < resets_planned && cycle >= next_reset) waited++;

        if (req && !taken) begin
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
    end

    // the last request and its read reach the checker
    @(posedge clk);
    #(input_delay_ns);
    idle();
    repeat (3) @(posedge clk);
    #(input_delay_ns);

    // the traffic must have reached the cases it is meant to
    if (!reads_only) begin
      if (resets < least_resets || resets < resets_planned)
        fail($sformatf("%0d warm resets, %0d planned and at least %0d needed", resets, resets_planned, least_resets));
      for (row = 0; row < slot_cycles; row++)
        if (!phase_seen[row]) fail($sformatf("no warm reset released on slot phase %0d", row));
      if (longest_reset < long_reset_cycles)
        fail($sformatf("longest warm reset %0d cycles, under %0d", longest_reset, long_reset_cycles));
      if (shortest_reset != 1) fail("no warm reset of one edge");
      if (reads_after_reset < resets)
        fail($sformatf("%0d of %0d warm resets released with a read of an earlier write on the pins",
                       reads_after_reset, resets));
      if (held_into_reset == 0) fail("no request held by READY into a warm reset");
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
    $display("release_phases_covered = %0d", phases_covered);
    $display("longest_reset_cycles = %0d", longest_reset);
    $display("shortest_reset_cycles = %0d", shortest_reset);
    $display("reads_after_reset = %0d", reads_after_reset);
    $display("requests_in_reset = %0d", requests_in_reset);
    $display("held_into_reset = %0d", held_into_reset);
    $display("reads_after_refresh = %0d", reads_after_refresh);
    $display("same_row_pairs = %0d", same_row_pairs);
    $display("longest_refresh_gap_cycles = %0d", longest_gap);
    $display("edges = %0d", edge_count);
    $display("done");
    $finish;
  end
endmodule
