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
    input  logic        pre,
    input  logic [15:0] therm,
    input  logic [15:0] host_x,
    input  logic [15:0] host_wwl,
    input  logic [3:0]  host_wd,
    input  logic        host_we,
    output logic [15:0] x,
    output logic [15:0] wwl,
    output logic [3:0]  wd,
    output logic        we,
    output logic [3:0]  trim,
    output logic        cal_done,
    output logic        cal_fail
);

    typedef enum logic [1:0] {WAIT, FILL, TRIAL, DONE} state_t;

    state_t      state;
    logic [2:0]  period;
    logic        launch;
    logic        locked;
    logic [2:0]  trial;
    logic [3:0]  below;
    logic        full;
    logic        fill_wwl;
    logic [3:0]  last_short;

    abecol_phase phase (
        .clk    (clk),
        .rst_n  (rst_n),
        .pre    (pre),
        .period (period),
        .launch (launch),
        .locked (locked)
    );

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

    // highest code known to fall short of 16 after this trial
    assign last_short = (trial == 3'd0 || full) ? below : trim;

    // column 0 of a trial is sampled as half-clock 6 starts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            full <= 1'b0;
        else if (locked && period == 3'd2)
            full <= &therm;
    end

    // falling-edge side: inputs, trim, write data and the search
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= WAIT;
            x        <= '0;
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

                TRIAL: begin
                    if (launch)
                        x <= '1;
                    if (period == 3'd2 && x[0]) begin
                        x <= '0;
                        if (trial == 3'd0 && full) begin
                            cal_fail <= 1'b1;
                            cal_done <= 1'b1;
                            state    <= DONE;
                        end else if (trial == 3'd4) begin
                            cal_done <= 1'b1;
                            state    <= DONE;
                            if (last_short >= 4'd13) begin
                                cal_fail <= 1'b1;
                                trim     <= 4'd15;
                            end else begin
                                trim <= last_short + 4'd2;
                            end
                        end else begin
                            below <= last_short;
                            trim  <= trial_code(trial + 3'd1, last_short);
                            trial <= trial + 3'd1;
                        end
                    end
                end

                DONE: begin
                    if (launch)
                        x <= host_x;
                    wd <= host_wd;
                    we <= host_we;
                end

                default: state <= WAIT;
            endcase
        end
    end

    // write wordlines move on rising edges only
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wwl <= '0;
        else if (state == DONE)
            wwl <= host_wwl;
        else if (state == FILL && fill_wwl && period == 3'd0)
            wwl <= '1;
        else
            wwl <= '0;
    end

endmodule
