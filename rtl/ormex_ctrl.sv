module ormex_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       load,
    input  logic       rst_n,
    output logic       sdo,
    output logic [3:0] g,
    output logic [1:0] p,
    output logic       inj_en
);

    localparam int WIDTH = 7;

    // nominal codes: gain 8, peaking 1, injector off
    localparam logic [WIDTH-1:0] NOMINAL = {1'b0, 2'd1, 4'd8};

    logic [WIDTH-1:0] shift;
    logic [WIDTH-1:0] shadow;

    // shift register, held while load is high
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift <= '0;
        else if (!load)
            shift <= {shift[WIDTH-2:0], sdi};
    end

    // shadow register, all outputs change on one edge
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shadow <= NOMINAL;
        else if (load)
            shadow <= shift;
    end

    assign sdo = shift[WIDTH-1];
    assign {inj_en, p, g} = shadow;

endmodule
