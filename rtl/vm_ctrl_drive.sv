`timescale 1ns / 1ps

module vm_ctrl_drive;

    localparam real HALF_PERIOD = 10.0;

    logic        SCK = 1'b0;
    logic        SDI = 1'b0;
    logic        SLD = 1'b0;
    logic        RSTN;
    logic [19:0] SEL;
    logic        VMEN;

    string path;
    int    file;
    int    u;
    int    v;
    int    enable;

    vm_ctrl dut (.SCK(SCK), .SDI(SDI), .SLD(SLD), .RSTN(RSTN), .SEL(SEL), .VMEN(VMEN));

    initial begin
        // nonblocking, so that the registers see the edge at time zero
        RSTN <= 1'b0;
        #(4 * HALF_PERIOD) RSTN = 1'b1;

        if (!$value$plusargs("codes=%s", path)) begin
            $display("missing +codes=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("cannot open %s", path);
            $finish;
        end

        // one line "u v vmen" per code
        while ($fscanf(file, "%d %d %d", u, v, enable) == 3) begin
            for (int k = 10; k >= 0; k--) begin
                SDI = ({enable[0], u[4:0], v[4:0]} >> k) & 1'b1;
                #(HALF_PERIOD) SCK = 1'b1;
                #(HALF_PERIOD) SCK = 1'b0;
            end
            #(HALF_PERIOD) SLD = 1'b1;
            #(HALF_PERIOD) SLD = 1'b0;
            #(HALF_PERIOD);
            $display("code %0d %0d %0d sel %b vmen %b", u, v, enable, SEL, VMEN);
        end
        $fclose(file);
        $finish;
    end

endmodule
