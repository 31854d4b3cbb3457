// Sinc3 decimator by 128 for the PPG channel's one-bit delta-sigma stream.
// Three 22-bit integrators run at the modulator clock (CLKL, 5.12 MHz) on the bit din,
// counted as 0 or 1; every 128th clock the third integrator feeds three first-order combs
// (40 kHz), which give data = sinc3 of the stream, DC gain 128^3 = 2^21: 0 for all zeros
// (no light), 2^20 for 4 uA, 2^21 for all ones (8 uA). Integrators wrap modulo 2^22,
// which is exact because every output fits in 22 bits.
//
// Reset. rst_n is asynchronous and active low. Its fall clears every register at once
// (data = 0, valid = 0, no clock needed); its rise is taken by a two-register
// synchroniser on clk's rising edge, whose output rst_core_n resets all the other
// registers. rst_core_n thus rises just after a rising edge: a full period before the
// next rising edge (integrators, phase, combs) and half a period before the next falling
// edge (din_q). Only the synchroniser's first register samples the release
// asynchronously (the second clears on rst_n too, but its input is still 0 when rst_n
// rises), and a metastable first register has a period to resolve before the second.
//
// Timing. The comparator decides on the rising edge of clk and DOUT settles about half a
// period later, so din is registered on the falling edge (din_q); everything else runs
// on the rising edge. Count rising edges from the release: edge 0 is the first rising
// edge at which the synchroniser's first register takes rst_n high (the first rising
// edge after rst_n rises; a release within that register's recovery or removal window
// of an edge may be taken there or one edge later). The synchroniser passes the release
// on at edge 1, so the core's first rising edge is edge 2. Let x[m] be din_q as sampled
// by rising edge m + 2 (m = 0, 1, ...), that is din as taken on the falling edge just
// before it. Word w is stored into data on rising edge 128 w + 129, and valid is high
// for the one clock period that follows that edge, so data and valid change on the same
// rising edge and valid marks the first period of a new word. Then
//     data(w) = sum_{j=0}^{381} h[j] x[128 w + 124 - j],
// h the 382 taps of (1 + z^-1 + ... + z^-127)^3 (three clocks of latency: din_q, the
// integrator registers). Filling: words 0, 1 and 2 after reset reach back before the
// first input (their missing inputs count as zeros); valid stays low for them, and the
// first valid word is w = 3, stored on rising edge 513 after the release.

module decimator (
    input  logic        clk,     // CLKL, 5.12 MHz, 1.2 V
    input  logic        rst_n,   // active low: asserts at once, released in step with clk
    input  logic        din,     // DOUT of the modulator, 1 = DAC on
    output logic [21:0] data,    // unsigned sinc3 word, 0 .. 2^21
    output logic        valid    // one-clock pulse with each new word
);
    localparam int W = 22;       // 3 log2(128) + 1 bits: holds 2^21

    logic [1:0]   rst_sync;      // the reset synchroniser: rst_n's release, two rising edges on
    logic         rst_core_n;    // reset of every other register, released after a rising edge
    logic         din_q;         // din taken half a period after the comparator decides
    logic [W-1:0] int1, int2, int3;
    logic [6:0]   phase;         // counts the 128 clocks of one output word
    logic [1:0]   fill;          // words stored since reset, up to 3
    logic [W-1:0] comb1_z, comb2_z, comb3_z;   // each comb's input one word ago
    logic [W-1:0] comb1, comb2, comb3;

    // two registers: the first may go metastable on a release near a rising edge; the
    // second samples it a period later. Both clear at once when rst_n falls.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_core_n = rst_sync[1];

    always_ff @(negedge clk or negedge rst_core_n)
        if (!rst_core_n) din_q <= 1'b0;
        else             din_q <= din;

    // integrators: 1 / (1 - z^-1) each, modulo 2^22
    always_ff @(posedge clk or negedge rst_core_n)
        if (!rst_core_n) begin
            int1  <= '0;
            int2  <= '0;
            int3  <= '0;
            phase <= '0;
        end else begin
            int1  <= int1 + {{(W-1){1'b0}}, din_q};
            int2  <= int2 + int1;
            int3  <= int3 + int2;
            phase <= phase + 7'd1;
        end

    // combs: 1 - z^-1 each at the word rate, in one clock (195 ns) at the word strobe
    assign comb1 = int3  - comb1_z;
    assign comb2 = comb1 - comb2_z;
    assign comb3 = comb2 - comb3_z;

    always_ff @(posedge clk or negedge rst_core_n)
        if (!rst_core_n) begin
            comb1_z <= '0;
            comb2_z <= '0;
            comb3_z <= '0;
            data    <= '0;
            valid   <= 1'b0;
            fill    <= '0;
        end else if (phase == 7'd127) begin
            comb1_z <= int3;
            comb2_z <= comb1;
            comb3_z <= comb2;
            data    <= comb3;
            valid   <= (fill == 2'd3);
            if (fill != 2'd3) fill <= fill + 2'd1;
        end else begin
            valid   <= 1'b0;
        end

endmodule
