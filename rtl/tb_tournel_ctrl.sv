`timescale 1ns / 1ps

module tb_tournel_ctrl;
    // settling time after each change of the inputs before a check
    parameter real SETTLE = 1.0;
    // mismatches printed in full; the rest are only counted
    parameter int SHOWN = 20;

    logic en, ok, trim0, trim1, trim2;
    wire pdb, rst, rstb, th0, th1, th2, th3, th4, th5, th6;

    tournel_ctrl dut (
        .en(en), .ok(ok), .trim0(trim0), .trim1(trim1), .trim2(trim2),
        .pdb(pdb), .rst(rst), .rstb(rstb),
        .th0(th0), .th1(th1), .th2(th2), .th3(th3), .th4(th4), .th5(th5), .th6(th6)
    );

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int low_checks = 0;

    // reference model, bit order {th6..th0, rstb, rst, pdb}; x where the inputs leave a bit undefined
    function automatic logic [9:0] reference(input logic e, input logic o, input logic t0, input logic t1,
                                             input logic t2);
        logic [9:0] r;
        int level;
        r = 'x;
        if (e === 1'b0) begin  // power-down: shorted whatever ok is, even x or z
            r[0] = 1'b0; r[1] = 1'b1; r[2] = 1'b0;
        end else if (e === 1'b1 && o === 1'b0) begin  // enabled, waiting for ok
            r[0] = 1'b1; r[1] = 1'b1; r[2] = 1'b0;
        end else if (e === 1'b1 && o === 1'b1) begin  // released
            r[0] = 1'b1; r[1] = 1'b0; r[2] = 1'b1;
        end else if (e === 1'b1) begin
            r[0] = 1'b1;
        end
        if (!$isunknown({t2, t1, t0})) begin
            level = 0;
            if (t0) level += 1;
            if (t1) level += 2;
            if (t2) level += 4;
            for (int i = 0; i < 7; i++) r[3 + i] = (i < level) ? 1'b1 : 1'b0;
        end
        return r;
    endfunction

    function automatic string bit_name(input int i);
        case (i)
            0: return "pdb";
            1: return "rst";
            2: return "rstb";
            default: return $sformatf("th%0d", i - 3);
        endcase
    endfunction

    task automatic check(input string where);
        logic [9:0] got, want;
        #(SETTLE);
        got = {th6, th5, th4, th3, th2, th1, th0, rstb, rst, pdb};
        want = reference(en, ok, trim0, trim1, trim2);
        checks++;
        for (int i = 0; i < 10; i++) begin
            if (!$isunknown(want[i]) && got[i] !== want[i]) begin
                failures++;
                if (failures <= SHOWN)
                    $display("mismatch: %s: en=%b ok=%b trim=%b%b%b: %s = %b, reference %b", where, en, ok,
                             trim2, trim1, trim0, bit_name(i), got[i], want[i]);
            end
        end
        // power-down after en has fallen: every output must be known whatever ok does
        if (en === 1'b0) begin
            low_checks++;
            for (int i = 0; i < 10; i++) begin
                if ($isunknown(got[i])) begin
                    unknown_outputs++;
                    if (unknown_outputs <= SHOWN)
                        $display("unknown: %s: en=%b ok=%b trim=%b%b%b: %s = %b", where, en, ok, trim2, trim1,
                                 trim0, bit_name(i), got[i]);
                end
            end
        end
    endtask

    task automatic set_code(input int c);
        {trim2, trim1, trim0} = c[2:0];
    endtask

    // every pair of (en, ok) states; where both change, en first, ok first and both at once
    task automatic edge_orders(input int c);
        for (int s = 0; s < 4; s++) begin
            for (int t = 0; t < 4; t++) begin
                set_code(c);
                {en, ok} = s[1:0];
                check($sformatf("code %0d, from en,ok=%b", c, s[1:0]));
                if (s[1] != t[1] && s[0] != t[0]) begin
                    en = t[1];
                    check($sformatf("code %0d, %b to %b, en first", c, s[1:0], t[1:0]));
                    ok = t[0];
                    check($sformatf("code %0d, %b to %b, then ok", c, s[1:0], t[1:0]));
                    {en, ok} = s[1:0];
                    check($sformatf("code %0d, back to %b", c, s[1:0]));
                    ok = t[0];
                    check($sformatf("code %0d, %b to %b, ok first", c, s[1:0], t[1:0]));
                    en = t[1];
                    check($sformatf("code %0d, %b to %b, then en", c, s[1:0], t[1:0]));
                    {en, ok} = s[1:0];
                    check($sformatf("code %0d, back to %b", c, s[1:0]));
                end
                {en, ok} = t[1:0];
                check($sformatf("code %0d, %b to %b", c, s[1:0], t[1:0]));
            end
        end
    endtask

    // the channel's own sequences and glitches, with short pulses between the checks
    task automatic scenarios(input int c);
        set_code(c);
        en = 0; ok = 0;
        check("asleep");
        repeat (3) begin
            ok = 1; #0.2; ok = 0;  // ok glitching while en is low
            check("ok glitch, en low");
        end
        ok = 1;
        check("ok high, en low");
        ok = 0;
        en = 1;
        check("wake: en rises, ok low");
        ok = 1; #0.2; ok = 0;
        check("wake: ok glitch");
        ok = 1;
        check("wake: ok rises");
        en = 0;
        check("sleep: en falls with ok high");
        ok = 0;
        check("sleep: ok falls after en");
        en = 1; ok = 1;
        check("wake: both at once");
        en = 0; #0.2; en = 1;
        check("en glitch low with ok high");
        ok = 0;
        check("ok falls while enabled");
        en = 0;
        check("sleep: en falls with ok low");
        en = 1; #0.2; en = 0;
        check("en glitch high with ok low");
        ok = 1; en = 1; #0.2; en = 0;
        check("en glitch high with ok high");
        ok = 0;
        check("asleep again");
    endtask

    // the trim moved under every (en, ok) state: the decode has no dependence on en
    task automatic trim_walk();
        for (int s = 0; s < 4; s++) begin
            {en, ok} = s[1:0];
            for (int c = 0; c < 8; c++) begin
                set_code(c);
                check($sformatf("trim walk up, en,ok=%b", s[1:0]));
            end
            for (int c = 7; c >= 0; c--) begin
                set_code(c ^ (c >> 1));
                check($sformatf("trim gray walk, en,ok=%b", s[1:0]));
            end
        end
    endtask

    // every input vector after every other: no hidden state in any direction
    task automatic all_transitions();
        for (int a = 0; a < 32; a++) begin
            for (int b = 0; b < 32; b++) begin
                {en, ok, trim2, trim1, trim0} = a[4:0];
                check($sformatf("vector %05b", a[4:0]));
                {en, ok, trim2, trim1, trim0} = b[4:0];
                check($sformatf("vector %05b to %05b", a[4:0], b[4:0]));
            end
        end
    endtask

    // from an x start and with ok unknown or floating, en falling must leave every output known
    task automatic reset_test(input int c);
        en = 'x; ok = 'x; trim0 = 'x; trim1 = 'x; trim2 = 'x;
        check("x start");
        set_code(c);
        check("x start, trim set");
        en = 0;
        check("x start, en falls, ok x");
        ok = 'z;
        check("en low, ok z");
        ok = 1;
        check("en low, ok high");
        ok = 'x;
        check("en low, ok x again");
        en = 1; ok = 0;
        check("enabled from x");
        ok = 'x;
        check("enabled, ok x");
        en = 0;
        check("en falls with ok x");
        ok = 'z;
        check("en low, ok z after falling");
        en = 'x;
        check("en x");
        en = 0;
        check("en falls from x, ok z");
    endtask

    initial begin
        for (int c = 0; c < 8; c++) reset_test(c);
        for (int c = 0; c < 8; c++) edge_orders(c);
        for (int c = 0; c < 8; c++) scenarios(c);
        trim_walk();
        all_transitions();
        $display("checks = %0d", checks);
        $display("low_checks = %0d", low_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("tb_tournel_ctrl done");
        $finish;
    end
endmodule
