// Power-down and wake-up sequencer of the matrix register file.
`timescale 1ns / 1ps

module mrf_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    output logic       ready,
    output logic       run,
    output logic       clamp,
    output logic       rel,
    output logic       dis,
    output logic [3:0] hdr_en_n
);

    // Steps. The first four are told apart by step, the others by dis, ready
    // and live, so the sequencer needs ten flip-flops in all. Each flip-flop
    // leaks about 18 nA at ff 105 C, which counts against the sleep current.
    localparam logic [2:0] STOP    = 3'b000;
    localparam logic [2:0] CLAMPED = 3'b001;
    localparam logic [2:0] WAKE1   = 3'b010;
    localparam logic [2:0] WAKE2   = 3'b011;
    localparam logic [2:0] ASLEEP  = 3'b100;
    localparam logic [2:0] AWAKE   = 3'b101;
    localparam logic [2:0] WAKE3   = 3'b110;

    logic [1:0] step;
    logic [2:0] now, next;
    logic       live;          // run allowed, rising edge side
    logic       run_arm;       // live, retimed to the falling edge
    logic       en_n1, en_n23;
    logic       gclk;
    (* keep *) logic hold;     // kept apart so that clk meets a plain OR2

    assign hdr_en_n = {en_n23, en_n23, en_n1, dis};

    // CLOCK HOLD
    // One OR gate at the clock root, no latch gate. dis is high exactly while
    // asleep, and sleep and dis only change while clk is high, so gclk never
    // gets a short pulse. The clock opens as soon as sleep falls.
    assign hold = dis & sleep;
    assign gclk = clk | hold;

    // STEP NOW
    always_comb begin
        if (dis)        now = ASLEEP;
        else if (ready) now = AWAKE;
        else if (live)  now = WAKE3;
        else            now = {1'b0, step};
    end

    // NEXT STEP
    always_comb begin
        case (now)
            AWAKE:   next = sleep ? STOP : AWAKE;
            STOP:    next = sleep ? CLAMPED : WAKE1;
            CLAMPED: next = sleep ? ASLEEP : WAKE1;
            ASLEEP:  next = sleep ? ASLEEP : WAKE1;
            WAKE1:   next = sleep ? CLAMPED : WAKE2;
            WAKE2:   next = sleep ? CLAMPED : WAKE3;
            WAKE3:   next = sleep ? STOP : AWAKE;
            default: next = CLAMPED;
        endcase
    end

    // RISING EDGE REGISTERS
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            step   <= 2'b00;
            ready  <= 1'b0;
            live   <= 1'b0;
            clamp  <= 1'b1;
            rel    <= 1'b0;
            dis    <= 1'b1;
            en_n1  <= 1'b1;
            en_n23 <= 1'b1;
        end else begin
            step  <= next[1:0];
            ready <= next == AWAKE;
            live  <= next == WAKE3 || next == AWAKE;

            // A sleep sampled at the edge of the first access after a wake drops run once
            // that phase A has started, so rel rises with STOP as well and the access is read
            // out until CLAMPED. Coming from AWAKE, rel is high already.
            case (next)
                STOP:    rel <= 1'b1;
                CLAMPED: begin
                    clamp <= 1'b1;
                    rel   <= 1'b0;
                end
                ASLEEP: begin
                    clamp  <= 1'b1;
                    rel    <= 1'b0;
                    dis    <= 1'b1;
                    en_n1  <= 1'b1;
                    en_n23 <= 1'b1;
                end
                WAKE1:   dis <= 1'b0;
                WAKE2:   en_n1 <= 1'b0;
                WAKE3: begin
                    en_n23 <= 1'b0;
                    clamp  <= 1'b0;
                end
                AWAKE:   rel <= 1'b1;
                default: ;
            endcase
        end
    end

    // FALLING EDGE REGISTER
    // run rises at the falling edge, half a cycle before the first phase A,
    // but must fall at the rising edge that samples sleep, so it is the AND
    // of a rising edge and a falling edge register, which never switch together.
    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) run_arm <= 1'b0;
        else        run_arm <= live;
    end

    assign run = live & run_arm;

endmodule
