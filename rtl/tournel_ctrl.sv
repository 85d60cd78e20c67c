module tournel_ctrl (
    input  logic en,
    input  logic ok,
    input  logic trim0,
    input  logic trim1,
    input  logic trim2,
    output logic pdb,
    output logic rst,
    output logic rstb,
    output logic th0,
    output logic th1,
    output logic th2,
    output logic th3,
    output logic th4,
    output logic th5,
    output logic th6
);
    logic [2:0] code;

    assign code = {trim2, trim1, trim0};
    assign pdb  = en;
    // capacitors released only while enabled and ok; shorted again as soon as en falls
    assign rstb = en & ok;
    assign rst  = ~rstb;

    // thermometer decode, static: no dependence on en
    assign th0 = code > 3'd0;
    assign th1 = code > 3'd1;
    assign th2 = code > 3'd2;
    assign th3 = code > 3'd3;
    assign th4 = code > 3'd4;
    assign th5 = code > 3'd5;
    assign th6 = code > 3'd6;
endmodule
