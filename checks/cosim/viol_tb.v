// One timing-check case of the og_sdfso_4 model. CLK rises at 10 ns (storing the old
// value) and at 20 ns; the pin under test changes from old to new at 20 ns + AT ps.
// For +pin=CLK, +edge=h makes the 20 ns high pulse AT ps wide, +edge=l makes the low
// pulse before the 20 ns rise AT ps wide. Prints "result Q SO" at 24 ns.
// Usage: vvp viol_tb.vvp +pin=D|SI|SE|CLK +edge=r|f|h|l +at=PS
`timescale 1ps / 1ps
module viol_tb;
    reg CLK = 1'b0, D = 1'b0, SI = 1'b0, SE = 1'b0;
    wire Q, SO;
    og_sdfso_4 dut (.Q(Q), .SO(SO), .CLK(CLK), .D(D), .SE(SE), .SI(SI));
    reg [8*8:1] pin, edge_s;
    integer at;
    reg old;
    initial begin
        if (!$value$plusargs("pin=%s", pin) || !$value$plusargs("edge=%s", edge_s) ||
            !$value$plusargs("at=%d", at)) begin
            $display("usage: +pin= +edge= +at="); $finish;
        end
        old = (edge_s == "f");
        case (pin)
            "D":  begin SE = 1'b0; SI = 1'b0; D = old; end
            "SI": begin SE = 1'b1; D = 1'b0; SI = old; end
            "SE": begin D = 1'b0; SI = 1'b1; SE = old; end
            "CLK": begin SE = 1'b0; D = 1'b1; end
            default: begin $display("bad pin"); $finish; end
        endcase
        if (pin == "CLK" && edge_s == "l") begin
            #10000 CLK = 1'b1;
            #(10000 - at) CLK = 1'b0;
            #(at) CLK = 1'b1;
            #2000 CLK = 1'b0;
        end else if (pin == "CLK") begin
            #10000 CLK = 1'b1;
            #2000 CLK = 1'b0;
            #8000 CLK = 1'b1;
            #(at) CLK = 1'b0;
        end else begin
            #10000 CLK = 1'b1;
            #2000 CLK = 1'b0;
            fork
                #(8000 + at) case (pin)
                    "D": D = !old;
                    "SI": SI = !old;
                    "SE": SE = !old;
                endcase
                #8000 CLK = 1'b1;
                #10000 CLK = 1'b0;
            join
        end
        #(24000 - $time) $display("result %b %b", Q, SO);
        $finish;
    end
endmodule
