* Deliberate test bug: a made-up netlist whose SO is broken (driven by no transistor).
* Case for tests/2_timing/26_cosim_damage_scripts.sh: SO reaches no transistor (only a
* resistor to a dangling node and a capacitor); damage_cut_so must refuse rather than
* write an undamaged copy.
.subckt og_sdfso_4 CLK D SE SI VGND VNB VPB VPWR Q SO
X10 Q a_1_2# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 Q a_1_2# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 SO SO.n1 100
C0 SO.n1 VGND 1f
.ends
