// lasrc production trim

module lasrc_trim #(
    parameter int WINDOW  = 128,        // tester clocks a measurement window
    parameter int TCLK_HZ = 1_000_000,  // tester clock frequency, for the watchdog
    parameter int SETTLE  = 16          // tester clocks between a trim change and the window
) (
    input  logic        tclk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc_clk,
    input  logic [15:0] target,
    output logic [6:0]  trim,
    output logic        done,
    output logic        error,
    output logic [15:0] count
);

    // The closing edge of a window needs up to three oscillator periods to cross into the
    // oscillator domain and return, which at a 100 MHz tester clock is more than 16 tester
    // clocks, so the watchdog also allows 0.5 us of tester clocks.
    localparam int ALLOWANCE = (TCLK_HZ + 1_999_999) / 2_000_000;
    localparam int WATCHDOG  = WINDOW + 16 + ALLOWANCE;
    localparam int TIMER_W   = $clog2(WATCHDOG + SETTLE + 2);

    typedef enum logic [2:0] {IDLE, SETTLING, GATED, WAITING, FINISHED} state_t;

    // ---------------------------------------------------------------- oscillator domain

    logic        osc_rst_meta, osc_rst_n;
    logic        gate;
    logic        gate_meta, gate_sync, gate_last;
    logic [15:0] cycles;
    logic [15:0] held;
    logic        answer;

    // reset released in step with the oscillator
    always_ff @(posedge osc_clk or negedge rst_n)
        if (!rst_n) {osc_rst_n, osc_rst_meta} <= 2'b00;
        else        {osc_rst_n, osc_rst_meta} <= {osc_rst_meta, 1'b1};

    // window synchroniser
    always_ff @(posedge osc_clk or negedge osc_rst_n)
        if (!osc_rst_n) {gate_last, gate_sync, gate_meta} <= 3'b000;
        else            {gate_last, gate_sync, gate_meta} <= {gate_sync, gate_meta, gate};

    // saturating cycle counter; the count is held and answered by a toggle as the window closes
    always_ff @(posedge osc_clk or negedge osc_rst_n)
        if (!osc_rst_n) begin
            cycles <= '0;
            held   <= '0;
            answer <= 1'b0;
        end else begin
            if (gate_sync && !gate_last)
                cycles <= 16'd1;
            else if (gate_sync && cycles != 16'hFFFF)
                cycles <= cycles + 16'd1;
            if (!gate_sync && gate_last) begin
                held   <= cycles;
                answer <= ~answer;
            end
        end

    // ---------------------------------------------------------------- tester domain

    logic               answer_meta, answer_sync, answer_last;
    logic               answered;
    logic               start_last;
    state_t             state;
    logic [TIMER_W-1:0] timer;
    logic [15:0]        goal;
    logic [6:0]         code;
    logic [2:0]         position;
    logic               searching;
    logic               upper;
    logic [15:0]        count_low;
    logic [15:0]        measured;
    logic [16:0]        below, above;

    // answer synchroniser
    always_ff @(posedge tclk or negedge rst_n)
        if (!rst_n) {answer_last, answer_sync, answer_meta} <= 3'b000;
        else        {answer_last, answer_sync, answer_meta} <= {answer_sync, answer_meta, answer};

    assign answered = answer_sync ^ answer_last;
    assign measured = held;

    // distances of the found code and the next one up from the target
    assign below = (count_low > goal) ? {1'b0, count_low - goal} : {1'b0, goal - count_low};
    assign above = (measured > goal)  ? {1'b0, measured - goal}  : {1'b0, goal - measured};

    always_ff @(posedge tclk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            start_last <= 1'b0;
            gate       <= 1'b0;
            timer      <= '0;
            goal       <= '0;
            code       <= '0;
            position   <= '0;
            searching  <= 1'b0;
            upper      <= 1'b0;
            count_low  <= '0;
            trim       <= '0;
            done       <= 1'b0;
            error      <= 1'b0;
            count      <= '0;
        end else begin
            start_last <= start;
            case (state)
                IDLE, FINISHED:
                    if (start && !start_last) begin
                        goal      <= target;
                        code      <= '0;
                        position  <= 3'd6;
                        searching <= 1'b1;
                        upper     <= 1'b0;
                        trim      <= 7'h40;
                        done      <= 1'b0;
                        error     <= 1'b0;
                        count     <= '0;
                        timer     <= '0;
                        state     <= SETTLING;
                    end

                // let the oscillator follow the new code
                SETTLING:
                    if (timer == TIMER_W'(SETTLE - 1)) begin
                        timer <= '0;
                        gate  <= 1'b1;
                        state <= GATED;
                    end else
                        timer <= timer + 1'b1;

                // window of WINDOW tester clocks
                GATED: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_W'(WINDOW - 1)) begin
                        gate  <= 1'b0;
                        state <= WAITING;
                    end
                end

                // count returns, or the watchdog ends the search
                WAITING:
                    if (answered) begin
                        timer <= '0;
                        if (searching) begin
                            // keep the bit while the count stays at or below the target
                            if (measured <= goal)
                                code <= trim;
                            if (position == 3'd0) begin
                                searching <= 1'b0;
                                trim      <= (measured <= goal) ? trim : code;
                            end else begin
                                position <= position - 3'd1;
                                trim     <= ((measured <= goal) ? trim : code) | (7'd1 << (position - 3'd1));
                            end
                            state <= SETTLING;
                        end else if (!upper) begin
                            // the found code is measured; then the next one up, if any
                            count_low <= measured;
                            if (trim == 7'h7F) begin
                                count <= measured;
                                done  <= 1'b1;
                                state <= FINISHED;
                            end else begin
                                upper <= 1'b1;
                                trim  <= trim + 7'd1;
                                state <= SETTLING;
                            end
                        end else begin
                            // keep the nearer of the two, the lower on a tie
                            if (above < below) begin
                                count <= measured;
                            end else begin
                                trim  <= code;
                                count <= count_low;
                            end
                            done  <= 1'b1;
                            state <= FINISHED;
                        end
                    end else if (timer == TIMER_W'(WATCHDOG - 1)) begin
                        count <= '0;
                        done  <= 1'b1;
                        error <= 1'b1;
                        state <= FINISHED;
                    end else
                        timer <= timer + 1'b1;

                default: state <= IDLE;
            endcase
        end

endmodule
