// Self-checking bench of rtl/decimator.sv around the channel's real-number model
// (model/ppg_channel_model.sv). Every word is checked against the sinc3 of the same bits
// computed here another way: a direct convolution with the 382 taps of
// (1 + z^-1 + ... + z^-127)^3, built at time 0 by convolving three 128-tap boxcars.
// The bench keeps its own copy of the bit stream, taken at each falling edge of clk as
// the decimator takes it, and follows the timing stated in the decimator's header:
// counting rising edges from the release (edge 0 the first after rst_n rises), the
// synchroniser holds the core in reset over edges 0 and 1, x[m] is din_q at edge m + 2,
// and word w is stored on rising edge 128 w + 129, valid only from w = 3.
//
// Stimulus, in one run with a 5.12 MHz clock:
//   1. reset, then an all-zeros stream (each word whose 382 bits are all 0 must be 0);
//   2. an all-ones stream, no reset (each word whose bits are all 1 must be 2^21);
//   3. the model driven by a -6 dBFS sine around 4 uA (4 uA + 2 uA sin, 2.5 kHz), 40 words;
//   4. a reset in the middle of the tone, 57 clocks into a word, then 24 words of tone.
// Checks, each counted as one failure when missed:
//   - at every rising edge, valid is exactly the expected strobe (no word missed, none
//     early during filling, none extra);
//   - every valid word equals the convolution (no X or Z either);
//   - every valid word over a constant span equals 0 or 2^21;
//   - during reset, data = 0 and valid = 0;
//   - the kernel: 382 taps summing to 2^21, h[0] = h[381] = 1, peak 12288 at 190 and 191.
// Prints `failures = N` once the whole stimulus has run; nothing if it stops early.

