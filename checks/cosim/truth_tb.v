// Truth-table self-test of the og_sdfso_4 model. Each row of the table file:
//   PWR D SI SE CLK Q SO
// sets the inputs (PWR: VPWR; rows with PWR 0 are skipped without USE_POWER_PINS),
// waits 2 ns, gives one CLK rise if CLK is 'r' (none if '-'), waits 2 ns and compares
// Q and SO (0, 1 or x) with the row. Prints one line per failing row and
//   truth: rows R run N failures F skipped S
// Usage: vvp truth_tb.vvp +table=FILE   (compiled with -gspecify [-DUSE_POWER_PINS])
`timescale 1ps / 1ps
module truth_tb;
    reg CLK = 1'b0, D = 1'b0, SI = 1'b0, SE = 1'b0, pwr = 1'b1;
    wire Q, SO;
`ifdef USE_POWER_PINS
    supply0 vgnd;
    og_sdfso_4 dut (.Q(Q), .SO(SO), .CLK(CLK), .D(D), .SE(SE), .SI(SI),
                    .VPWR(pwr), .VGND(vgnd), .VPB(pwr), .VNB(vgnd));
`else
    og_sdfso_4 dut (.Q(Q), .SO(SO), .CLK(CLK), .D(D), .SE(SE), .SI(SI));
`endif

    reg [8*256:1] file, line;
    reg [7:0] cp, cd, csi, cse, cclk, cq, cso;
    integer fin, r, rows, run, fails, skipped;

    function [0:0] lv(input [7:0] c);
        lv = (c == "1") ? 1'b1 : (c == "0") ? 1'b0 : 1'bx;
    endfunction

    initial begin
        rows = 0; run = 0; fails = 0; skipped = 0;
        if (!$value$plusargs("table=%s", file)) begin $display("usage: +table=FILE"); $finish; end
        fin = $fopen(file, "r");
        if (fin == 0) begin $display("cannot open table"); $finish; end
        #10000;
        while ($fgets(line, fin)) begin
            r = $sscanf(line, " %c %c %c %c %c %c %c", cp, cd, csi, cse, cclk, cq, cso);
            if (r == 7 && cp != "#") begin
                rows = rows + 1;
`ifndef USE_POWER_PINS
                if (cp == "0") begin skipped = skipped + 1; end else
`endif
                begin
                    run = run + 1;
                    pwr = lv(cp); D = lv(cd); SI = lv(csi); SE = lv(cse);
                    #2000;
                    if (cclk == "r") begin CLK = 1'b1; #2000; CLK = 1'b0; end else #2000;
                    if (Q !== lv(cq) || SO !== lv(cso)) begin
                        fails = fails + 1;
                        $display("row %0d (%0s): Q=%b SO=%b, table says Q=%0s SO=%0s", rows,
                                 {cp, " ", cd, " ", csi, " ", cse, " ", cclk}, Q, SO, cq, cso);
                    end
                    #2000;
                end
            end
        end
        $display("truth: rows %0d run %0d failures %0d skipped %0d", rows, run, fails, skipped);
        $finish;
    end
endmodule
