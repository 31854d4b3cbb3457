// Activity run of the synthesised decimator for flow/logic_power.sh: the gate netlist
// (module decimator_gates, sg13g2_stdcell) and rtl/decimator.sv side by side on one
// bitstream read from a file (+bits=FILE, +nbits=N, one 0 or 1 a line), one bit per
// 195.3125 ns clock, din changing 5 ns after each rising edge as DOUT does. A VCD of
// the gate instance (+vcd=FILE) records its activity from the release of reset.
// Prints `mismatches = N` (clocks where the two differ in data or valid, X counted) and
// `clocks = N`.

`timescale 1ns/1ps

module decimator_power_tb;
    localparam real T_NS = 195.3125;
    localparam int  MAXBITS = 1 << 20;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        din = 1'b0;
    logic [21:0] data_g, data_r;
    logic        valid_g, valid_r;
    logic        bits [MAXBITS];
    int          nbits, mismatches = 0;
    string       bits_file, vcd_file;

    always #(T_NS/2.0) clk = ~clk;

    decimator_gates gates (.clk(clk), .rst_n(rst_n), .din(din), .data(data_g), .valid(valid_g));
    decimator       rtl   (.clk(clk), .rst_n(rst_n), .din(din), .data(data_r), .valid(valid_r));

    always @(negedge clk)
        if (rst_n === 1'b1 && ({valid_g, data_g} !== {valid_r, data_r})) begin
            if (mismatches < 10) $display("t=%0.1f ns: gates %b %h, rtl %b %h",
                                           $realtime, valid_g, data_g, valid_r, data_r);
            mismatches++;
        end

    initial begin
        if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("nbits=%d", nbits) ||
            !$value$plusargs("vcd=%s", vcd_file))
            $fatal(1, "usage: +bits=FILE +nbits=N +vcd=FILE");
        if (nbits < 1 || nbits > MAXBITS) $fatal(1, "nbits %0d out of range", nbits);
        $readmemb(bits_file, bits, 0, nbits - 1);
        for (int i = 0; i < nbits; i++)
            if ($isunknown(bits[i])) $fatal(1, "bit %0d of %s unread", i, bits_file);
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(T_NS/4.0) rst_n = 1'b1;
        $dumpfile(vcd_file);
        $dumpvars(0, gates);
        for (int i = 0; i < nbits; i++) begin
            @(posedge clk);
            #5 din = bits[i];
        end
        @(posedge clk);
        #5 $dumpoff;
        $display("clocks = %0d", nbits);
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule
