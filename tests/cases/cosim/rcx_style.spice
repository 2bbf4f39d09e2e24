* Test input, not a bug: a made-up netlist that breaks nothing; the damage scripts run on it.
* Case for tests/2_timing/26_cosim_damage_scripts.sh: a made-up netlist in the manner of a
* Magic R+C extraction (split nets with .n/.t suffixes joined by resistors, SO on the
* source side of one device, continuation lines, a wrapped .subckt line).
* damage_cut_so must rewire the gates of X12 and X13 only; damage_swap_d_si must swap
* D and SI on the wrapped .subckt line.
.subckt og_sdfso_4 CLK D SE SI VGND VNB VPB
+ VPWR Q SO
X10 Q a_100_200# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.65 l=0.15
X11 VPWR a_100_200# Q VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=1 l=0.15
X12 VGND a_100_200#.n1 SO.n2 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X13 SO.t1 a_100_200#.n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.3
+ as=0.1 ps=1.3 w=0.64 l=0.15
X14 a_100_200# a_50_60# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X15 a_50_60# SO_b VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
R0 SO SO.n1 12.3
R1 SO.n1 SO.n2 4.5
R2 SO.n1 SO.t1 7.0
R3 a_100_200# a_100_200#.n1 3.3
R4 a_100_200#.n1 a_100_200#.n2 2.2
C0 SO VGND 1.2f
C1 SO.n2 a_100_200#.n1 0.3f
.ends
