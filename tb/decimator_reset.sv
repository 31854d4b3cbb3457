// Reset test of rtl/decimator.sv in Icarus: counts unknown (X or Z) bits on data and
// valid. The clock runs from time 0 with every register unknown and rst_n unknown; rst_n
// falls at 0.3 clocks (no rising edge has come yet) and is held low for 8 rising edges,
// then released a quarter period after a rising edge. din is unknown until the release,
// then a 15-bit LFSR stream. The 23 output bits are sampled:
//   - during reset: just after rst_n falls, and at each rising edge while it is low;
//   - after the release: at each rising and each falling edge for 1024 clocks (8 words,
//     the filling ones included).
// Prints `unknowns = N`, the sum over all samples of the unknown bits, once the whole
// sequence has run; nothing if it stops early.

`timescale 1ns/1ps

module decimator_reset;
    localparam real T_NS = 195.3125;          // 1 / 5.12 MHz

    logic        clk = 1'b0;
    logic        rst_n;                       // unknown until driven
    logic        din;                         // unknown until the release
    logic [21:0] data;
    logic        valid;
    logic [14:0] lfsr = 15'h1;
    int          unknowns = 0;
    int          samples  = 0;
    logic        running  = 1'b0;             // sampling after the release

    always #(T_NS/2.0) clk = ~clk;

    decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .data(data), .valid(valid));

    function automatic int count_unknown(input logic [22:0] v);
        int n = 0;
        for (int i = 0; i < 23; i++) if ($isunknown(v[i])) n++;
        return n;
    endfunction

    task automatic sample(input string where);
        int n;
        n = count_unknown({valid, data});
        samples++;
        if (n != 0) begin
            if (unknowns < 200) $display("t=%0.1f ns %s: %0d unknown bits (valid %b data %b)",
                                          $realtime, where, n, valid, data);
            unknowns += n;
        end
    endtask

    // din: x^15 + x^14 + 1 LFSR, a new bit after each rising edge
    always @(posedge clk) if (running) begin
        #2 lfsr = {lfsr[13:0], lfsr[14] ^ lfsr[13]};
        din = lfsr[0];
    end

    always @(posedge clk) if (rst_n === 1'b0) #1 sample("in reset");
    always @(posedge clk) if (running) #1 sample("after reset, rising edge");
    always @(negedge clk) if (running) #1 sample("after reset, falling edge");

    initial begin
        #(0.3*T_NS) rst_n = 1'b0;
        #1 sample("at reset");
        repeat (8) @(posedge clk);
        #(T_NS/4.0) rst_n = 1'b1;
        din = 1'b0;
        running = 1'b1;
        repeat (1024) @(posedge clk);
        #(T_NS/4.0) running = 1'b0;
        if (samples != 1 + 8 + 2048) begin
            $display("reset test: %0d samples, expected %0d", samples, 1 + 8 + 2048);
            $fatal(1, "sampling incomplete");
        end
        $display("samples: %0d (1 at reset, 8 in reset, 2048 after)", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(T_NS * 5000.0);
        $fatal(1, "reset test did not finish within 5000 clocks");
    end
endmodule
