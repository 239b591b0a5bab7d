`timescale 1ns / 1ps

module vm_ctrl_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam int CODES = 2048;
    localparam int SHOWN = 20;

    logic        SCK = 1'b0;
    logic        SDI = 1'b0;
    logic        SLD = 1'b0;
    logic        RSTN;
    logic [19:0] SEL;
    logic        VMEN;

    int failures = 0;
    int checks = 0;
    int loads = 0;
    int reset_checks = 0;

    // outputs that the last load or reset left, and whether they may move now
    logic [19:0] held_sel = '0;
    logic        held_vmen = 1'b0;
    logic        moving = 1'b1;

    vm_ctrl dut (.SCK(SCK), .SDI(SDI), .SLD(SLD), .RSTN(RSTN), .SEL(SEL), .VMEN(VMEN));

    // icarus 13 reads $isunknown of a concatenation wrongly, so each bit is compared instead
    function automatic bit known(input logic [20:0] bits);
        for (int k = 0; k < 21; k++)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN)
            $display("check failed at %0t: %s", $time, text);
    endtask

    // outputs move only at a load or a reset
    always @(SEL or VMEN)
        if (!moving)
            fail($sformatf("outputs moved to SEL=%b VMEN=%b with no load", SEL, VMEN));

    task automatic expect_held(input string where);
        checks++;
        if (SEL !== held_sel || VMEN !== held_vmen)
            fail($sformatf("%s: SEL=%b VMEN=%b, held SEL=%b VMEN=%b", where, SEL, VMEN, held_sel, held_vmen));
    endtask

    task automatic expect_clear(input string where);
        checks++;
        reset_checks++;
        if (!known({SEL, VMEN}) || SEL !== 20'b0 || VMEN !== 1'b0)
            fail($sformatf("%s: SEL=%b VMEN=%b, expected all low", where, SEL, VMEN));
    endtask

    // eleven bits at the SCK rate, MSB first, each set up half a period ahead
    task automatic shift_in(input logic [10:0] word, input int bits = 11);
        for (int k = 10; k > 10 - bits; k--) begin
            SDI = word[k];
            #(HALF_PERIOD) SCK = 1'b1;
            #(HALF_PERIOD) SCK = 1'b0;
            expect_held($sformatf("after bit %0d of %b", 10 - k, word));
        end
    endtask

    task automatic load();
        #(HALF_PERIOD);
        expect_held("before SLD");
        moving = 1'b1;
        SLD = 1'b1;
        #(HALF_PERIOD) moving = 1'b0;
        held_sel = SEL;
        held_vmen = VMEN;
        SLD = 1'b0;
        #(HALF_PERIOD);
    endtask

    task automatic reset_pulse(input real width);
        moving = 1'b1;
        RSTN = 1'b0;
        #1 expect_clear("reset asserted");
        #(width - 1) moving = 1'b0;
        held_sel = '0;
        held_vmen = 1'b0;
        RSTN = 1'b1;
    endtask

    // the vector of the selects, summed over the groups
    task automatic check_code(input int u, input int v, input logic enable);
        int real_part;
        int imaginary_part;
        int high;
        int phase;

        checks++;
        loads++;
        if (!known({SEL, VMEN})) begin
            fail($sformatf("U=%0d V=%0d VMEN=%b: unknown output SEL=%b VMEN=%b", u, v, enable, SEL, VMEN));
            return;
        end
        if (VMEN !== enable)
            fail($sformatf("U=%0d V=%0d: VMEN=%b, loaded %b", u, v, VMEN, enable));
        if (!enable) begin
            if (SEL !== 20'b0)
                fail($sformatf("U=%0d V=%0d with VMEN low: SEL=%b", u, v, SEL));
            return;
        end

        real_part = 0;
        imaginary_part = 0;
        for (int g = 0; g < 5; g++) begin
            high = 0;
            phase = 0;
            for (int p = 0; p < 4; p++)
                if (SEL[4 * g + p]) begin
                    high++;
                    phase = p;
                end
            if (high != 1) begin
                fail($sformatf("U=%0d V=%0d: group %0d has %0d selects high (SEL=%b)", u, v, g, high, SEL));
                continue;
            end
            case (phase)
                0: real_part += 1 << g;
                1: imaginary_part += 1 << g;
                2: real_part -= 1 << g;
                3: imaginary_part -= 1 << g;
            endcase
        end
        if (real_part != u + v - 31 || imaginary_part != u - v)
            fail($sformatf("U=%0d V=%0d: vector (%0d, %0d), expected (%0d, %0d) (SEL=%b)",
                           u, v, real_part, imaginary_part, u + v - 31, u - v, SEL));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset from time zero, with clocks and a load that it must hold off
        // RSTN goes from X to 0 in the nonblocking region, so that the registers have started to wait for its edge
        RSTN <= 1'b0;
        #1 expect_clear("reset from time zero");
        shift_in(11'h7ff);
        SLD = 1'b1;
        #(HALF_PERIOD) expect_clear("SLD under reset");
        SLD = 1'b0;
        #(HALF_PERIOD) expect_clear("reset held");
        #3 moving = 1'b0;
        RSTN = 1'b1;
        #(HALF_PERIOD);

        // every code, both ways of VMEN
        for (int enable = 1; enable >= 0; enable--)
            for (int u = 0; u < 32; u++)
                for (int v = 0; v < 32; v++) begin
                    shift_in({enable[0], u[4:0], v[4:0]});
                    load();
                    check_code(u, v, enable[0]);
                end

        // a reset between clock edges after a load
        shift_in({1'b1, 5'd21, 5'd10});
        load();
        check_code(21, 10, 1'b1);
        SDI = 1'b1;
        #(HALF_PERIOD) SCK = 1'b1;
        #3 reset_pulse(4.0);
        #(HALF_PERIOD - 7) SCK = 1'b0;
        expect_clear("after a reset with SCK high");

        // the shift register is cleared too, so a bare load keeps the vm off
        load();
        expect_clear("bare load after reset");

        // a reset halfway through a word
        shift_in({1'b1, 5'd31, 5'd31});
        load();
        check_code(31, 31, 1'b1);
        shift_in({1'b1, 5'd0, 5'd0}, 6);
        #3 reset_pulse(4.0);
        shift_in(11'b0, 5);
        load();
        expect_clear("load of a word cut by reset");

        // the vm comes back after a reset
        shift_in({1'b1, 5'd5, 5'd26});
        load();
        check_code(5, 26, 1'b1);

        if (loads != CODES + 3)
            fail($sformatf("%0d codes checked, expected %0d", loads, CODES + 3));
        if (checks == 0 || reset_checks < 8)
            fail($sformatf("%0d checks and %0d reset checks ran", checks, reset_checks));
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #2ms;
        fail("no end within 2 ms");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
