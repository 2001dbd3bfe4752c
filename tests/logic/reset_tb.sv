// ----------------------------------------------------------------------------
// reset_tb.sv : power-up reset test of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real FAST_NS = 250.0;
    localparam real SLOW_NS = 2500.0;

    logic clk = 1'b0;
    logic rst_n;
    logic slow = 1'b0;
    real  half_ns = FAST_NS;
    real  vin = 0.1;

    always #(half_ns) clk = ~clk;

    logic [7:0] dout;
    logic       dvalid;
    logic [5:0] wa;
    logic [5:0] wb;
    logic       wr;
    logic       slow_q;
    real        held;

    aticyc_model converter (
        .clk (clk), .rst_n (rst_n), .slow (slow), .vin (vin),
        .dout (dout), .dvalid (dvalid),
        .wa (wa), .wb (wb), .wr (wr), .slow_q (slow_q), .held (held)
    );

    // ------------------------------------------------------------------------
    // Unknown bits at every clock edge after reset is asserted
    // ------------------------------------------------------------------------

    int  edges    = 0;
    int  unknown  = 0;
    bit  asserted = 1'b0;

    function automatic int unknown_bits(logic [22:0] bits);
        int count = 0;
        for (int k = 0; k < 23; k++)
            if ($isunknown(bits[k])) count++;
        return count;
    endfunction

    always @(clk) if (asserted) begin
        int count;
        #1;
        edges++;
        count = unknown_bits({wa, wb, wr, slow_q, dout, dvalid});
        if (count > 0) begin
            unknown += count;
            $display("edge %0d at %0.0f ns (clk %b): wa %b wb %b wr %b slow_q %b dout %b dvalid %b",
                     edges, $realtime - 1.0, clk, wa, wb, wr, slow_q, dout, dvalid);
        end
    end

    // ------------------------------------------------------------------------
    // Run: power-up reset, a mode change, a reset inside a conversion
    // ------------------------------------------------------------------------

    initial begin
        // RST_N comes out of power-up low, before the first clock edge
        rst_n    = 1'b0;
        asserted = 1'b1;

        #1600 rst_n = 1'b1;
        repeat (24) @(posedge clk);

        #1 slow = 1'b1;
        half_ns = SLOW_NS;
        repeat (24) @(posedge clk);

        #1 slow = 1'b0;
        half_ns = FAST_NS;
        repeat (19) @(posedge clk);

        // asynchronous reset in the middle of a cycle
        #120 rst_n = 1'b0;
        #700 rst_n = 1'b1;
        repeat (24) @(posedge clk);

        #10;
        $display("edges = %0d", edges);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #2ms;
        $display("reset_tb: time-out");
        $fatal(1);
    end

endmodule
