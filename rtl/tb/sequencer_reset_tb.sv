`timescale 1ns/1fs

module sequencer_reset_tb;
  localparam real period_ns = 20.0;
  localparam real input_delay_ns = 5.0;
  localparam real sample_delay_ns = 1.0;

  // the power-on reset is the first edge, so the refresh slots are edges 16, 31, 46 and 61; the warm
  // reset holds edges 29 to 33, across the cycle with READY low and the slot at edge 31
  localparam integer checked_edges = 70;
  localparam integer warm_reset_first = 29;
  localparam integer warm_reset_last = 33;

  logic clk, por_n, rst_n, req, we, ready;
  logic [3:0] addr;
  logic [15:0] din;
  logic ce, we_core, ref_core;
  logic [3:0] a;
  logic [15:0] d;

  refresh_sequencer sequencer (
    .clk(clk), .por_n(por_n), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .din(din), .ready(ready),
    .ce(ce), .we_core(we_core), .ref_core(ref_core), .a(a), .d(d));

  integer seed, edge_index, bit_index, unknown_output_bits, samples, refresh_slots, writes, reads;
  integer unknown_enables, enable_checks, edges, warm_resets;
  logic [23:0] outputs;

  initial begin
    clk = 1'b0;
    forever begin
      #(period_ns / 2);
      clk = ~clk;
    end
  end

  task automatic check_enable(input string pin, input logic enable);
    enable_checks++;
    if (enable !== 1'b0 && enable !== 1'b1) begin
      unknown_enables++;
      $display("unknown clock gate enable %0s=%b at %0d ns", pin, enable, $rtoi($realtime));
    end
  endtask

  // one check_enable for each enable pin of each clock gate in the RTL, at every rising edge
  `include "clock_gates.svh"

  always @(posedge clk) edges++;

  // inputs that the sequencer ignores are left unknown: WE, ADDR and DIN while REQ is low, DIN in a
  // read, and all four in a cycle with READY low and no request held
  task automatic traffic;
    integer choice;
    choice = {$random(seed)} % 4;
    req = choice != 0;
    we = 1'bx;
    addr = 'x;
    din = 'x;
    if (ready === 1'b0 && choice == 0) begin
      req = 1'bx;
    end else if (choice == 1) begin
      we = 1'b1;
      addr = $random(seed);
      din = $random(seed);
    end else if (choice > 1) begin
      we = 1'b0;
      addr = $random(seed);
    end
  endtask

  task automatic sample;
    outputs = {ready, ce, we_core, ref_core, a, d};
    samples++;
    for (bit_index = 0; bit_index < 24; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_output_bits++;
        $display("unknown output bit %0d at %0d ns: ready=%b ce=%b we=%b ref=%b a=%b d=%b",
                 bit_index, $rtoi($realtime), ready, ce, we_core, ref_core, a, d);
      end
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=");
    unknown_output_bits = 0;
    unknown_enables = 0;
    enable_checks = 0;
    edges = 0;
    samples = 0;
    refresh_slots = 0;
    writes = 0;
    reads = 0;
    warm_resets = 0;

    // every input unknown from the start, then the power-on reset for exactly the first edge with RST_N
    // still unknown
    por_n = 1'bx;
    rst_n = 1'bx;
    req = 1'bx;
    we = 1'bx;
    addr = 'x;
    din = 'x;
    #(input_delay_ns);
    por_n = 1'b0;
    @(posedge clk);

    // outputs are sampled just after each edge and again just before the next
    for (edge_index = 1; edge_index <= checked_edges; edge_index++) begin
      #(sample_delay_ns);
      sample();
      if (ce === 1'b1 && ref_core === 1'b1) refresh_slots++;
      if (ce === 1'b1 && ref_core === 1'b0 && we_core === 1'b1) writes++;
      if (ce === 1'b1 && ref_core === 1'b0 && we_core === 1'b0) reads++;

      // a request stays on the pins while READY is low
      #(input_delay_ns - sample_delay_ns);
      por_n = 1'b1;
      if (edge_index + 1 >= warm_reset_first && edge_index + 1 <= warm_reset_last) begin
        if (rst_n !== 1'b0) warm_resets++;
        rst_n = 1'b0;
        req = 1'bx;
        we = 1'bx;
        addr = 'x;
        din = 'x;
      end else if (rst_n !== 1'b1) begin
        rst_n = 1'b1;
        traffic();
      end else if (!(req === 1'b1 && ready === 1'b0)) begin
        traffic();
      end

      #(period_ns - input_delay_ns - 2 * sample_delay_ns);
      sample();

      // the run ends before the edge after the last, so that every count holds the same edges
      if (edge_index < checked_edges) @(posedge clk);
    end

    $display("unknown_output_bits = %0d", unknown_output_bits);
    $display("unknown_enables = %0d", unknown_enables);
    $display("samples = %0d", samples);
    $display("output_bits_checked = %0d", samples * 24);
    $display("clock_gate_enables = %0d", clock_gate_enables);
    $display("enable_checks = %0d", enable_checks);
    $display("edges = %0d", edges);
    $display("refresh_slots = %0d", refresh_slots);
    $display("writes = %0d", writes);
    $display("reads = %0d", reads);
    $display("warm_resets = %0d", warm_resets);
    $display("done");
    $finish;
  end
endmodule
