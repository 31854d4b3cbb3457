// Reset test of rtl/decimator.sv in Icarus: unknown output bits, and the words after a
// release at every phase of the clock.
//
// The clock runs from time 0 with every register unknown and rst_n unknown. A series of
// trials follows, each one reset and one release:
//   - assert: rst_n falls (the first time at 0.3 clocks, before any rising edge, from X;
//     later in the middle of a word, at phases that change from trial to trial) and is
//     held over 8 rising edges; din is unknown from the assert until the release's
//     reference edge R below;
//   - release: rst_n rises at a phase after a rising edge R: the first trial at T/4 (the
//     release that the other benches use), then 0 (exactly at R, by delay), 1 fs, T/16 to
//     15 T/16 (T/2 exactly at the falling edge), T/2 -+ 1 fs and T - 1 fs; then three
//     releases in the same time step as an edge's event: after R's rising edge woke its
//     processes, one step (#0) later still, and after the falling edge that follows R;
//   - the stream: din = s[n] 2 ns after rising edge R + n (n = 0, 1, ...), s the same
//     15-bit LFSR sequence in every trial;
//   - 1412 rising edges from R are recorded: data and valid 1 ns after each edge.
// The decimator's header states the timing: if its synchroniser's first register takes
// the release at edge R + l (the lock-in), word w is stored on edge R + l + 128 w + 129
// over x[m] = s[l + 1 + m], and the first valid word is w = 3. A trial matches when every
// recorded edge (words 0 to 10: eight valid words and the filling ones) equals that
// timing with the bench's own sinc3 convolution of s, for a lock-in of l = 1, the first
// rising edge after the release, or, for a release in the same time step as R, l = 0 or
// 1: the same words at most one clock apart. Trials with the same lock-in see the very
// same words on the very same edges. Outputs must also be 0 from the assert on.
//
// Figures, printed once the whole sequence has run (nothing if it stops early):
//   unknowns = N          unknown (X or Z) bits of {valid, data} summed over every sample:
//                         just after each assert, at each rising edge in reset, and at each
//                         rising and falling edge of the 1412 clocks after each R
//   phase_mismatches = N  trials whose outputs match no allowed lock-in (or are not 0 in
//                         reset)

