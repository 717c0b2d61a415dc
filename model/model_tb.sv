`timescale 1ns/1fs

module model_tb;
  localparam real period_ns = 20.0;
  localparam real first_edge_ns = 10.0;
  localparam real input_delay_ns = 5.0;
  localparam real report_ns = 19.5;
  localparam integer columns = 16;

  logic clk, ce, we, refresh;
  logic [3:0] a;
  logic [columns-1:0] d, q;

  edram_model dut (.clk(clk), .ce(ce), .we(we), .\ref (refresh), .a(a), .d(d), .q(q));

  // time of each q bit's last change
  real q_changed_ns [0:columns-1];
  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < columns; bit_index++) begin : watch
      initial q_changed_ns[bit_index] = -1.0;
      always @(q[bit_index]) q_changed_ns[bit_index] = $realtime;
    end
  endgenerate

  string ops_path, results_path;
  integer ops_file, results_file, cycle, column;
  reg [8*8-1:0] kind, next_kind;
  integer row, next_row, word, next_word, fields;
  real hold_ns, next_hold_ns, edge_ns;
  logic more;

  task automatic next_op;
    fields = $fscanf(ops_file, "%s %d %d %f\n", next_kind, next_row, next_word, next_hold_ns);
    more = fields == 4;
    if (!more && fields != -1) $fatal(1, "unreadable operation after cycle %0d", cycle);
  endtask

  task automatic apply_op;
    ce = 1'b0;
    we = 1'b0;
    refresh = 1'b0;
    a = '0;
    d = '0;
    if (!more) return;
    if (next_kind == "write") begin
      ce = 1'b1;
      we = 1'b1;
      a = next_row;
      d = next_word;
    end else if (next_kind == "read") begin
      ce = 1'b1;
      a = next_row;
    end else if (next_kind == "refresh") begin
      ce = 1'b1;
      refresh = 1'b1;
      a = next_row;
    end else if (next_kind != "hold") begin
      $fatal(1, "unknown operation %0s", next_kind);
    end
  endtask

  task automatic report;
    $fwrite(results_file, "cycle=%0d kind=%0s row=%0d q=%b sensed=%b rbl=", cycle, kind, row, q, dut.sensed);
    for (column = 0; column < columns; column++) begin
      if (column > 0) $fwrite(results_file, ",");
      $fwrite(results_file, "%.6f", dut.rbl_at_sae[column]);
    end
    $fwrite(results_file, " q_ns=");
    for (column = 0; column < columns; column++) begin
      if (column > 0) $fwrite(results_file, ",");
      if (q_changed_ns[column] >= edge_ns) $fwrite(results_file, "%.6f", q_changed_ns[column] - edge_ns);
      else $fwrite(results_file, "-");
    end
    $fwrite(results_file, "\n");
  endtask

  initial begin
    if (!$value$plusargs("ops=%s", ops_path)) $fatal(1, "no +ops= file");
    if (!$value$plusargs("results=%s", results_path)) $fatal(1, "no +results= file");
    ops_file = $fopen(ops_path, "r");
    if (ops_file == 0) $fatal(1, "cannot open %0s", ops_path);
    results_file = $fopen(results_path, "w");
    if (results_file == 0) $fatal(1, "cannot open %0s", results_path);

    cycle = 0;
    clk = 1'b0;
    next_op();
    apply_op();
    #(first_edge_ns);

    while (more) begin
      kind = next_kind;
      row = next_row;
      word = next_word;
      hold_ns = next_hold_ns;

      clk = 1'b1;
      edge_ns = $realtime;
      #(input_delay_ns);
      next_op();
      apply_op();
      #(period_ns / 2 - input_delay_ns);
      clk = 1'b0;
      #(report_ns - period_ns / 2);
      if (kind == "read" || kind == "refresh") report();
      #(period_ns - report_ns);

      // a hold is an idle cycle after which the clock stays low
      if (kind == "hold") #(hold_ns);
      cycle++;
    end

    $fwrite(results_file, "done cycles=%0d\n", cycle);
    $fclose(results_file);
    $finish;
  end
endmodule
