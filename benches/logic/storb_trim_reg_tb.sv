`timescale 1ns / 1ps

module storb_trim_reg_tb;

    // 10 MHz tester clock, SDI moved in the middle of the low phase
    localparam time QUARTER = 25ns;
    localparam time SETTLE = 10ns;
    localparam int REPORTED = 20;

    logic       clk = 0;
    logic       rst_n = 1;
    logic       sdi = 0;
    logic       latch = 0;

    logic       first_sdo, second_sdo, model_first_sdo, model_second_sdo;
    logic [7:0] first_trim, second_trim, model_first_trim, model_second_trim;

    // what the tester has shifted into each register and what it expects on TRIM
    logic [7:0] first_contents, second_contents, first_held, second_held;

    int failures = 0;
    int checks = 0;

    storb_trim_reg first (
        .CLK(clk), .RST_N(rst_n), .SDI(sdi), .LATCH(latch), .SDO(first_sdo), .TRIM(first_trim)
    );
    storb_trim_reg second (
        .CLK(clk), .RST_N(rst_n), .SDI(first_sdo), .LATCH(latch), .SDO(second_sdo), .TRIM(second_trim)
    );

    storb_trim_model first_model (
        .CLK(clk), .RST_N(rst_n), .SDI(sdi), .LATCH(latch), .SDO(model_first_sdo), .TRIM(model_first_trim)
    );
    storb_trim_model second_model (
        .CLK(clk), .RST_N(rst_n), .SDI(model_first_sdo), .LATCH(latch), .SDO(model_second_sdo),
        .TRIM(model_second_trim)
    );

    // every check also fails on an unknown output and on any disagreement with the model
    task automatic check(input string what, input logic [7:0] got, input logic [7:0] expected);
        logic [17:0] outputs;
        logic [17:0] modelled;
        string       fault;

        outputs = {first_sdo, first_trim, second_sdo, second_trim};
        modelled = {model_first_sdo, model_first_trim, model_second_sdo, model_second_trim};
        checks++;
        if (got !== expected)
            fault = $sformatf("got %b, expected %b", got, expected);
        else if ($isunknown(outputs))
            fault = $sformatf("unknown output, SDO %b %b, TRIM %b %b", first_sdo, second_sdo, first_trim, second_trim);
        else if (outputs !== modelled)
            fault = $sformatf("outputs %h, model %h", outputs, modelled);
        else
            return;

        failures++;
        if (failures <= REPORTED)
            $display("FAIL %s at %t: %s", what, $realtime, fault);
    endtask

    task automatic check_held(input string what);
        check({what, ", first TRIM"}, first_trim, first_held);
        check({what, ", second TRIM"}, second_trim, second_held);
    endtask

    // one CLK pulse; SDO must hold through the rise and move to the next bit on the fall
    task automatic pulse(input logic bit_in, input logic [15:0] first_stream, input logic [15:0] second_stream,
                         input int shifted);
        sdi = bit_in;
        #(QUARTER) clk = 1;
        #(SETTLE);
        check("SDO through the rise, first", 8'(first_sdo), 8'(first_stream[15 - shifted]));
        check("SDO through the rise, second", 8'(second_sdo), 8'(second_stream[15 - shifted]));
        check_held("TRIM while shifting");
        #(2 * QUARTER - SETTLE) clk = 0;
        #(SETTLE);
        check("SDO after the fall, first", 8'(first_sdo), 8'(first_stream[14 - shifted]));
        check("SDO after the fall, second", 8'(second_sdo), 8'(second_stream[14 - shifted]));
        #(QUARTER - SETTLE);
    endtask

    task automatic send_code(input logic [7:0] code);
        logic [15:0] first_stream;
        logic [15:0] second_stream;

        first_stream = {first_contents, code};
        second_stream = {second_contents, first_contents};
        for (int shifted = 0; shifted < 8; shifted++)
            pulse(code[7 - shifted], first_stream, second_stream, shifted);
        second_contents = first_contents;
        first_contents = code;
    endtask

    // LATCH pulse with CLK stopped low; TRIM follows the rise and holds through the fall
    task automatic pulse_latch();
        #(QUARTER) latch = 1;
        first_held = first_contents;
        second_held = second_contents;
        #(SETTLE);
        check_held("TRIM after the LATCH rise");
        #(2 * QUARTER - SETTLE) latch = 0;
        #(SETTLE);
        check_held("TRIM after the LATCH fall");
        #(QUARTER - SETTLE);
    endtask

    task automatic check_reset(input string what);
        check({what, ", first TRIM"}, first_trim, 8'd128);
        check({what, ", second TRIM"}, second_trim, 8'd128);
        check({what, ", first SDO"}, 8'(first_sdo), 8'd1);
        check({what, ", second SDO"}, 8'(second_sdo), 8'd1);
    endtask

    task automatic forget_contents();
        first_contents = 8'd128;
        second_contents = 8'd128;
        first_held = 8'd128;
        second_held = 8'd128;
    endtask

    // reset with no clock edge, held against CLK and LATCH, and in the middle of a code
    task automatic test_reset();
        #(2 * QUARTER) rst_n = 0;
        #(SETTLE);
        check_reset("reset from power-up");

        sdi = 0;
        #(QUARTER) clk = 1;
        #(QUARTER) latch = 1;
        #(QUARTER) clk = 0;
        #(QUARTER) latch = 0;
        #(SETTLE);
        check_reset("CLK and LATCH during reset");

        #(QUARTER) rst_n = 1;
        #(QUARTER);
        forget_contents();
        check_reset("reset released");
        pulse_latch();

        send_code(8'h3c);
        pulse_latch();
        sdi = 0;
        for (int i = 0; i < 3; i++) begin
            #(QUARTER) clk = 1;
            #(2 * QUARTER) clk = 0;
            #(QUARTER);
        end
        #(QUARTER) clk = 1;
        #(SETTLE) rst_n = 0;
        #(SETTLE);
        check_reset("reset with CLK high");
        #(QUARTER) clk = 0;
        #(QUARTER) rst_n = 1;
        #(QUARTER);
        forget_contents();
        check_reset("reset released after CLK high");

        send_code(8'hc3);
        #(QUARTER) latch = 1;
        #(SETTLE) rst_n = 0;
        #(SETTLE);
        check_reset("reset with LATCH high");
        #(QUARTER) latch = 0;
        #(QUARTER) rst_n = 1;
        #(QUARTER);
        forget_contents();

        // two codes through the chain show that both shift registers reset to 128 as well
        send_code(8'h00);
        send_code(8'h00);
        pulse_latch();
    endtask

    task automatic test_all_codes();
        for (int code = 0; code < 256; code++) begin
            send_code(8'(code));
            pulse_latch();
            check("code loaded", first_trim, 8'(code));
        end
    endtask

    // the second register takes the first one's previous contents, with or without a LATCH between codes
    task automatic test_chain();
        logic [7:0] codes [8] = '{8'ha5, 8'h5a, 8'hff, 8'h00, 8'h01, 8'h80, 8'h7f, 8'hfe};
        logic [7:0] previous;

        for (int i = 0; i < 8; i++) begin
            previous = first_contents;
            send_code(codes[i]);
            pulse_latch();
            check("chained register", second_trim, previous);
        end

        send_code(8'h96);
        send_code(8'h69);
        pulse_latch();
        check("two codes, then LATCH, second", second_trim, 8'h96);
        check("two codes, then LATCH, first", first_trim, 8'h69);
    endtask

    // CLK pulses while LATCH is high, including a LATCH fall with CLK high, must shift nothing
    task automatic test_latch_high();
        logic [15:0] first_stream;
        logic [15:0] second_stream;

        send_code(8'h5a);
        pulse_latch();
        #(QUARTER) latch = 1;
        first_held = first_contents;
        second_held = second_contents;
        for (int i = 0; i < 8; i++) begin
            sdi = ~sdi;
            #(QUARTER) clk = 1;
            #(2 * QUARTER) clk = 0;
            #(SETTLE);
            check("SDO with LATCH high, first", 8'(first_sdo), 8'(first_contents[7]));
            check("SDO with LATCH high, second", 8'(second_sdo), 8'(second_contents[7]));
            check_held("TRIM with LATCH high");
            #(QUARTER - SETTLE);
        end

        sdi = 1;
        #(QUARTER) clk = 1;
        #(QUARTER) latch = 0;
        #(QUARTER) clk = 0;
        #(SETTLE);
        check("SDO after LATCH fell with CLK high, first", 8'(first_sdo), 8'(first_contents[7]));
        check("SDO after LATCH fell with CLK high, second", 8'(second_sdo), 8'(second_contents[7]));
        #(QUARTER - SETTLE);
        pulse_latch();
        check("nothing shifted with LATCH high", first_trim, 8'h5a);

        // CLK kept running through a LATCH pulse that rises with CLK high
        first_stream = {first_contents, 8'hb4};
        second_stream = {second_contents, first_contents};
        for (int shifted = 0; shifted < 7; shifted++)
            pulse(first_stream[7 - shifted], first_stream, second_stream, shifted);
        sdi = first_stream[0];
        #(QUARTER) clk = 1;
        #(QUARTER) latch = 1;
        second_contents = first_contents;
        first_contents = 8'hb4;
        first_held = first_contents;
        second_held = second_contents;
        #(QUARTER) clk = 0;
        for (int i = 0; i < 2; i++) begin
            sdi = ~sdi;
            #(2 * QUARTER) clk = 1;
            #(2 * QUARTER) clk = 0;
        end
        #(QUARTER) latch = 0;
        #(SETTLE);
        check_held("LATCH with CLK running");
        check("SDO after LATCH with CLK running, first", 8'(first_sdo), 8'(first_contents[7]));
        #(QUARTER - SETTLE);
        pulse_latch();
    endtask

    initial begin
        #(10ms);
        $display("watchdog: the testbench did not finish");
        $fatal(1);
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        test_reset();
        test_all_codes();
        test_chain();
        test_latch_high();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
