// Verilog side of the og_sdfso_4 co-simulation: applies events.txt (checks/cosim/stimulus.tcl)
// to the model, each change at the 50 % point of the SPICE ramp, and writes Q and SO at
// each sample point: "cycle Q SO".
// Usage: vvp cosim_tb.vvp +events=FILE +out=FILE   (compile with -gspecify, and
//        -DUSE_POWER_PINS / -DOGLE_CORNER_<corner> as wanted)
`timescale 1ps / 1ps
module cosim_tb;
    reg CLK = 1'b0, D = 1'b0, SI = 1'b0, SE = 1'b0;
    wire Q, SO;
`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
    og_sdfso_4 dut (.Q(Q), .SO(SO), .CLK(CLK), .D(D), .SE(SE), .SI(SI),
                    .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
`else
    og_sdfso_4 dut (.Q(Q), .SO(SO), .CLK(CLK), .D(D), .SE(SE), .SI(SI));
`endif

    reg [8*256:1] evfile, outfile, sig, line;
    integer fin, fout, t, v, r;
    initial begin
        if (!$value$plusargs("events=%s", evfile) || !$value$plusargs("out=%s", outfile)) begin
            $display("usage: +events=FILE +out=FILE"); $finish;
        end
        fin = $fopen(evfile, "r");
        fout = $fopen(outfile, "w");
        if (fin == 0 || fout == 0) begin $display("cannot open files"); $finish; end
        $fdisplay(fout, "# cycle Q SO (Verilog model at each sample point)");
        while ($fgets(line, fin)) begin
            if (line[8*256:8*255+1] != 0) begin $display("line too long"); $finish; end
            r = $sscanf(line, "%d %s %d", t, sig, v);
            if (r == 3) begin
                if (t > $time) #(t - $time);
                case (sig)
                    "CLK":    CLK = v;
                    "D":      D = v;
                    "SI":     SI = v;
                    "SE":     SE = v;
                    "sample": $fdisplay(fout, "%0d %b %b", v, Q, SO);
                    "end":    begin $fclose(fout); $finish; end
                    default:  begin $display("bad event %0s", sig); $finish; end
                endcase
            end
        end
        $fclose(fout);
        $finish;
    end
endmodule
