`timescale 1ns / 1ps

module mrf_seq_tb;

    parameter int RANDOM_CYCLES = 100000;
    localparam int  RANDOM_RESETS = 8;
    localparam real TCLK_NS = 5.0;
    localparam real TLAUNCH_NS = 0.2;
    localparam real TOL_NS = 0.001;

    // reference steps
    localparam int AWAKE  = 0;
    localparam int ENTRY0 = 1;
    localparam int ENTRY1 = 2;
    localparam int ASLEEP = 3;
    localparam int WAKE0  = 4;
    localparam int WAKE1  = 5;
    localparam int WAKE2  = 6;

    logic        clk = 1'b0, rst_n = 1'b1, sleep = 1'b0;
    logic [15:0] we_a = '0, we_b = '0, wd_a = '0, wd_b = '0, re_a = '0, re_b = '0;
    logic [15:0] rd_a, rd_b;
    logic        ready;

    // vvdd is stepped every nanosecond instead of every 50 ps. Nothing here reads it, and the
    // finer step costs a quarter of the run.
    mrf_model #(.t_step_ns(1.0)) dut (.*);

    always #(TCLK_NS / 2) clk = !clk;

    // PROBES
    wire        seq_run   = dut.u_seq.run;
    wire        seq_clamp = dut.u_seq.clamp;
    wire        seq_rel   = dut.u_seq.rel;
    wire        seq_dis   = dut.u_seq.dis;
    wire        seq_ready = dut.u_seq.ready;
    wire [3:0]  seq_en_n  = dut.u_seq.hdr_en_n;
    wire        gclk      = dut.u_seq.gclk;
    wire        ph_a      = dut.ph_a;
    wire        ph_b      = dut.ph_b;
    wire [63:0] bitlines  = {dut.bl_a_top, dut.bl_a_bot, dut.bl_b_top, dut.bl_b_bot};

    // FAILURE COUNTS
    int order_failures = 0;      // outputs against the step table, at every half cycle
    int stagger_failures = 0;    // segment order, run with a segment off
    int clamp_failures = 0;      // clamp against run and the phase lines
    int precharge_failures = 0;  // a half bitline not precharged as rel or run rises
    int hold_failures = 0;       // rd and phases between the edge that samples sleep and rel falling
    int wake_failures = 0;       // ready and the first access after a wake
    int pulse_failures = 0;      // one-, two- and three-cycle sleep pulses, sleep during wake steps
    int reset_failures = 0;      // asleep at once after rst_n, then a correct wake
    int read_failures = 0;       // rd against the reference
    int array_failures = 0;      // stored array against the reference
    int phase_failures = 0;      // phase lines against run
    int clock_failures = 0;      // short pulses on gclk
    int stuck_failures = 0;      // ready still low four edges after sleep fell
    int unknown_failures = 0;    // X or Z on a sequencer output or on ready

    // COVERAGE
    int entries = 0, abandoned = 0, wake_aborts = 0, rd_checked = 0;

    // REFERENCE OF THE SEQUENCER
    int         step = ASLEEP;
    logic       run_ref = 1'b0, clamp_ref = 1'b1, rel_ref = 1'b0, ready_ref = 1'b0;
    logic [3:0] en_n_ref = 4'hf;
    logic       started = 1'b0;
    realtime    rise_at = -100.0, fall_at = -100.0, reset_at = -100.0;
    realtime    awake_at = -100.0, ready_rose_at = -100.0;
    int         low_edges = 0;

    // REFERENCE OF THE ARRAY
    // By row, bit c is column c. known marks the cells whose contents the reference can
    // vouch for: none at power-up, and none of the columns that a reset cut short.
    logic [15:0] ref_row [0:15];
    logic [15:0] known_row [0:15];
    logic [15:0] latch_a = '0, latch_b = '0, latch_a_known = '1, latch_b_known = '1;
    logic        phase_a_runs = 1'b0, phase_b_runs = 1'b0;
    logic [15:0] we_a_phase = '0, we_b_phase = '0;

    initial for (int r = 0; r < 16; r++) begin
        ref_row[r]   = '0;
        known_row[r] = '0;
    end

    // A run with +trace prints every failure as it is counted.
    logic trace = 1'b0;

    initial trace = $test$plusargs("trace");

    task automatic failed(inout int count, input string what);
        count++;
        if (trace) $display("%0.3f ns: %s, step %0d", $realtime, what, step);
    endtask

    // RANDOM NUMBERS
    // xorshift32 with a fixed seed, the same sequence on every simulator
    int unsigned state = 32'h2545_f491;

    function automatic int unsigned draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic logic [15:0] one_hot();
        return 16'h1 << (draw() % 16);
    endfunction

    function automatic logic near(input realtime t);
        return $realtime - t < TOL_NS && t - $realtime < TOL_NS;
    endfunction

    // PHASE OF ONE PORT
    // A write of a column takes the row data of every row. The read is the wired OR of the
    // enabled rows, with the written columns read through the bypass.
    task automatic port_phase(input logic [15:0] we, wd, re, output logic [15:0] value, sure);
        logic [15:0] ones, unsure;
        ones   = '0;
        unsure = '0;
        for (int r = 0; r < 16; r++)
            if (re[r]) begin
                ones   |= ref_row[r] & known_row[r];
                unsure |= ~known_row[r];
            end
        value = (ones & ~we) | ((|(re & wd)) ? we : 16'h0);
        sure  = we | ones | ~unsure;
        for (int r = 0; r < 16; r++) begin
            ref_row[r]   = (ref_row[r] & ~we) | (wd[r] ? we : 16'h0);
            known_row[r] |= we;
        end
    endtask

    task automatic forget(input logic [15:0] columns);
        for (int r = 0; r < 16; r++) known_row[r] &= ~columns;
    endtask

    task automatic clear_latches();
        latch_a = '0;
        latch_b = '0;
        latch_a_known = '1;
        latch_b_known = '1;
    endtask

    // STEP TABLE
    task automatic enter0();
        step      = ENTRY0;
        ready_ref = 1'b0;
        run_ref   = 1'b0;
        rel_ref   = 1'b1;
    endtask

    task automatic enter1();
        step      = ENTRY1;
        clamp_ref = 1'b1;
        rel_ref   = 1'b0;
    endtask

    task automatic go_asleep();
        step      = ASLEEP;
        en_n_ref  = 4'hf;
        clamp_ref = 1'b1;
        rel_ref   = 1'b0;
    endtask

    task automatic wake0();
        step        = WAKE0;
        en_n_ref[0] = 1'b0;
    endtask

    always @(posedge clk) begin
        rise_at      = $realtime;
        phase_a_runs = run_ref;
        if (rst_n && started) begin
            low_edges = sleep ? 0 : low_edges + 1;
            case (step)
                AWAKE:  if (sleep) enter0();
                ENTRY0: if (sleep) enter1();
                        else begin
                            abandoned++;
                            wake0();
                        end
                ENTRY1: if (sleep) begin
                            entries++;
                            go_asleep();
                        end else begin
                            abandoned++;
                            wake0();
                        end
                ASLEEP: if (!sleep) wake0();
                WAKE0:  if (sleep) begin
                            wake_aborts++;
                            enter1();
                        end else begin
                            step = WAKE1;
                            en_n_ref[1] = 1'b0;
                        end
                WAKE1:  if (sleep) begin
                            wake_aborts++;
                            enter1();
                        end else begin
                            step = WAKE2;
                            en_n_ref[3:2] = 2'b00;
                            clamp_ref = 1'b0;
                        end
                WAKE2:  if (sleep) begin
                            wake_aborts++;
                            enter0();
                        end else begin
                            step      = AWAKE;
                            rel_ref   = 1'b1;
                            ready_ref = 1'b1;
                            awake_at  = $realtime;
                        end
                default: ;
            endcase
            if (!run_ref && !rel_ref) clear_latches();
        end
    end

    always @(negedge clk) begin
        fall_at      = $realtime;
        phase_b_runs = run_ref;
        if (rst_n && started && step == WAKE2) run_ref = 1'b1;
    end

    // RESET
    // A write under way when rst_n falls may be cut short by the clamp, so its columns are
    // dropped from the reference until they are written again.
    always @(negedge rst_n) begin
        reset_at = $realtime;
        if (started) begin
            if (clk && phase_a_runs && $realtime - rise_at > 0.3) forget(we_a_phase);
            if (!clk && phase_b_runs && $realtime - fall_at > 0.3) forget(we_b_phase);
        end
        started   = 1'b1;
        step      = ASLEEP;
        run_ref   = 1'b0;
        ready_ref = 1'b0;
        clamp_ref = 1'b1;
        rel_ref   = 1'b0;
        en_n_ref  = 4'hf;
        low_edges = 0;
        clear_latches();
        #0.05;
        if ({seq_dis, seq_run, seq_ready, seq_en_n, seq_clamp, seq_rel, ready} !== 10'b1_0_0_1111_1_0_0)
            failed(reset_failures, "reset");
    end

    // SEQUENCER OUTPUTS AT EVERY HALF CYCLE
    task automatic check_sequencer();
        if (!started) return;
        if (^{seq_run, seq_clamp, seq_rel, seq_dis, seq_ready, seq_en_n, ready} === 1'bx)
            failed(unknown_failures, "unknown");
        else if ({seq_run, seq_clamp, seq_rel, seq_dis, seq_ready, seq_en_n, ready}
                 !== {run_ref, clamp_ref, rel_ref, en_n_ref[0], ready_ref, en_n_ref, ready_ref})
            failed(order_failures, "order");
    endtask

    // Outputs may change only at a clock edge, or at once when rst_n falls.
    always @(seq_run or seq_clamp or seq_rel or seq_dis or seq_ready or seq_en_n)
        if (started && rst_n && !near(rise_at) && !near(fall_at)) failed(order_failures, "order");

    // PORT A
    logic entry_a, first_a;

    always @(posedge clk) begin
        realtime edge_at;
        logic    armed;
        edge_at = $realtime;
        armed   = started;
        #(TLAUNCH_NS + 0.1);
        we_a_phase = we_a;
        if (phase_a_runs) begin
            port_phase(we_a, wd_a, re_a, latch_a, latch_a_known);
            if (!rst_n && reset_at >= edge_at) forget(we_a);
        end
        first_a = awake_at == edge_at;

        #(1.0 - TLAUNCH_NS - 0.1);
        check_sequencer();

        #0.5;
        if (armed) begin
            entry_a = step == ENTRY0 || step == ENTRY1 || step == ASLEEP;
            if (ph_a !== phase_a_runs || ph_b !== 1'b0) begin
                if (entry_a) failed(hold_failures, "hold");
                else failed(phase_failures, "phase");
            end
        end

        #(TCLK_NS / 2 - 1.6);
        check_rd(rd_a, latch_a, latch_a_known, first_a);
        check_array(first_a);

        #(TCLK_NS / 2);
        check_rd(rd_a, latch_a, latch_a_known, first_a);
    end

    // PORT B
    always @(negedge clk) begin
        realtime edge_at;
        logic    armed;
        edge_at = $realtime;
        armed   = started;
        #(TLAUNCH_NS + 0.1);
        we_b_phase = we_b;
        if (phase_b_runs) begin
            port_phase(we_b, wd_b, re_b, latch_b, latch_b_known);
            if (!rst_n && reset_at >= edge_at) forget(we_b);
        end

        #(1.0 - TLAUNCH_NS - 0.1);
        check_sequencer();

        #0.5;
        if (armed) begin
            if (ph_b !== phase_b_runs || ph_a !== 1'b0) begin
                if (step == ENTRY0 || step == ENTRY1 || step == ASLEEP)
                    failed(hold_failures, "hold");
                else
                    failed(phase_failures, "phase");
            end
        end

        #(TCLK_NS / 2 - 1.6);
        check_rd(rd_b, latch_b, latch_b_known, 1'b0);
        check_array(1'b0);

        #(TCLK_NS / 2);
        check_rd(rd_b, latch_b, latch_b_known, 1'b0);
    end

    // rd is the latch, gated by rel. Between the edge that samples sleep and rel falling it
    // must hold the phase A under way and the phase B before it. rd is not judged within 1 ns
    // of rst_n falling, because rel reaches rd through a delay that the reference does not have.
    task automatic check_rd(input logic [15:0] rd, latch, sure, input logic first);
        logic [15:0] want;
        if (!started || $realtime - reset_at < 1.0) return;
        want = rel_ref ? latch : 16'h0;
        if (sure != 16'h0) rd_checked++;
        if (((rd ^ want) & sure) !== 16'h0) begin
            if (first) failed(wake_failures, "wake");
            else if (step == ENTRY0) failed(hold_failures, "hold");
            else failed(read_failures, "read");
        end
    endtask

    task automatic check_array(input logic first);
        int wrong;
        if (!started) return;
        wrong = 0;
        for (int r = 0; r < 16; r++)
            if (((dut.mem[r] ^ ref_row[r]) & known_row[r]) !== 16'h0) wrong++;
        if (wrong) begin
            if (first) failed(wake_failures, "wake");
            else failed(array_failures, "array");
        end
    endtask

    // WAKE
    always @(posedge ready) begin
        ready_rose_at = $realtime;
        #TOL_NS;
        if (started && rst_n && !(ready_ref && near(awake_at + TOL_NS)))
            failed(wake_failures, "wake");
    end

    always @(posedge clk) begin
        #1.0;
        if (started && rst_n && near(awake_at + 1.0) && (ready !== 1'b1 || !near(ready_rose_at + 1.0)))
            failed(wake_failures, "wake");
        if (started && rst_n && low_edges >= 4 && ready !== 1'b1) failed(stuck_failures, "stuck");
    end

    // PRECHARGE
    always @(posedge seq_rel or posedge seq_run)
        if (started && bitlines !== '1) failed(precharge_failures, "precharge");

    // HEADER SEGMENTS
    // Segment 0 opens alone, segment 1 a cycle later, segments 2 and 3 together a cycle after
    // that, and all four close together.
    logic [3:0] en_n_before = 4'hf;
    realtime    on_at [0:3];

    always @(seq_en_n) begin
        if (started && rst_n) begin
            if (en_n_before[0] && !seq_en_n[0] && seq_en_n[3:1] !== 3'b111)
                failed(stagger_failures, "stagger");
            if (en_n_before[1] && !seq_en_n[1] && (seq_en_n[0] || $realtime - on_at[0] < TCLK_NS - TOL_NS))
                failed(stagger_failures, "stagger");
            if (en_n_before[3:2] != 2'b00 && seq_en_n[3:2] != en_n_before[3:2]
                && (seq_en_n[3:2] !== 2'b00 || seq_en_n[1] || $realtime - on_at[1] < TCLK_NS - TOL_NS))
                failed(stagger_failures, "stagger");
            if ((en_n_before & ~seq_en_n) == 4'h0 && seq_en_n != en_n_before && seq_en_n !== 4'hf)
                failed(stagger_failures, "stagger");
        end
        for (int k = 0; k < 4; k++) if (en_n_before[k] && !seq_en_n[k]) on_at[k] = $realtime;
        en_n_before = seq_en_n;
    end

    always @(seq_run or seq_en_n) begin
        #TOL_NS;
        if (started && seq_run === 1'b1 && seq_en_n !== 4'h0) failed(stagger_failures, "stagger");
    end

    // CLAMP
    // The table releases clamp at the wake edge 10 ns after sleep is sampled low and raises run
    // half a cycle later, at the falling edge, so the wordline drivers see clamp low for a whole
    // cycle before the first phase. clamp rises one cycle after run falls.
    realtime run_fell_at = -100.0, clamp_fell_at = -100.0;

    always @(negedge seq_run) run_fell_at = $realtime;
    always @(negedge seq_clamp) clamp_fell_at = $realtime;

    always @(posedge seq_clamp)
        if (started && rst_n && (seq_run || ph_a || ph_b || $realtime - run_fell_at < TCLK_NS - TOL_NS))
            failed(clamp_failures, "clamp");

    always @(posedge seq_run)
        if (started && rst_n && (seq_clamp || $realtime - clamp_fell_at < TCLK_NS / 2 - TOL_NS))
            failed(clamp_failures, "clamp");

    always @(posedge ph_a or posedge ph_b)
        if (started && rst_n && (seq_clamp || $realtime - clamp_fell_at < TCLK_NS - TOL_NS))
            failed(clamp_failures, "clamp");

    // GATED CLOCK
    // Every gclk pulse lasts at least half a cycle, except next to a reset.
    realtime gclk_at = -100.0;

    always @(gclk) begin
        if (started && reset_at < gclk_at - TOL_NS && $realtime - gclk_at < TCLK_NS / 2 - TOL_NS)
            failed(clock_failures, "clock");
        gclk_at = $realtime;
    end

    // TRAFFIC
    // The scheduler keeps at most one set bit in a column, so a write carries one row or none.
    task automatic random_port(output logic [15:0] we, wd, re);
        int unsigned pick;
        pick = draw() % 16;
        re = pick < 2 ? 16'hffff : pick < 4 ? 16'h0 : pick < 8 ? one_hot() : draw();
        pick = draw() % 16;
        we = pick < 8 ? 16'h0 : pick < 11 ? one_hot() : pick < 12 ? 16'hffff : draw() & draw();
        pick = draw() % 4;
        if (we == 16'h0) wd = draw();
        else wd = pick == 0 ? 16'h0 : one_hot();
    endtask

    always @(posedge clk) begin
        #TLAUNCH_NS;
        random_port(we_a, wd_a, re_a);
    end

    always @(negedge clk) begin
        #TLAUNCH_NS;
        random_port(we_b, wd_b, re_b);
    end

    // DIRECTED STEPS
    int total = 0, failures_before = 0;

    function automatic int step_failures();
        return order_failures + stagger_failures + clamp_failures + clock_failures + stuck_failures
               + hold_failures + wake_failures + unknown_failures;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // sleep high at count rising edges, changed only while clk is high
    task automatic sleep_for(input int count);
        @(posedge clk);
        #TLAUNCH_NS sleep = 1'b1;
        repeat (count) @(posedge clk);
        #TLAUNCH_NS sleep = 1'b0;
    endtask

    // ready must rise 15 ns after the first edge that samples sleep low
    task automatic expect_ready(input realtime at, inout int failures, input string what);
        #(at + 1.0 - $realtime);
        if (ready !== 1'b1 || !near(ready_rose_at + 1.0)) failed(failures, what);
    endtask

    task automatic pulse(input int count);
        realtime low_edge;
        failures_before = step_failures();
        sleep_for(count);
        low_edge = $realtime - TLAUNCH_NS + TCLK_NS;
        expect_ready(low_edge + 15.0, pulse_failures, "pulse");
        cycles(2);
        if (step_failures() != failures_before) failed(pulse_failures, "pulse");
    endtask

    // asleep, low for k edges, then high for count edges
    task automatic sleep_in_wake(input int k, input int count);
        realtime low_edge;
        sleep_for(4);
        cycles(k - 1);
        failures_before = step_failures();
        sleep_for(count);
        low_edge = $realtime - TLAUNCH_NS + TCLK_NS;
        expect_ready(low_edge + 15.0, pulse_failures, "pulse");
        cycles(2);
        if (step_failures() != failures_before) failed(pulse_failures, "pulse");
    endtask

    // rst_n falls offset ns after the edge that starts the step, with sleep held as given,
    // and rises at an odd time in the next low phase of clk
    task automatic reset_at_step(input int sleep_edges, input int low_before, input realtime offset);
        realtime low_edge;
        if (sleep_edges > 0) begin
            @(posedge clk);
            #TLAUNCH_NS sleep = 1'b1;
            repeat (sleep_edges - 1) @(posedge clk);
        end
        if (low_before > 0) begin
            @(posedge clk);
            #TLAUNCH_NS sleep = 1'b0;
            repeat (low_before - 1) @(posedge clk);
        end
        @(posedge clk);
        #offset rst_n = 1'b0;
        @(posedge clk);
        #TLAUNCH_NS sleep = 1'b0;
        @(negedge clk);
        #1.13 rst_n = 1'b1;
        low_edge = $realtime + TCLK_NS / 2 - 1.13;
        expect_ready(low_edge + 15.0, reset_failures, "reset");
        cycles(2);
    endtask

    // RANDOM RESETS
    event    reset_go;
    realtime reset_delay, reset_width, release_time;

    always @(reset_go) begin
        #reset_delay rst_n = 1'b0;
        #reset_width rst_n = 1'b1;
    end

    // SEQUENCE
    int reset_cycles [0:RANDOM_RESETS-1];
    int sleep_left = 0, requests = 0, short_requests = 0, resets = 0;

    initial begin
        // power-up with every register unknown, then reset at an odd time
        #3.37 rst_n = 1'b0;
        #7.76 rst_n = 1'b1;
        cycles(8);

        // full entry, asleep, wake
        sleep_for(10);
        expect_ready($realtime - TLAUNCH_NS + TCLK_NS + 15.0, wake_failures, "wake");
        cycles(4);
        sleep_for(3);
        expect_ready($realtime - TLAUNCH_NS + TCLK_NS + 15.0, wake_failures, "wake");
        cycles(4);

        // short pulses from the awake state
        for (int count = 1; count <= 3; count++) begin
            pulse(count);
            cycles(3);
            pulse(count);
            cycles(1);
        end

        // sleep again at each wake step and in the first awake cycle
        for (int k = 1; k <= 4; k++)
            for (int count = 1; count <= 2; count++) begin
                sleep_in_wake(k, count);
                cycles(3);
            end

        // reset in the middle of each step: awake, entry 0 to 2, asleep, wake 0 to 4
        reset_at_step(0, 0, 1.37);
        reset_at_step(1, 0, 1.37);
        reset_at_step(1, 0, 3.61);
        reset_at_step(2, 0, 1.93);
        reset_at_step(3, 0, 3.29);
        reset_at_step(6, 0, 1.71);
        reset_at_step(4, 1, 3.29);
        reset_at_step(4, 2, 1.71);
        reset_at_step(4, 3, 1.17);
        reset_at_step(4, 3, 3.43);
        reset_at_step(4, 4, 2.07);
        reset_at_step(4, 4, 3.89);

        // random traffic with sleep requests and a few resets
        for (int k = 0; k < RANDOM_RESETS; k++) reset_cycles[k] = 1000 + draw() % (RANDOM_CYCLES - 2000);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            @(posedge clk);
            #TLAUNCH_NS;
            if (sleep_left > 0) begin
                sleep_left--;
                if (sleep_left == 0) sleep = 1'b0;
            end else if (draw() % 300 == 0) begin
                case (draw() % 10)
                    0, 1, 2: sleep_left = 1;
                    3, 4, 5: sleep_left = 2;
                    default: sleep_left = 3 + draw() % 40;
                endcase
                if (sleep_left <= 2) short_requests++;
                requests++;
                sleep = 1'b1;
            end
            for (int k = 0; k < RANDOM_RESETS; k++)
                if (cycle == reset_cycles[k]) begin
                    // away from the clock edges, and released away from a rising edge
                    reset_delay = 0.4 + (draw() % 1500) / 1000.0 + (draw() % 2) * TCLK_NS / 2;
                    reset_width = 2.0 + (draw() % 10000) / 1000.0;
                    release_time = $realtime + reset_delay + reset_width - rise_at;
                    while (release_time - TCLK_NS * $floor(release_time / TCLK_NS) < 0.5
                           || release_time - TCLK_NS * $floor(release_time / TCLK_NS)
                              > TCLK_NS - 0.5) begin
                        reset_width += 1.0;
                        release_time += 1.0;
                    end
                    resets++;
                    -> reset_go;
                end
        end
        cycles(2);

        total = order_failures + stagger_failures + clamp_failures + precharge_failures + hold_failures
                + wake_failures + pulse_failures + reset_failures + read_failures + array_failures
                + phase_failures + clock_failures + stuck_failures + unknown_failures;
        $display("random_cycles = %0d", RANDOM_CYCLES);
        $display("sleep_requests = %0d", requests);
        $display("short_sleep_requests = %0d", short_requests);
        $display("random_resets = %0d", resets);
        $display("entries = %0d", entries);
        $display("abandoned_entries = %0d", abandoned);
        $display("wake_aborts = %0d", wake_aborts);
        $display("rd_checked = %0d", rd_checked);
        $display("order_failures = %0d", order_failures);
        $display("stagger_failures = %0d", stagger_failures);
        $display("clamp_failures = %0d", clamp_failures);
        $display("precharge_failures = %0d", precharge_failures);
        $display("hold_failures = %0d", hold_failures);
        $display("wake_failures = %0d", wake_failures);
        $display("pulse_failures = %0d", pulse_failures);
        $display("reset_failures = %0d", reset_failures);
        $display("read_failures = %0d", read_failures);
        $display("array_failures = %0d", array_failures);
        $display("phase_failures = %0d", phase_failures);
        $display("clock_failures = %0d", clock_failures);
        $display("stuck_failures = %0d", stuck_failures);
        $display("unknown_failures = %0d", unknown_failures);
        $display("failures = %0d", total);
        $finish;
    end

endmodule