`timescale 1ns/1ps

module decimator_tb;
    localparam real    T_NS    = 195.3125;   // 1 / 5.12 MHz
    localparam int     M       = 128;        // decimation
    localparam int     NTAP    = 3*(M-1)+1;  // 382
    localparam int     FS_WORD = 1 << 21;    // all ones
    localparam int     NBITS   = 1 << 16;    // longest stretch between resets, in clocks
    localparam real    PI      = 3.14159265358979;
    localparam real    I_MID   = 4.0e-6;     // mid-scale, A
    localparam real    I_AMP   = 2.0e-6;     // -6 dBFS: half of the 4 uA full-scale amplitude
    localparam real    F_TONE  = 2.5e3;      // Hz

    logic        clk = 1'b0;
    logic        rst_n;                      // driven low at 1 ns: a falling edge
    real         iin = I_MID;
    logic        dout_model;
    logic        use_model = 1'b0;           // 0: din from forced_bit
    logic        forced_bit = 1'b0;
    logic        din;
    logic [21:0] data;
    logic        valid;

    always #(T_NS/2.0) clk = ~clk;

    ppg_channel_model model (.clk(clk), .iin(iin), .dout(dout_model));

    assign din = use_model ? dout_model : forced_bit;

    decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .data(data), .valid(valid));

    // ---- the sinc3 kernel, by convolution of three boxcars
    longint h [NTAP];
    initial begin : kernel
        longint h2 [2*M-1];
        for (int i = 0; i < 2*M-1; i++) h2[i] = 0;
        for (int i = 0; i < M; i++) for (int j = 0; j < M; j++) h2[i+j] += 1;
        for (int i = 0; i < NTAP; i++) h[i] = 0;
        for (int i = 0; i < 2*M-1; i++) for (int j = 0; j < M; j++) h[i+j] += h2[i];
    end

    // ---- the bench's copy of the stream and its checks
    int     failures = 0;
    int     words_checked = 0;
    int     const_words = 0;
    localparam int SYNC = 2;         // the reset synchroniser's edges before the core runs
    int     edge_idx = 0;            // rising edges since reset was released
    logic   ref_bit = 1'b0;          // din as the decimator registers it
    byte    bits [NBITS];
    longint tone_min = 64'h7fffffffffffffff, tone_max = -1;
    logic   in_tone = 1'b0;          // the model drives din
    logic   tone_stats = 1'b0;       // words spanning the tone alone: record their range

    always @(negedge clk or negedge rst_n)
        if (!rst_n) ref_bit <= 1'b0;
        else        ref_bit <= din;

    always @(negedge rst_n) edge_idx = 0;

    function automatic void fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL t=%0.1f ns edge %0d: %s", $realtime, edge_idx, what);
    endfunction

    // the core's rising edge edge_idx - SYNC: outputs seen here were stored on the edge before
    function automatic void check_edge();
        int     s, w, last, ones;
        bit     strobe;
        longint acc;
        s = edge_idx - SYNC - 1;
        strobe = (s >= 0) && (s % M == M-1) && (s / M >= 3);
        if (valid !== strobe)
            fail($sformatf("valid %b, expected %b", valid, strobe));
        if (strobe && valid === 1'b1) begin
            w = s / M;
            last = M*w + M - 4;                 // newest bit in word w
            acc = 0;
            ones = 0;
            for (int j = 0; j < NTAP; j++) begin
                acc  += h[j] * bits[last - j];
                ones += bits[last - j];
            end
            words_checked++;
            if ($isunknown(data) || longint'(data) != acc)
                fail($sformatf("word %0d: data %0d, convolution %0d", w, data, acc));
            if (ones == 0 || ones == NTAP) begin
                const_words++;
                if (data !== (ones == 0 ? 22'd0 : 22'(FS_WORD)))
                    fail($sformatf("word %0d over a constant span of %0d: data %0d",
                                   w, ones == 0 ? 0 : 1, data));
            end
            if (tone_stats) begin
                if (longint'(data) < tone_min) tone_min = data;
                if (longint'(data) > tone_max) tone_max = data;
            end
        end
    endfunction

    always @(posedge clk) begin
        if (!rst_n) begin
            if (valid !== 1'b0 || data !== 22'd0)
                fail($sformatf("in reset: valid %b data %h", valid, data));
        end else if (edge_idx < SYNC) begin
            // the synchroniser still holds the core in reset
            if (valid !== 1'b0 || data !== 22'd0)
                fail($sformatf("synchroniser edge %0d: valid %b data %h", edge_idx, valid, data));
            edge_idx++;
        end else begin
            check_edge();
            if (edge_idx - SYNC >= NBITS) $fatal(1, "stream between resets longer than NBITS");
            if ($isunknown(ref_bit)) fail("din unknown");
            bits[edge_idx - SYNC] = (ref_bit === 1'b1) ? 8'd1 : 8'd0;
            edge_idx++;
        end
    end

    // the tone, updated every 10 ns
    real t0_s = 0.0;
    always #10 if (in_tone) iin = I_MID + I_AMP * $sin(2.0*PI*F_TONE*($realtime*1e-9 - t0_s));

    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    // reset: asserted just after a rising edge, released a quarter period after one
    task automatic reset_for(input int n);
        @(posedge clk); #(T_NS/4.0);
        rst_n = 1'b0;
        clocks(n);
        #(T_NS/4.0);
        rst_n = 1'b1;
    endtask

    initial begin
        // kernel sanity
        begin : kernel_sum
            longint sum;
            sum = 0;
            for (int i = 0; i < NTAP; i++) sum += h[i];
            if (sum != FS_WORD || h[0] != 1 || h[NTAP-1] != 1 || h[190] != 12288 || h[191] != 12288)
                fail($sformatf("kernel: sum %0d h0 %0d hN %0d h190 %0d", sum, h[0], h[NTAP-1], h[190]));
        end

        #1 rst_n = 1'b0;
        // 1. all zeros from reset, 10 words
        use_model = 1'b0; forced_bit = 1'b0;
        reset_for(4);
        clocks(10*M + SYNC);     // the core starts SYNC edges after the release
        // 2. all ones, no reset, 10 words (3 words of ramp, then 2^21)
        @(posedge clk); #1 forced_bit = 1'b1;
        clocks(10*M);
        // 3. the model at -6 dBFS around 4 uA, 40 words (2.5 cycles of 2.5 kHz)
        @(posedge clk); #1;
        t0_s = $realtime*1e-9; in_tone = 1'b1; use_model = 1'b1;
        clocks(4*M);
        tone_stats = 1'b1;
        clocks(36*M + 57);
        // 4. a reset in the middle of the tone, 5 clocks long, then 24 words of tone
        reset_for(5);
        clocks(24*M);

        $display("words checked: %0d (%0d over a constant span)", words_checked, const_words);
        $display("tone words: %0d to %0d (%.4f to %.4f of 2^21; the input spans 0.25 to 0.75)",
                 tone_min, tone_max, real'(tone_min) / FS_WORD, real'(tone_max) / FS_WORD);
        // the stimulus above holds 77 valid words: 57 before the mid-tone reset (60 strobes
        // less 3 filling) and 20 after it; 14 span constant bits (7 of zeros, 7 of ones)
        if (words_checked != 77) fail($sformatf("%0d words checked, expected 77", words_checked));
        if (const_words != 14) fail($sformatf("%0d words over a constant span, expected 14", const_words));
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(T_NS * 200000.0);
        $fatal(1, "bench did not finish within 200000 clocks");
    end
endmodule
