module refresh_sequencer (
    input  logic        clk,
    input  logic        por_n,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        ready,
    output logic        ce,
    output logic        we_core,
    output logic        ref_core,
    output logic [3:0]  a,
    output logic [15:0] d
);

    // one edge in fifteen refreshes, so 16 rows take 240 cycles (4.8 us at 50 mhz)
    localparam logic [3:0] last_slot = 4'd14;

    logic [3:0] slot;
    logic [3:0] pointer;

    wire refresh_edge = slot == last_slot;
    wire user_side_clear = !(por_n && rst_n);
    wire take = !user_side_clear && req && ready;

    // refresh schedule
    // only the power-on reset stops it, so no row waits longer than one refresh period across a
    // warm reset, and READY drops before every refresh slot whatever RST_N does
    always_ff @(posedge clk) begin
        if (!por_n) begin
            slot    <= '0;
            pointer <= '0;
            ready   <= 1'b1;
        end else begin
            slot  <= refresh_edge ? '0 : slot + 4'd1;
            ready <= slot != last_slot - 4'd1;
            if (refresh_edge)
                pointer <= pointer + 4'd1;
        end
    end

    // macro inputs
    // every output comes from a register and both resets are synchronous, so the macro's inputs
    // move only just after a rising edge, where the flow holds them for its hold time
    always_ff @(posedge clk) begin
        if (!por_n) begin
            ce       <= 1'b0;
            we_core  <= 1'b0;
            ref_core <= 1'b0;
            a        <= '0;
        end else if (refresh_edge) begin
            ce       <= 1'b1;
            we_core  <= 1'b0;
            ref_core <= 1'b1;
            a        <= pointer;
        end else if (take) begin
            ce       <= 1'b1;
            we_core  <= we;
            ref_core <= 1'b0;
            a        <= addr;
        end else begin
            ce       <= 1'b0;
            we_core  <= 1'b0;
            ref_core <= 1'b0;
        end
    end

    // write data
    // the kit's integrated clock gate clocks these registers only on a taken write or in either
    // reset, so they rest in reads, idle cycles and refreshes
    logic data_enable, data_clk;
    assign data_enable = user_side_clear || (take && we);

    sky130_fd_sc_hd__dlclkp_1 write_data_gate (
        .GATE(data_enable),
        .CLK (clk),
        .GCLK(data_clk)
    );

    always_ff @(posedge data_clk)
        d <= user_side_clear ? '0 : din;

endmodule
