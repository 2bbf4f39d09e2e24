* og_sdfso_4_c: positive-edge scan flip-flop, Q drive 4, separate scan-out SO.
* Experimental compact layout variant of og_sdfso_4 (same ports, same function).
* Hand-written transistor schematic; never derived from the layout.
* next state = (D & !SE) | (SI & SE)
* Nodes: seb = !SE; ckb = !CLK; ck = !ckb; mx = mux output (inverted data);
* m1/m2 master latch (m2 = !data); s1/s2 slave latch (s2 = !data); Q, SO from s2.
* All pull-ups W 0.42 except the Q fingers; every device W >= 0.42.

.subckt og_sdfso_4_c CLK D SE SI VGND VNB VPB VPWR Q SO

* scan-enable inverter
XSEn seb SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSEp seb SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* clock inverters: ckb = !CLK, ck = !ckb
XC1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* scan mux: two tristate inverters into mx, D when SE=0, SI when SE=1
XMDp  pd  SE  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMDp2 mx  D   pd   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMDn  nd  seb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDn2 mx  D   nd   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSp  ps  seb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSp2 mx  SI  ps   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSn  ns  SE  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSn2 mx  SI  ns   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* master: transmission gate open while CLK is low, inverter, clocked feedback
XT1n m1 ckb mx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1p m1 ck  mx VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM2n m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2p m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XF1p  pf1 m2  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XF1p2 m1  ckb pf1  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XF1n  nf1 m2  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1n2 m1  ck  nf1  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* slave: transmission gate open while CLK is high, inverter, clocked feedback
XT2n s1 ck  m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2p s1 ckb m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XS2n s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS2p s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XF2p  pf2 s2  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XF2p2 s1  ck  pf2  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XF2n  nf2 s2  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2n2 s1  ckb nf2  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* Q: drive 4, four fingers
XQn1 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQn2 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQn3 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQn4 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQp1 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQp2 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQp3 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQp4 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* SO: its own small inverter from s2, so a load on SO never reaches Q
XOn SO s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOp SO s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.ends og_sdfso_4_c
