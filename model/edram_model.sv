`timescale 1ns/1fs

module edram_model (
  input  logic        clk,
  input  logic        ce,
  input  logic        we,
  // ref is a keyword of SystemVerilog, so the pin is an escaped identifier
  input  logic        \ref ,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [15:0] q
);
  `include "edram_params.svh"

  localparam integer rows = 16;
  localparam integer columns = 16;

  // integration limits
  localparam real rbl_step_ns = 0.005;
  localparam real leak_step_v = 0.001;
  localparam integer leak_step_limit = 4000;

  // slopes in v / ns from currents over capacitances
  localparam real ua_per_ff = 1.0;
  localparam real pa_per_ff = 1e-6;

  // the latch's decision time diverges at zero input, so the difference is floored at 1 uv
  localparam real least_dv = 1e-6;

  // storage nodes and write bitlines
  real sn [0:rows-1][0:columns-1];
  real sn_updated_ns [0:rows-1][0:columns-1];
  logic [columns-1:0] wbl;

  // cycle registers
  real edge_ns;
  logic cycle_sense, cycle_user, cycle_write, cycle_refresh;
  logic [3:0] cycle_row;
  logic [columns-1:0] cycle_data;

  // write in flight until its wordline closes
  logic write_open;
  logic [3:0] write_row;
  logic [columns-1:0] write_word;

  // last sensing, kept for the bench
  real rbl_at_sae [0:columns-1];
  logic [columns-1:0] sensed;

  integer row, column;

  initial begin
    for (row = 0; row < rows; row++)
      for (column = 0; column < columns; column++) begin
        sn[row][column] = 0.0;
        sn_updated_ns[row][column] = 0.0;
      end
    wbl = '0;
    write_open = 1'b0;
    sensed = '0;
    q = 'x;
  end

  function automatic real clamp(input real x, input real low, input real high);
    clamp = x < low ? low : (x > high ? high : x);
  endfunction

  function automatic real larger(input real x, input real y);
    larger = x > y ? x : y;
  endfunction

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  // table lookups hold the end values outside the characterised range, and the read current
  // is interpolated first along the node level, then along rbl
  real read_ua_along [0:read_rbl_points-1];

  task read_ua_at_sn(input real v_sn);
    integer i, j, k;
    real s, u;
    s = clamp(v_sn, read_sn_v[0], read_sn_v[read_sn_points - 1]);
    i = 0;
    for (k = 1; k < read_sn_points - 1; k++)
      if (s >= read_sn_v[k]) i = k;
    u = (s - read_sn_v[i]) / (read_sn_v[i + 1] - read_sn_v[i]);
    for (j = 0; j < read_rbl_points; j++)
      read_ua_along[j] = (1.0 - u) * read_ua[i][j] + u * read_ua[i + 1][j];
  endtask

  // leakage since the node's last update: d(sn)/dt = i_leak(sn, wbl) / c_sn
  task settle(input integer r, input integer c);
    real remaining, level, u, current, slope, step;
    integer i, count;
    remaining = $realtime - sn_updated_ns[r][c];
    i = 0;
    for (count = 0; count < leak_step_limit && remaining > 0.0; count++) begin
      level = sn[r][c];
      while (i > 0 && level < leak_sn_v[i]) i--;
      while (i < leak_points - 2 && level >= leak_sn_v[i + 1]) i++;
      u = (level - leak_sn_v[i]) / (leak_sn_v[i + 1] - leak_sn_v[i]);
      if (u > 1.0) u = 1.0;
      if (u < 0.0) u = 0.0;
      current = wbl[c] ? (1.0 - u) * leak_wbl1_pa[i] + u * leak_wbl1_pa[i + 1]
                       : (1.0 - u) * leak_wbl0_pa[i] + u * leak_wbl0_pa[i + 1];
      slope = current / c_sn_ff * pa_per_ff;
      step = remaining;

      // the last permitted step takes whatever time is left
      if (slope * step > leak_step_v || -slope * step > leak_step_v)
        if (count < leak_step_limit - 1) step = leak_step_v / (slope > 0.0 ? slope : -slope);
      sn[r][c] = level + slope * step;
      remaining = remaining - step;
    end
    sn_updated_ns[r][c] = $realtime;
  endtask

  task automatic close_write;
    integer c;
    for (c = 0; c < columns; c++) begin
      sn[write_row][c] = write_word[c] ? v_one : v_zero;
      sn_updated_ns[write_row][c] = $realtime;
    end
    write_open = 1'b0;
  endtask

  // write bitlines and the write wordline
  task automatic drive_write(input logic [3:0] r, input logic [columns-1:0] word);
    integer c, k;
    #(t_wbl_ns);
    for (c = 0; c < columns; c++)
      if (wbl[c] !== word[c]) begin
        for (k = 0; k < rows; k++) settle(k, c);
        wbl[c] = word[c];
      end
    write_row = r;
    write_word = word;
    write_open = 1'b1;
  endtask

  // read bitlines from rwl to sae, then the latch and the q register
  task sense(input logic user, input logic [3:0] r);
    integer c, j, k, n, steps, shared;
    real step, v_rbl, w, current, dv, decide_ns, q_ns;
    logic one;

    #(t_rwl_ns);

    // a row written in the cycle before is already at its level while its write wordline is open
    if (write_open && write_row == r) close_write();
    for (c = 0; c < columns; c++) settle(r, c);

    #(t_sae_ns - t_rwl_ns);
    steps = $rtoi($ceil((t_sae_ns - t_rwl_ns) / rbl_step_ns));
    step = (t_sae_ns - t_rwl_ns) / steps;
    for (c = 0; c < columns; c++) begin
      // columns whose nodes sit at the same level share one bitline trajectory
      shared = -1;
      for (k = 0; k < c; k++)
        if (sn[r][k] == sn[r][c]) shared = k;

      if (shared >= 0) v_rbl = rbl_at_sae[shared];
      else begin
        read_ua_at_sn(sn[r][c]);

        // rbl only falls, so its table segment is searched downward from the last one
        v_rbl = characterised_vdd;
        j = read_rbl_points - 2;
        for (n = 0; n < steps; n++) begin
          while (j > 0 && v_rbl < read_rbl_v[j]) j--;
          w = (v_rbl - read_rbl_v[j]) / (read_rbl_v[j + 1] - read_rbl_v[j]);
          if (w > 1.0) w = 1.0;
          if (w < 0.0) w = 0.0;
          current = (1.0 - w) * read_ua_along[j] + w * read_ua_along[j + 1];
          v_rbl = v_rbl - current * ua_per_ff * step / c_rbl_ff;
          if (v_rbl < 0.0) v_rbl = 0.0;
        end
      end
      rbl_at_sae[c] = v_rbl;

      one = v_rbl < vref;
      dv = larger(magnitude(v_rbl - vref), least_dv);
      decide_ns = one ? t0_one_ns + tau_one_ns * $ln(characterised_vdd / dv)
                      : t0_zero_ns + tau_zero_ns * $ln(characterised_vdd / dv);
      sensed[c] = one;

      q_ns = larger(t_sae_ns + decide_ns + t_dsa_q_ns, t_qen_ns + t_qen_q_ns);
      if (user) q[c] <= #(edge_ns + q_ns - $realtime) one;
    end
  endtask

  always @(posedge clk) begin
    edge_ns = $realtime;
    if (write_open) fork
      begin
        #(t_wwl_close_ns);
        if (write_open) close_write();
      end
    join_none

    cycle_refresh = \ref === 1'b1;
    cycle_user = ce === 1'b1 && we === 1'b0 && !cycle_refresh;
    cycle_write = ce === 1'b1 && we === 1'b1 && !cycle_refresh;
    cycle_sense = cycle_user || cycle_refresh;
    cycle_row = a;
    cycle_data = d;
    if (cycle_sense) fork
      sense(cycle_user, a);
    join_none
  end

  always @(negedge clk)
    if (cycle_write || cycle_refresh) fork
      drive_write(cycle_row, cycle_write ? cycle_data : sensed);
    join_none
endmodule
