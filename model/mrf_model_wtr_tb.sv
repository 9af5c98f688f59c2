// The wtr bench's stimulus on the real-number model, after a wake from reset.
`timescale 1ns / 1ps

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module mrf_model_wtr_tb;

    localparam real TCLK_NS = 5.0;
    localparam real TLAUNCH_NS = 0.0;       // cycles 0 to 5, the earliest pin change
    localparam real TLAUNCH_LATE_NS = 0.2;  // cycle 6, the latest
    localparam int  WAKE_CYCLES = 4;

    logic        clk = 1'b0, rst_n = 1'b0, sleep = 1'b0;
    logic [15:0] we_a = '0, we_b = '0, wd_a = '0, wd_b = '0, re_a = '0, re_b = '0;
    logic [15:0] rd_a, rd_b;
    logic        ready;
    real         t_wd, t_rd;
    int          errors = 0;

    mrf_model #(`MODEL_PARAMETERS) dut (.*);

    always #(TCLK_NS / 2) clk = !clk;

    // CYCLES 0 TO 6
    // Column 0 is read. Every column is written, as the wtr deck writes the whole row.
    task automatic cycle(input logic write, input logic [15:0] data, input logic [15:0] read,
                         input logic expect_rd, input real launch_ns = TLAUNCH_NS);
        @(posedge clk);
        #(launch_ns);
        we_a = {16{write}};
        wd_a = data;
        re_a = read;
        #(TCLK_NS / 2 - launch_ns - 0.001);
        if (rd_a[0] !== expect_rd) begin
            errors++;
            $display("rd_a[0] = %b at %0.3f ns, expected %b", rd_a[0], $realtime, expect_rd);
        end
    endtask

    initial begin
        #(1.0) rst_n = 1'b1;
        wait (ready);
        repeat (WAKE_CYCLES) @(posedge clk);

        cycle(1'b1, 16'h0000, 16'h0000, 1'b0);
        cycle(1'b1, 16'h0808, 16'h0008, 1'b1);
        cycle(1'b0, 16'h0000, 16'h0008, 1'b1);
        cycle(1'b0, 16'h0000, 16'h0800, 1'b1);
        cycle(1'b1, 16'h0000, 16'h0008, 1'b0);
        cycle(1'b0, 16'h0000, 16'h0808, 1'b0);
        cycle(1'b1, 16'h0008, 16'h0008, 1'b1, TLAUNCH_LATE_NS);
        $finish;
    end

    // WRITE TO READ, CYCLE 1
    initial begin
        @(posedge wd_a[3]);
        t_wd = $realtime;
        @(posedge rd_a[0]);
        t_rd = $realtime;
        $display("wtr_ns = %0.4f", t_rd - t_wd);
    end

    final $display("errors = %0d", errors);

endmodule
