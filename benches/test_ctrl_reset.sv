`timescale 1ns / 1ps

module test_ctrl_reset;

    logic clock;
    logic reset_n;
    logic test;
    logic comp_en;
    logic test_bias;
    logic norm;
    logic rev;
    logic kick;

    int unknown_outputs = 0;
    int wrong_outputs = 0;

    test_ctrl dut (
        .CLK(clock),
        .RST_N(reset_n),
        .TEST(test),
        .COMP_EN(comp_en),
        .TEST_BIAS(test_bias),
        .NORM(norm),
        .REV(rev),
        .KICK(kick)
    );

    // Every output is counted that is X or Z, and every known output that is
    // not NORMAL's, at each check.
    task automatic check_normal(input string when);
        logic [4:0] outputs;
        string names [5] = '{"COMP_EN", "TEST_BIAS", "NORM", "REV", "KICK"};
        logic [4:0] expected = 5'b00100;
        outputs = {comp_en, test_bias, norm, rev, kick};
        for (int i = 0; i < 5; i++) begin
            if (outputs[4 - i] !== 1'b0 && outputs[4 - i] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown: %s is %b %s", names[i], outputs[4 - i], when);
            end else if (outputs[4 - i] !== expected[4 - i]) begin
                wrong_outputs++;
                $display("wrong: %s is %b %s, expected NORMAL's %b", names[i], outputs[4 - i], when, expected[4 - i]);
            end
        end
    endtask

    task automatic clock_cycles(input int count);
        repeat (count) begin
            #250 clock = 1'b1;
            #500 clock = 1'b0;
            #250;
        end
    endtask

    // into KICKED from NORMAL
    task automatic enter_test_mode;
        test = 1'b1;
        clock_cycles(6);
    endtask

    initial begin
        clock = 1'b0;
        reset_n = 1'b1;
        test = 1'b0;

        // from power-up, with nothing clocked
        #100 reset_n = 1'b0;
        #10 check_normal("in the reset from power-up");
        #100 reset_n = 1'b1;
        #10 check_normal("after the reset from power-up");

        // asserted between clocks from KICKED, with CLK and TEST in each state
        for (int level = 0; level < 6; level++) begin
            reset_n = 1'b1;
            test = 1'b0;
            clock_cycles(4);
            enter_test_mode();
            clock = level % 2;
            case (level / 2)
                0: test = 1'b0;
                1: test = 1'b1;
                default: test = 1'bx;
            endcase
            #100 reset_n = 1'b0;
            #10 check_normal($sformatf("in reset with CLK %b and TEST %b", clock, test));
            clock = ~clock;
            #10 check_normal($sformatf("in reset after CLK moved to %b, TEST %b", clock, test));
            #100 reset_n = 1'b1;
            #10 check_normal($sformatf("after the reset with CLK %b and TEST %b", clock, test));
        end

        // released with TEST unknown, then clocked with TEST low
        test = 1'bx;
        reset_n = 1'b0;
        #100 reset_n = 1'b1;
        test = 1'b0;
        clock_cycles(3);
        check_normal("three clocks after a reset with TEST unknown");

        // asserted at a rising edge
        enter_test_mode();
        #250 clock = 1'b1;
        reset_n = 1'b0;
        #10 check_normal("in a reset asserted at a rising edge");
        #490 clock = 1'b0;
        #250 reset_n = 1'b1;
        #10 check_normal("after a reset asserted at a rising edge");

        // a reset glitch of 1 ns in the middle of a low clock phase
        enter_test_mode();
        #500 reset_n = 1'b0;
        #1 reset_n = 1'b1;
        #10 check_normal("after a 1 ns reset between clocks");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_outputs = %0d", wrong_outputs);
        if (unknown_outputs > 0 || wrong_outputs > 0)
            $fatal(1, "test_ctrl has %0d unknown and %0d wrong outputs after reset", unknown_outputs, wrong_outputs);
        $finish;
    end

endmodule
