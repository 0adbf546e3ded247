// The logic beside the array: phase, hold registers, calibration, host path and composing.
module abecol_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pre,
    input  logic [15:0] therm,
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
    output logic [11:0] dot,
    output logic        valid
);

    logic [2:0]  period;
    logic        launch;
    logic        first;
    logic        searching;
    logic        active;
    logic [15:0] held;
    logic        full;

    abecol_phase phase (.clk, .rst_n, .pre, .period, .launch);

    abecol_hold hold (.clk, .rst_n, .period, .enable(searching || active), .therm, .held, .full);

    abecol_ctrl ctrl (
        .clk, .rst_n, .period, .launch, .full, .host_x, .host_wwl, .host_wd, .host_we, .start,
        .x, .wwl, .wd, .we, .trim, .cal_done, .cal_fail, .first, .searching
    );

    abecol_compose compose (.clk, .rst_n, .period, .first, .therm, .held, .dot, .valid, .active);

endmodule