`timescale 1ns/1fs

module decimator_reset;
    localparam real T_NS  = 195.3125;         // 1 / 5.12 MHz, exact in fs
    localparam int  M     = 128;              // decimation
    localparam int  NTAP  = 3*(M-1)+1;        // 382 taps of the sinc3 kernel
    localparam int  SYNC  = 2;                // the synchroniser's edges before the core runs
    localparam int  NWORD = 11;               // words 0 to 10 stored in each trial
    // edges recorded from R: word 10 at l = 1 is stored on R + 1410, and two edges more
    localparam int  NREC  = 1 + (SYNC + M - 1) + M*(NWORD-1) + 2;
    localparam real FS    = 1.0e-6;           // one femtosecond, in ns
    localparam int  NTRIAL = 24;

    logic        clk = 1'b0;
    logic        rst_n;                       // unknown until driven
    logic        din;                         // unknown until the first stream
    logic [21:0] data;
    logic        valid;

    always #(T_NS/2.0) clk = ~clk;

    decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .data(data), .valid(valid));

    // ---- the stream and the expected words for a lock-in of l = 0 and l = 1
    byte    s [NREC + 2];
    longint h [NTAP];
    longint word_exp [2][NWORD];

    initial begin : expected
        longint     h2 [2*M-1];
        logic [14:0] lfsr;
        lfsr = 15'h1;
        for (int n = 0; n < NREC + 2; n++) begin
            lfsr = {lfsr[13:0], lfsr[14] ^ lfsr[13]};    // x^15 + x^14 + 1
            s[n] = lfsr[0];
        end
        for (int i = 0; i < 2*M-1; i++) h2[i] = 0;
        for (int i = 0; i < M; i++) for (int j = 0; j < M; j++) h2[i+j] += 1;
        for (int i = 0; i < NTAP; i++) h[i] = 0;
        for (int i = 0; i < 2*M-1; i++) for (int j = 0; j < M; j++) h[i+j] += h2[i];
        for (int l = 0; l < 2; l++)
            for (int w = 0; w < NWORD; w++) begin
                word_exp[l][w] = 0;
                for (int j = 0; j < NTAP; j++) begin
                    int m;
                    m = M*w + M - 4 - j;                 // x[128 w + 124 - j]
                    if (m >= 0) word_exp[l][w] += h[j] * s[l + 1 + m];
                end
            end
    end

    // ---- samples
    int unknowns = 0;
    int samples  = 0;
    int samples_expected = 0;

    function automatic int count_unknown(input logic [22:0] v);
        int n = 0;
        for (int i = 0; i < 23; i++) if ($isunknown(v[i])) n++;
        return n;
    endfunction

    function automatic void sample(input string where);
        int n;
        n = count_unknown({valid, data});
        samples++;
        if (n != 0) begin
            if (unknowns < 200) $display("t=%0.3f ns %s: %0d unknown bits (valid %b data %b)",
                                          $realtime, where, n, valid, data);
            unknowns += n;
        end
    endfunction

    logic [21:0] rec_data  [NREC];
    logic        rec_valid [NREC];
    bit          reset_bad;                   // outputs not 0 in reset, this trial

    function automatic void check_zero(input string where);
        if ({valid, data} !== 23'd0) begin
            reset_bad = 1'b1;
            $display("t=%0.3f ns %s: valid %b data %h, expected 0", $realtime, where, valid, data);
        end
    endfunction

    // does the record match the header's timing for a lock-in at edge R + l?
    function automatic bit fits_lockin(input int l);
        int     q, w;
        bit     v, ok;
        longint d;
        ok = 1'b1;
        for (int e = 0; e < NREC; e++) begin
            q = e - l - (SYNC + M - 1);              // edges since word 0's store
            w = (q >= 0) ? q / M : -1;               // the last word stored
            v = (q >= 0) && (q % M == 0) && (w >= 3);
            d = (w >= 0) ? word_exp[l][w] : 0;
            if (rec_valid[e] !== v || $isunknown(rec_data[e]) || longint'(rec_data[e]) != d)
                ok = 1'b0;
        end
        return ok;
    endfunction

    // ---- one trial: assert, hold, release at phase ph after R (style: how), record, judge
    int phase_mismatches = 0;
    int lockin_count [2] = '{0, 0};

    task automatic trial(input int idx, input real ph, input int how, input string name);
        int   lock;
        bit   at_edge;
        reset_bad = 1'b0;
        // assert
        if (idx == 0) #(0.3*T_NS);
        else begin
            @(posedge clk);
            #(T_NS * (0.1 + 0.008 * ((idx * 37) % 100)));   // 0.1 to 0.9 of a period
        end
        rst_n = 1'b0;
        din   = 1'bx;
        #1 sample("at assert"); check_zero("at assert");
        repeat (8) begin
            @(posedge clk); #1 sample("in reset"); check_zero("in reset");
        end
        samples_expected += 1 + 8 + 2*NREC;
        @(negedge clk);                               // R is the next rising edge
        fork
            case (how)
                0: #(T_NS/2.0 + ph) rst_n = 1'b1;     // by delay from the falling edge
                1: @(posedge clk) rst_n = 1'b1;       // as R's event wakes the processes
                2: begin @(posedge clk); #0 rst_n = 1'b1; end
                3: begin @(posedge clk); @(negedge clk) rst_n = 1'b1; end
            endcase
            begin : drive
                for (int n = 0; n < NREC; n++) begin
                    @(posedge clk);
                    #2 din = s[n][0];
                end
            end
            begin : record
                for (int e = 0; e < NREC; e++) begin
                    @(posedge clk);
                    #1 rec_data[e] = data; rec_valid[e] = valid;
                    if (rst_n === 1'b0) check_zero("in reset, before the release");
                    sample("after R, rising edge");
                    @(negedge clk);
                    #1 sample("after R, falling edge");
                end
            end
        join
        // judge: the first rising edge after the release is R + 1; a release in R's
        // own time step may also be taken at R
        at_edge = (how == 1 || how == 2 || (how == 0 && ph == 0.0));
        lock = -1;
        if (fits_lockin(1)) lock = 1;
        else if (at_edge && fits_lockin(0)) lock = 0;
        if (lock < 0 || reset_bad) begin
            phase_mismatches++;
            $display("trial %2d, release %-34s: MISMATCH (lock-in %0d, reset outputs %s)",
                     idx, name, lock, reset_bad ? "not 0" : "0");
        end else begin
            lockin_count[lock]++;
            $display("trial %2d, release %-34s: words match, lock-in R+%0d, first valid word on R+%0d",
                     idx, name, lock, lock + SYNC + M - 1 + 3*M);
        end
    endtask

    initial begin
        trial(0, T_NS/4.0, 0, "T/4 after R");
        trial(1, 0.0, 0, "at R exactly, by delay");
        trial(2, FS, 0, "1 fs after R");
        for (int i = 1; i < 16; i++)
            trial(2 + i, T_NS * i / 16.0, 0,
                  $sformatf("%0d T/16 after R%s", i, i == 8 ? " (falling edge)" : ""));
        trial(18, T_NS/2.0 - FS, 0, "T/2 - 1 fs after R");
        trial(19, T_NS/2.0 + FS, 0, "T/2 + 1 fs after R");
        trial(20, T_NS - FS, 0, "T - 1 fs after R");
        trial(21, 0.0, 1, "at R, on its event");
        trial(22, 0.0, 2, "at R, one step (#0) after its event");
        trial(23, T_NS/2.0, 3, "at the falling edge, on its event");
        if (samples != samples_expected) begin
            $display("reset test: %0d samples, expected %0d", samples, samples_expected);
            $fatal(1, "sampling incomplete");
        end
        $display("trials: %0d; lock-in at R+1: %0d, at R: %0d", NTRIAL,
                 lockin_count[1], lockin_count[0]);
        $display("samples: %0d", samples);
        $display("unknowns = %0d", unknowns);
        $display("phase_mismatches = %0d", phase_mismatches);
        $finish;
    end

    initial begin
        #(T_NS * 60000.0);
        $fatal(1, "reset test did not finish within 60000 clocks");
    end
endmodule
