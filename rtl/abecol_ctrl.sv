// Start-up calibration of the read-wordline pulse, and the host's path to the array.
//
// After reset we write 1 into every cell, then run one input-bit cycle per trial with all
// sixteen rows open and watch column 0. Code 0 goes first: if it already reads 16 the
// lower end of the trim is out of reach and cal_fail rises. Otherwise a four-trial search
// from the MSB finds the shortest code that reads 16, and we keep one step more.
// Once calibration is done the host drives x, wwl, wd and we, and the trim holds.
module abecol_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  period,
    input  logic        launch,
    input  logic        full,
    input  logic [15:0] host_x,
    input  logic [15:0] host_wwl,
    input  logic [3:0]  host_wd,
    input  logic        host_we,
    input  logic        start,
    output logic [15:0] x,
    output logic [15:0] wwl,
    output logic [3:0]  wd,
    output logic        we,
    output logic [3:0]  trim,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        first,
    output logic        searching
);

    typedef enum logic [1:0] {WAIT, FILL, TRIAL, DONE} state_t;

    state_t      state;
    logic [2:0]  trial;
    logic [3:0]  below;
    logic        fill_wwl;
    logic [3:0]  base_short;
    logic [3:0]  last_short;
    logic [4:0]  outcome;
    logic        trial_end;
    logic        launch_clock;
    logic        control_clock;
    logic        write_clock;

    // trial code: code 0 first, then the MSB-first search above the last code that fell short
    function automatic logic [3:0] trial_code(input logic [2:0] index, input logic [3:0] base);
        case (index)
            3'd0:    trial_code = 4'd0;
            3'd1:    trial_code = 4'd8;
            3'd2:    trial_code = base | 4'd4;
            3'd3:    trial_code = base | 4'd2;
            default: trial_code = base | 4'd1;
        endcase
    endfunction

    // code after a trial, and the fail flag after the last one
    function automatic logic [4:0] next_code(input logic [2:0] index, input logic [3:0] base);
        if (index != 3'd4)
            next_code = {1'b0, trial_code(index + 3'd1, base)};
        else if (base >= 4'd13)
            next_code = {1'b1, 4'd15};
        else
            next_code = {1'b0, base + 4'd2};
    endfunction

    // Highest code known to fall short of 16 after this trial. The trial's outcome comes only
    // half a clock before the search moves on, so the next code is prepared from the
    // registers for either outcome and the outcome picks one.
    assign base_short = trial == 3'd0 ? below : trim;
    assign last_short = full ? below : base_short;
    assign outcome = full ? next_code(trial, below) : next_code(trial, base_short);

    assign searching = state == TRIAL;
    assign trial_end = state == TRIAL && period == 3'd2 && x[0];

    // Clock gates. The rising-edge gate follows the host's wordlines and runs through
    // calibration; the falling-edge ones take the inputs at launch, and run the search
    // and the write data only while they can change.
    abecol_clock_gate launch_gate (.clk(~clk), .enable(launch || trial_end), .gated(launch_clock));

    abecol_clock_gate control_gate (
        .clk    (~clk),
        .enable (state != DONE || host_wd != wd || host_we != we),
        .gated  (control_clock)
    );

    abecol_clock_gate write_gate (
        .clk    (clk),
        .enable (state != DONE || host_wwl != '0 || wwl != '0),
        .gated  (write_clock)
    );

    // write wordlines move on rising edges only
    always_ff @(posedge write_clock or negedge rst_n) begin
        if (!rst_n)
            wwl <= '0;
        else if (state == DONE)
            wwl <= host_wwl;
        else if (state == FILL && fill_wwl && period == 3'd0)
            wwl <= '1;
        else
            wwl <= '0;
    end

    // falling-edge side: inputs at launch, and start for the composing
    always_ff @(posedge launch_clock or negedge rst_n) begin
        if (!rst_n) begin
            x     <= '0;
            first <= 1'b0;
        end else begin
            if (launch)
                first <= start;
            if (trial_end)
                x <= '0;
            else if (launch && state == TRIAL)
                x <= '1;
            else if (launch && state == DONE)
                x <= host_x;
        end
    end

    // falling-edge side: the search, the trim and the write data
    always_ff @(posedge control_clock or negedge rst_n) begin
        if (!rst_n) begin
            state    <= WAIT;
            wd       <= '0;
            we       <= 1'b0;
            trim     <= '0;
            trial    <= '0;
            below    <= '0;
            fill_wwl <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            case (state)
                WAIT: if (launch) begin
                    wd       <= 4'hf;
                    we       <= 1'b1;
                    fill_wwl <= 1'b1;
                    state    <= FILL;
                end

                // wwl is up from half-clock 2 to 4; we drops at half-clock 5
                FILL: if (period == 3'd1) begin
                    we       <= 1'b0;
                    wd       <= '0;
                    fill_wwl <= 1'b0;
                    state    <= TRIAL;
                end

                TRIAL: if (trial_end) begin
                    if (trial == 3'd0 && full) begin
                        cal_fail <= 1'b1;
                        cal_done <= 1'b1;
                        state    <= DONE;
                    end else begin
                        trim  <= outcome[3:0];
                        below <= last_short;
                        trial <= trial + 3'd1;
                        if (trial == 3'd4) begin
                            cal_fail <= outcome[4];
                            cal_done <= 1'b1;
                            state    <= DONE;
                        end
                    end
                end

                DONE: begin
                    wd <= host_wd;
                    we <= host_we;
                end

                default: state <= WAIT;
            endcase
        end
    end

endmodule
