module refresh_sequencer (
    input  logic        clk,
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
    wire take = req && ready;

    // every output comes from a register and the reset is synchronous, so the macro's
    // inputs move only just after a rising edge, where the flow holds them for its hold time
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            slot     <= '0;
            pointer  <= '0;
            ready    <= 1'b1;
            ce       <= 1'b0;
            we_core  <= 1'b0;
            ref_core <= 1'b0;
            a        <= '0;
        end else begin
            slot  <= refresh_edge ? '0 : slot + 4'd1;
            ready <= slot != last_slot - 4'd1;

            if (refresh_edge) begin
                ce       <= 1'b1;
                we_core  <= 1'b0;
                ref_core <= 1'b1;
                a        <= pointer;
                pointer  <= pointer + 4'd1;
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
    end

    // the write data registers clock only on a taken write or in reset, so half the registers
    // rest in reads, idle cycles and refreshes; the enable latch is open while clk is low, so
    // the gated clock cannot glitch
    logic data_enable, data_enable_held;
    assign data_enable = !rst_n || (take && we);

    always_latch
        if (!clk)
            data_enable_held = data_enable;

    wire data_clk = clk && data_enable_held;

    always_ff @(posedge data_clk)
        d <= rst_n ? din : '0;

endmodule
