* og_sdfso_4: positive-edge scan flip-flop, Q drive 4, separate scan-out SO.
* Hand-written transistor schematic (design intent); never derived from the layout.
* next state = (D & !SE) | (SI & SE)
* Nodes: seb = !SE; ckb = !CLK; ck = !ckb; mx = inverted mux output;
* master: transmission gate T1 (open while CLK low) into m1, inverter M2 to m2,
*   clocked feedback F1 (m2 -> m1, while CLK high);
* slave: transmission gate T2 (open while CLK high) from m2 into s1, inverter S2 to s2,
*   clocked feedback F2 (s2 -> s1, while CLK low);
* Q: four fingers from s2; SO: its own inverter from s2, so a load on SO never reaches Q.
* Sizes (v1): the sizing bench's candidate (cells/og_sdfso_4/sizing), cut where the 13-site
* floorplan needs it: neighbours across a shared contact take one height (a height step
* costs 0.045 um of pitch), split clock columns need room for a poly run and a diagonal, and
* the split X column holds n + p = 1.405 um. DESIGN.md lists each change; the bench's worst
* ratio to sdfxtp_4 for these sizes is 0.953.

.subckt og_sdfso_4 CLK D SE SI VGND VNB VPB VPWR Q SO

* scan-enable inverter
XSEn seb SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XSEp seb SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.805 l=0.15

* clock inverters: near the kit's sizes (C1 stands in the top row's break, C2 shares a
* VGND/VPWR column with SI and takes its height); C1's n at 0.46 rather than 0.42 moves a
* little delay from setup to CLK->Q
XC1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15
XC1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XC2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* scan mux: mx low when (D and !SE) or (SI and SE); high when both branches are off.
* The D branch is as wide as its split column X (n seb / p SE) allows, since it sets D setup;
* the SI branch is small (n 0.42, p 0.42 / 0.64), in the kit's order (SE and seb next to mx):
* wider, its diffusion on mx would slow D
XMDn  mx D   nd   VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMDn2 nd seb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMSn  mx SE  ns   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSn2 ns SI  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDp  mx D   pd   VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMDp2 pd SE  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.805 l=0.15
XMSp  mx seb ps   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMSp2 ps SI  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* master
XT1n m1 ckb mx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1p m1 ck  mx VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
XM2n m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2p m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XF1n  m1  ck  nf1  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1n2 nf1 m2  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1p  m1  ckb pf1  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XF1p2 pf1 m2  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave
XT2n s1 ck  m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2p s1 ckb m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.595 l=0.15
* S2 in two fingers (XS2nb, XS2pb): with one finger at the largest row width, CLK->Q fall
* was no faster than the kit's
XS2n s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XS2nb s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XS2p s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XS2pb s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XF2n  s1  ckb nf2  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2n2 nf2 s2  VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2p  s1  ck  pf2  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XF2p2 pf2 s2  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Q, drive 4: four fingers
XQn1 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQn2 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQn3 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQn4 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQp1 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQp2 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQp3 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQp4 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* SO: its own inverter from s2, small: it drives one SI pin, and every bit of it loads s2
XOn SO s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOp SO s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.ends og_sdfso_4
