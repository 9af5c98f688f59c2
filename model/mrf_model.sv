// Real-number model of the matrix register file, timed by characterised stage delays.
`timescale 1ns / 1ps

// ONE PORT
// A port owns the phase in which clk_phase is high (clk for port A, its complement for port B).
module mrf_model_port #(
    parameter real t_phase_ns        = 0.64,  // clock edge to phase rising
    parameter real t_phase_end_ns    = 0.47,  // clock edge to phase falling
    parameter real t_reset_ns        = 0.53,  // clock edge to latch reset
    parameter real t_data_ns         = 0.33,  // pin to wd, wd_n and wwl_n
    parameter real t_enable_ns       = 0.23,  // pin to a wordline driver's enable
    parameter real t_wordline_ns     = 0.18,  // phase to rwl and wwl
    parameter real t_bypass_ns       = 0.23,  // last of wd, wwl and rwl to the half bitline at half the supply
    parameter real t_stored_ns       = 0.23,  // rwl to the half bitline at half the supply, stored bit
    parameter real t_precharge_ns    = 0.34,  // precharge on to a restored half bitline
    parameter real t_latch_ns        = 0.29,  // half bitline at half the supply to rd rising
    parameter real t_latch_reset_ns  = 0.37,  // latch reset to rd falling
    parameter real t_release_ns      = 0.21   // rel to rd
) (
    input  logic         clk_phase,
    input  logic         run,
    input  logic         rel,
    input  logic [15:0]  we,
    input  logic [15:0]  wd,
    input  logic [15:0]  re,
    input  logic [255:0] stored,              // mem[row][column] at row*16 + column
    output logic         ph,
    output logic         pch,
    output logic [15:0]  bl_top,
    output logic [15:0]  bl_bot,
    output logic [15:0]  rd,
    output logic [15:0]  wwl,
    output logic [15:0]  wd_line
);

    logic        run_latched = 1'b0;
    logic        enable;
    logic        reset, reset_late = 1'b1;
    logic        pch_late = 1'b1;
    logic        rel_late = 1'b0;
    logic [15:0] wwl_n = '1, we_in = '0, re_in = '0, rwl = '0;
    logic [15:0] pull_bypass_top, pull_bypass_bot, pull_stored_top, pull_stored_bot;
    logic [15:0] bypass_top_late = '0, bypass_bot_late = '0, stored_top_late = '0, stored_bot_late = '0;
    logic [15:0] bl_top_late = '1, bl_bot_late = '1;
    logic [15:0] q = '0;

    initial begin
        ph      = 1'b0;
        wd_line = '0;
        wwl     = '0;
        bl_top  = '1;
        bl_bot  = '1;
    end

    // PHASE
    // run enters through a latch that is transparent while the phase is off
    always_latch if (!clk_phase) run_latched = run;

    assign enable = clk_phase & run_latched;

    always @(enable) ph <= #(enable ? t_phase_ns : t_phase_end_ns) enable;

    assign pch = !ph;

    // LATCH RESET
    // from the phase enable to the phase, or held while run and rel are both low
    assign reset = (enable & !ph) | (!run & !rel);

    always @(reset) reset_late <= #(t_reset_ns + t_latch_reset_ns) reset;

    // LINES
    always @(wd) wd_line <= #(t_data_ns) wd;
    always @(we) wwl_n <= #(t_data_ns) ~we;
    always @(we) we_in <= #(t_enable_ns) we;
    always @(re) re_in <= #(t_enable_ns) re;

    always @(we_in or ph) wwl <= #(t_wordline_ns) we_in & {16{ph}};
    always @(re_in or ph) rwl <= #(t_wordline_ns) re_in & {16{ph}};

    // READ STACKS
    // bypass: gate wd, select wwl, foot rwl; stored bit: gate Q, select wwl_n, foot rwl
    always_comb begin
        pull_bypass_top = '0;
        pull_bypass_bot = '0;
        pull_stored_top = '0;
        pull_stored_bot = '0;
        for (int r = 0; r < 16; r++) begin
            if (r < 8) begin
                pull_bypass_top |= {16{wd_line[r] & rwl[r]}} & wwl;
                pull_stored_top |= {16{rwl[r]}} & stored[r*16 +: 16] & wwl_n;
            end else begin
                pull_bypass_bot |= {16{wd_line[r] & rwl[r]}} & wwl;
                pull_stored_bot |= {16{rwl[r]}} & stored[r*16 +: 16] & wwl_n;
            end
        end
    end

    always @(pull_bypass_top) bypass_top_late <= #(t_bypass_ns) pull_bypass_top;
    always @(pull_bypass_bot) bypass_bot_late <= #(t_bypass_ns) pull_bypass_bot;
    always @(pull_stored_top) stored_top_late <= #(t_stored_ns) pull_stored_top;
    always @(pull_stored_bot) stored_bot_late <= #(t_stored_ns) pull_stored_bot;
    // only the restore waits, the precharge lets go with the phase
    always @(pch) pch_late <= #(pch ? t_precharge_ns : 0.0) pch;

    // HALF BITLINES
    // precharge wins, a discharged line stays low until the next precharge
    always @(pch_late or bypass_top_late or stored_top_late or bypass_bot_late or stored_bot_late) begin
        if (pch_late) begin
            bl_top = '1;
            bl_bot = '1;
        end else begin
            bl_top = bl_top & ~(bypass_top_late | stored_top_late);
            bl_bot = bl_bot & ~(bypass_bot_late | stored_bot_late);
        end
    end

    // SET-DOMINANT LATCH AND OUTPUT GATE
    always @(bl_top) bl_top_late <= #(t_latch_ns) bl_top;
    always @(bl_bot) bl_bot_late <= #(t_latch_ns) bl_bot;
    always @(rel) rel_late <= #(t_release_ns) rel;

    always @(bl_top_late or bl_bot_late or reset_late) begin
        q = q | ~(bl_top_late & bl_bot_late);
        if (reset_late) q = q & ~(bl_top_late & bl_bot_late);
    end

    assign rd = q & {16{rel_late}};

endmodule

module mrf_model #(
    // read and write path
    parameter real t_phase_a_ns      = 0.64,  // clk rising to ph_a rising
    parameter real t_phase_b_ns      = 0.56,  // clk falling to ph_b rising
    parameter real t_phase_end_ns    = 0.47,  // clock edge to the phase falling
    parameter real t_reset_ns        = 0.53,  // clock edge to latch reset
    parameter real t_data_ns         = 0.33,  // pin to wd, wd_n and wwl_n
    parameter real t_enable_ns       = 0.23,  // pin to a wordline driver's enable
    parameter real t_wordline_ns     = 0.18,  // phase to rwl and wwl
    parameter real t_bypass_ns       = 0.23,  // last of wd, wwl and rwl to the half bitline at half the supply
    parameter real t_stored_ns       = 0.23,  // rwl to the half bitline at half the supply, stored bit
    parameter real t_precharge_ns    = 0.34,  // precharge on to a restored half bitline
    parameter real t_latch_ns        = 0.29,  // half bitline at half the supply to rd rising
    parameter real t_latch_reset_ns  = 0.37,  // latch reset to rd falling
    parameter real t_release_ns      = 0.21,  // rel to rd
    // header
    parameter real vdd_v             = 1.8,
    parameter real t_segment_ns      = 0.02,  // en_n falling to segment 0 conducting
    parameter real t_segment_slow_ns = 0.76,  // en_n falling to segments 1 to 3 conducting
    parameter real t_vvdd_rise_ns    = 9.1,   // segment 0 on to vvdd within 2 % of vdd_v
    parameter real t_vvdd_fall_ns    = 10.7,  // dis high to vvdd within 2 % of 0 V
    parameter real t_step_ns         = 0.05,  // time step of vvdd
    parameter real t_inrush_ns       = 4.7,   // width of each wake step's current peak
    parameter real i_inrush_wake0_ma = 2.3,   // peak of each wake step
    parameter real i_inrush_wake1_ma = 7.7,
    parameter real i_inrush_wake2_ma = 2.3,
    // energy and current
    parameter real e_idle_pj         = 3.0,   // a phase with no enable
    parameter real e_read_pj         = 6.7,   // a phase with reads only
    parameter real e_write_pj        = 16.8,  // a phase with a write
    parameter real t_supply_ns       = 1.0,   // spread of a phase's charge
    parameter real i_sleep_ua        = 0.004  // settled sleep current
) (
    input  logic        clk, rst_n, sleep,
    input  logic [15:0] we_a, we_b,
    input  logic [15:0] wd_a, wd_b,
    input  logic [15:0] re_a, re_b,
    output logic [15:0] rd_a, rd_b,
    output logic        ready
);

    logic        run, clamp, rel, dis;
    logic [3:0]  hdr_en_n;
    logic        ph_a, ph_b, pch_a, pch_b;
    logic [15:0] bl_a_top, bl_a_bot, bl_b_top, bl_b_bot;
    logic [15:0] wwl_a, wwl_b, wd_line_a, wd_line_b;
    logic [15:0] mem [0:15];
    logic [255:0] stored = '0;
    logic [3:0]  seg_on = '0;
    real         vvdd = 0.0, idd_ma = 0.0, energy_pj = 0.0;
    real         i_phase_a = 0.0, i_phase_b = 0.0, i_wake = 0.0;
    real         idd_last = 0.0, t_last = 0.0;

    initial for (int r = 0; r < 16; r++) mem[r] = '0;

    // SEQUENCER
    mrf_seq u_seq (
        .clk      (clk),
        .rst_n    (rst_n),
        .sleep    (sleep),
        .ready    (ready),
        .run      (run),
        .clamp    (clamp),
        .rel      (rel),
        .dis      (dis),
        .hdr_en_n (hdr_en_n)
    );

    // PORTS
    mrf_model_port #(
        .t_phase_ns(t_phase_a_ns), .t_phase_end_ns(t_phase_end_ns), .t_reset_ns(t_reset_ns),
        .t_data_ns(t_data_ns), .t_enable_ns(t_enable_ns), .t_wordline_ns(t_wordline_ns),
        .t_bypass_ns(t_bypass_ns), .t_stored_ns(t_stored_ns), .t_precharge_ns(t_precharge_ns),
        .t_latch_ns(t_latch_ns), .t_latch_reset_ns(t_latch_reset_ns), .t_release_ns(t_release_ns)
    ) u_port_a (
        .clk_phase(clk), .run(run), .rel(rel), .we(we_a), .wd(wd_a), .re(re_a), .stored(stored),
        .ph(ph_a), .pch(pch_a), .bl_top(bl_a_top), .bl_bot(bl_a_bot), .rd(rd_a),
        .wwl(wwl_a), .wd_line(wd_line_a)
    );

    mrf_model_port #(
        .t_phase_ns(t_phase_b_ns), .t_phase_end_ns(t_phase_end_ns), .t_reset_ns(t_reset_ns),
        .t_data_ns(t_data_ns), .t_enable_ns(t_enable_ns), .t_wordline_ns(t_wordline_ns),
        .t_bypass_ns(t_bypass_ns), .t_stored_ns(t_stored_ns), .t_precharge_ns(t_precharge_ns),
        .t_latch_ns(t_latch_ns), .t_latch_reset_ns(t_latch_reset_ns), .t_release_ns(t_release_ns)
    ) u_port_b (
        .clk_phase(!clk), .run(run), .rel(rel), .we(we_b), .wd(wd_b), .re(re_b), .stored(stored),
        .ph(ph_b), .pch(pch_b), .bl_top(bl_b_top), .bl_bot(bl_b_bot), .rd(rd_b),
        .wwl(wwl_b), .wd_line(wd_line_b)
    );

    // CELLS
    // A cell follows its row's wd while its column's wwl is high. The model's cells start
    // cleared, where the silicon's start at random.
    always @(wwl_a or wd_line_a or wwl_b or wd_line_b) begin
        for (int r = 0; r < 16; r++) begin
            mem[r] = (mem[r] & ~wwl_a) | ({16{wd_line_a[r]}} & wwl_a);
            mem[r] = (mem[r] & ~wwl_b) | ({16{wd_line_b[r]}} & wwl_b);
            stored[r*16 +: 16] = mem[r];
        end
    end

    // HEADER
    always @(hdr_en_n[0]) seg_on[0] <= #(t_segment_ns) !hdr_en_n[0];
    always @(hdr_en_n[1]) seg_on[1] <= #(t_segment_slow_ns) !hdr_en_n[1];
    always @(hdr_en_n[3:2]) seg_on[3:2] <= #(t_segment_slow_ns) ~hdr_en_n[3:2];

    // vvdd settles to 2 % in four time constants, stepped every t_step_ns
    always begin
        #(t_step_ns);
        if (|seg_on)  vvdd = vvdd + (vdd_v - vvdd) * t_step_ns * 4.0 / t_vvdd_rise_ns;
        else if (dis) vvdd = vvdd - vvdd * t_step_ns * 4.0 / t_vvdd_fall_ns;
    end

    // SUPPLY CURRENT
    always @(posedge seg_on[0]) begin
        i_wake = i_inrush_wake0_ma;
        #(t_inrush_ns) i_wake = 0.0;
    end

    always @(posedge seg_on[1]) begin
        i_wake = i_inrush_wake1_ma;
        #(t_inrush_ns) i_wake = 0.0;
    end

    always @(posedge seg_on[2]) begin
        i_wake = i_inrush_wake2_ma;
        #(t_inrush_ns) i_wake = 0.0;
    end

    // A phase's charge is spread over t_supply_ns from its start.
    always @(posedge ph_a) begin
        i_phase_a = ((|we_a) ? e_write_pj : (|re_a) ? e_read_pj : e_idle_pj) / (vdd_v * t_supply_ns);
        #(t_supply_ns) i_phase_a = 0.0;
    end

    always @(posedge ph_b) begin
        i_phase_b = ((|we_b) ? e_write_pj : (|re_b) ? e_read_pj : e_idle_pj) / (vdd_v * t_supply_ns);
        #(t_supply_ns) i_phase_b = 0.0;
    end

    always @(i_phase_a or i_phase_b or i_wake) idd_ma = i_sleep_ua * 1e-3 + i_phase_a + i_phase_b + i_wake;

    // ENERGY
    // mA times V times ns is pJ; clk keeps the sum current while idd_ma stays flat
    always @(idd_ma or clk) begin
        energy_pj = energy_pj + idd_last * vdd_v * ($realtime - t_last);
        idd_last  = idd_ma;
        t_last    = $realtime;
    end

endmodule
