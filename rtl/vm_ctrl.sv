module vm_ctrl (
    input  logic        SCK,
    input  logic        SDI,
    input  logic        SLD,
    input  logic        RSTN,
    output logic [19:0] SEL,
    output logic        VMEN
);

    // one-hot phase of a group from its bits of U and V
    function automatic logic [3:0] phase(input logic u, input logic v);
        case ({u, v})
            2'b11:   phase = 4'b0001;
            2'b10:   phase = 4'b0010;
            2'b00:   phase = 4'b0100;
            default: phase = 4'b1000;
        endcase
    endfunction

    // shift register, {VMEN, U, V} after eleven clocks
    logic [10:0] shift;

    always_ff @(posedge SCK or negedge RSTN)
        if (!RSTN)
            shift <= '0;
        else
            shift <= {shift[9:0], SDI};

    wire       enable = shift[10];
    wire [4:0] u = shift[9:5];
    wire [4:0] v = shift[4:0];

    // decoder
    logic [19:0] decoded;

    for (genvar g = 0; g < 5; g++) begin : group
        assign decoded[4*g +: 4] = enable ? phase(u[g], v[g]) : 4'b0000;
    end

    // output register
    always_ff @(posedge SLD or negedge RSTN)
        if (!RSTN) begin
            SEL  <= '0;
            VMEN <= 1'b0;
        end else begin
            SEL  <= decoded;
            VMEN <= enable;
        end

endmodule
