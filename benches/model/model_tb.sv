// ----------------------------------------------------------------------------
// model_tb.sv : converter model on a list of input levels
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic slow  = 1'b0;
    real  half_ns = 250.0;
    real  vin     = 0.0;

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
    // Levels in, one differential voltage per conversion
    // ------------------------------------------------------------------------

    real   levels[$];
    string level_file;
    string code_file;
    string residue_file;
    int    code_out;
    int    residue_out = 0;

    initial begin
        int  level_in;
        real level;
        int  slow_mode;

        if (!$value$plusargs("levels=%s", level_file) || !$value$plusargs("codes=%s", code_file)) begin
            $display("model_tb: +levels=FILE and +codes=FILE are needed");
            $fatal(1);
        end
        level_in = $fopen(level_file, "r");
        if (level_in == 0) begin
            $display("model_tb: cannot open %s", level_file);
            $fatal(1);
        end
        while ($fscanf(level_in, "%f", level) == 1)
            levels.push_back(level);
        $fclose(level_in);
        if (levels.size() == 0) begin
            $display("model_tb: no levels in %s", level_file);
            $fatal(1);
        end

        code_out = $fopen(code_file, "w");
        if (code_out == 0) begin
            $display("model_tb: cannot write %s", code_file);
            $fatal(1);
        end

        if ($value$plusargs("residues=%s", residue_file)) begin
            residue_out = $fopen(residue_file, "w");
            if (residue_out == 0) begin
                $display("model_tb: cannot write %s", residue_file);
                $fatal(1);
            end
        end

        slow_mode = 0;
        void'($value$plusargs("slow=%d", slow_mode));
        slow    = slow_mode != 0;
        half_ns = slow ? 2500.0 : 250.0;
        vin     = levels[0];
    end

    // ------------------------------------------------------------------------
    // Cycle count: the first rising edge after reset starts cycle 7
    // ------------------------------------------------------------------------

    int cycle      = 6;
    int conversion = -1;

    always @(posedge clk) if (rst_n) begin
        cycle = (cycle + 1) % 8;
        if (cycle == 0) begin
            conversion++;

            // pair A has just sampled, so the next level can go on
            #1;
            if (conversion + 1 < levels.size()) vin = levels[conversion + 1];
        end
    end

    // conversion k is out at the start of conversion k + 1
    always @(posedge clk) if (rst_n) begin
        #20;
        if (cycle == 0 && conversion >= 1)
            $fdisplay(code_out, "%0d %0d %0d", conversion - 1, dout, dvalid);
        if (cycle == 0 && conversion == levels.size()) begin
            $fclose(code_out);
            if (residue_out != 0) $fclose(residue_out);
            $display("model_tb: %0d conversions", levels.size());
            $finish;
        end
    end

    // ------------------------------------------------------------------------
    // Held output before each strobe, cycles 0 to 6, in mV
    // ------------------------------------------------------------------------

    // The stage sets held at the edge that ends a cycle, so it is read 2 ns
    // later, when cycle already counts the next one.
    always @(posedge clk) if (rst_n && residue_out != 0) begin
        #2;
        if (cycle >= 1 && conversion >= 0)
            $fdisplay(residue_out, "%0d %0d %.6f", conversion, cycle - 1, held * 1.0e3);
    end

    initial begin
        #5   rst_n = 1'b0;
        #195 rst_n = 1'b1;
    end

endmodule
