// tb_ppg_tone: drives ppg_channel_model with iin = IDC + IAMP sin(2 pi FTONE (t - t0)) and
// writes its bitstream in measure/sndr.py's format. t0 is the rising edge of the first
// written bit, so the input is +sin at bit 0 (measure/sndr.py checks the phase). Bit k is
// the one decided at rising edge k (from 1); bits 1 to NSETTLE are dropped.
// Everything run-specific comes from model_run.svh, written by model/run_model.py:
// the model's parameters (PARAMS, a parameter override list), IDC, IAMP, FTONE (A, A, Hz),
// NSETTLE (bits dropped), NBITS (bits written) and OUTFILE.
`timescale 1ns / 1fs
module tb_ppg_tone;
    `include "model_run.svh"
    localparam real TCLK_NS = 195.3125;   // 5.12 MHz
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    real iin = IDC;
    logic dout;
    real t0 = 0.0;
    int nedge = 0;
    int nbits = 0;
    int fd;

    ppg_channel_model #(`PARAMS) dut (.clk(clk), .iin(iin), .dout(dout));

    always #(TCLK_NS / 2.0) clk = ~clk;

    // the input moves at each falling edge; the model takes it at the next rising edge
    always @(negedge clk) begin
        if (nedge > NSETTLE) begin
            $fwrite(fd, "%s%0d", (nbits % 128 == 0) ? "\nd " : "", dout);
            nbits = nbits + 1;
            if (nbits == NBITS) begin
                $fwrite(fd, "\n");
                $fclose(fd);
                $finish;
            end
        end
        // the value at mid-period stands for the period [t_k, t_k+1]
        iin = IDC + IAMP * $sin(2.0 * PI * FTONE * ($realtime - t0) * 1.0e-9);
    end

    always @(posedge clk) begin
        nedge = nedge + 1;
        if (nedge == NSETTLE + 1) t0 = $realtime;
    end

    initial begin
        fd = $fopen(OUTFILE, "w");
        if (fd == 0) begin
            $display("tb_ppg_tone: cannot open %s", OUTFILE);
            $fatal(1);
        end
        $fwrite(fd, "# ppg bitstream fs_hz=5120000 bits=%0d encoding=bin signals=d", NBITS);
    end
endmodule
