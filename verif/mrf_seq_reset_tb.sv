`timescale 1ns / 1ps

module mrf_seq_reset_tb;

    localparam real TCLK_NS = 5.0;
    localparam real TLAUNCH_NS = 0.2;
    localparam real RELEASE_NS = 11.13;   // 1.37 ns before a rising edge of clk
    localparam int  CYCLES = 60;

    logic clk = 1'b0;
    logic sleep_low = 1'b0, sleep_high = 1'b1;
    logic rst_n = 1'b1;                   // falls at an odd time with the registers unknown
    logic rst_n_early = 1'b0;             // low from the start, so it gives no falling edge

    always #(TCLK_NS / 2) clk = !clk;

    // Three copies: released with sleep low, released with sleep high, and reset only by the
    // clock edges that come while rst_n is low.
    logic [8:0] out_low, out_high, out_early;

    mrf_seq u_low (
        .clk(clk), .rst_n(rst_n), .sleep(sleep_low),
        .ready(out_low[8]), .run(out_low[7]), .clamp(out_low[6]), .rel(out_low[5]),
        .dis(out_low[4]), .hdr_en_n(out_low[3:0])
    );

    mrf_seq u_high (
        .clk(clk), .rst_n(rst_n), .sleep(sleep_high),
        .ready(out_high[8]), .run(out_high[7]), .clamp(out_high[6]), .rel(out_high[5]),
        .dis(out_high[4]), .hdr_en_n(out_high[3:0])
    );

    mrf_seq u_early (
        .clk(clk), .rst_n(rst_n_early), .sleep(sleep_low),
        .ready(out_early[8]), .run(out_early[7]), .clamp(out_early[6]), .rel(out_early[5]),
        .dis(out_early[4]), .hdr_en_n(out_early[3:0])
    );

    // CHECKS
    // From the release on, every output change and every half cycle is sampled.
    logic checking = 1'b0;
    int   unknown_outputs = 0, samples = 0, woke = 0;

    task automatic sample(input logic [8:0] outputs);
        samples++;
        if (^outputs === 1'bx) unknown_outputs++;
    endtask

    always @(out_low)   if (checking) sample(out_low);
    always @(out_high)  if (checking) sample(out_high);
    always @(out_early) if (checking) sample(out_early);

    always @(clk) begin
        #1.0;
        if (checking) begin
            sample(out_low);
            sample(out_high);
            sample(out_early);
        end
    end

    // Each copy must also reach ready
    always @(posedge out_low[8])   woke |= 1;
    always @(posedge out_high[8])  woke |= 2;
    always @(posedge out_early[8]) woke |= 4;

    // SLEEP
    // changed only while clk is high
    task automatic set_sleep(input logic low_copy, input logic high_copy);
        @(posedge clk);
        #TLAUNCH_NS;
        sleep_low  = low_copy;
        sleep_high = high_copy;
    endtask

    initial begin
        #3.37 rst_n = 1'b0;
        #(RELEASE_NS - 3.37);
        rst_n = 1'b1;
        rst_n_early = 1'b1;
        checking = 1'b1;

        // wake the copies held asleep, then a full entry, a wake and a one-cycle pulse
        repeat (6) @(posedge clk);
        set_sleep(1'b0, 1'b0);
        repeat (6) @(posedge clk);
        set_sleep(1'b1, 1'b1);
        repeat (5) @(posedge clk);
        set_sleep(1'b0, 1'b0);
        repeat (6) @(posedge clk);
        set_sleep(1'b1, 1'b1);
        set_sleep(1'b0, 1'b0);
        repeat (CYCLES - 26) @(posedge clk);

        // A copy that never woke shows nothing past reset, so the run stops without its figure.
        if (woke != 7) $fatal(1, "copies woken: %b of 111", woke[2:0]);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
