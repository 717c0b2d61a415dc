`timescale 1ns/1fs

module sequencer_reset_tb;
  localparam real period_ns = 20.0;
  localparam real input_delay_ns = 5.0;
  localparam real sample_delay_ns = 1.0;

  // 40 cycles from the reset edge cover the refresh slots at edges 15 and 30 after it
  localparam integer checked_cycles = 40;

  logic clk, rst_n, req, we, ready;
  logic [3:0] addr;
  logic [15:0] din;
  logic ce, we_core, ref_core;
  logic [3:0] a;
  logic [15:0] d;

  refresh_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .din(din), .ready(ready),
    .ce(ce), .we_core(we_core), .ref_core(ref_core), .a(a), .d(d));

  integer seed, cycle, bit_index, unknown_outputs, samples, refresh_slots, writes, reads;
  logic [23:0] outputs;

  initial begin
    clk = 1'b0;
    forever begin
      #(period_ns / 2);
      clk = ~clk;
    end
  end

  // inputs that the sequencer ignores are left unknown
  task automatic traffic;
    integer choice;
    choice = {$random(seed)} % 4;
    req = choice != 0;
    we = 1'bx;
    addr = 'x;
    din = 'x;
    if (choice == 1) begin
      we = 1'b1;
      addr = $random(seed);
      din = $random(seed);
      writes++;
    end else if (choice > 1) begin
      we = 1'b0;
      addr = $random(seed);
      reads++;
    end
  endtask

  task automatic sample;
    outputs = {ready, ce, we_core, ref_core, a, d};
    samples++;
    for (bit_index = 0; bit_index < 24; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown output bit %0d at %0d ns: ready=%b ce=%b we=%b ref=%b a=%b d=%b",
                 bit_index, $rtoi($realtime), ready, ce, we_core, ref_core, a, d);
      end
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=");
    unknown_outputs = 0;
    samples = 0;
    refresh_slots = 0;
    writes = 0;
    reads = 0;

    // every input unknown from the start, then reset for exactly one edge, the first. An edge with
    // RST_N unknown would take the else branches and clear the outputs without the reset.
    rst_n = 1'bx;
    req = 1'bx;
    we = 1'bx;
    addr = 'x;
    din = 'x;
    #(input_delay_ns);
    rst_n = 1'b0;
    @(posedge clk);

    // outputs are sampled just after each edge and again just before the next
    for (cycle = 0; cycle < checked_cycles; cycle++) begin
      #(sample_delay_ns);
      sample();
      if (ref_core === 1'b1) refresh_slots++;

      // a request stays on the pins while READY is low
      #(input_delay_ns - sample_delay_ns);
      if (rst_n !== 1'b1) begin
        rst_n = 1'b1;
        traffic();
      end else if (!(req === 1'b1 && ready === 1'b0)) begin
        traffic();
      end

      #(period_ns - input_delay_ns - sample_delay_ns);
      sample();
      #(sample_delay_ns);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("samples = %0d", samples);
    $display("output_bits_checked = %0d", samples * 24);
    $display("refresh_slots = %0d", refresh_slots);
    $display("writes = %0d", writes);
    $display("reads = %0d", reads);
    $display("done");
    $finish;
  end
endmodule
