# Unmet figures

One row a figure the library does not yet meet. CI prints this list; no release is cut while it holds a row.

| figure | target | measured | where it comes from |
| --- | --- | --- | --- |
| og_sdfso_4 width | <= 13 sites (max_sites_sdfso_4) | 19 sites (8.740 um) | checks/qa/template_check.py |
| og_sdfso_4 met1 outside the rails | none (met1 only in the rails) | 9 shapes, 4.6954 um2, length 24.310 um (longer sides) | checks/qa/template_check.py |
| og_sdfso_4 pin CLK access points | >= 2 on-grid (pin_access_min) | 1 | checks/qa/template_check.py |
| og_sdfso_4 pin D access points | >= 2 on-grid (pin_access_min) | 1 | checks/qa/template_check.py |
| og_sdfso_4 pin SE access points | >= 2 on-grid (pin_access_min) | 1 | checks/qa/template_check.py |
| og_sdfso_4 pin SI access points | >= 2 on-grid (pin_access_min) | 1 | checks/qa/template_check.py |
| og_sdfso_4 pin SO access points | >= 2 on-grid (pin_access_min) | 1 | checks/qa/template_check.py |
| og_sdfso_4 vs sdfxtp_4: area | <= 30.03 um2 (sdfxtp_4) | 47.55 um2 | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: internal met1 length | <= 13.28 um (sdfxtp_4) | 33.54 um | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q rise, tt_025C_1v80, 0.05 ns, 0.005 pF | <= 0.3383 ns (sdfxtp_4) | 0.4862 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q fall, tt_025C_1v80, 0.05 ns, 0.005 pF | <= 0.3437 ns (sdfxtp_4) | 0.5485 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q rise, tt_025C_1v80, 0.2 ns, 0.05 pF | <= 0.4830 ns (sdfxtp_4) | 0.6535 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q fall, tt_025C_1v80, 0.2 ns, 0.05 pF | <= 0.4564 ns (sdfxtp_4) | 0.6874 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup rise, tt_025C_1v80, 0.05 ns | <= 0.1160 ns (sdfxtp_4) | 0.2662 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup fall, tt_025C_1v80, 0.05 ns | <= 0.2112 ns (sdfxtp_4) | 0.4073 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup rise, tt_025C_1v80, 0.2 ns | <= 0.1305 ns (sdfxtp_4) | 0.2724 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup fall, tt_025C_1v80, 0.2 ns | <= 0.2361 ns (sdfxtp_4) | 0.4348 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: leakage, tt_025C_1v80 | <= 0.0100 nW (sdfxtp_4) | 0.0253 nW | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q rise, ss_100C_1v60, 0.05 ns, 0.005 pF | <= 0.6855 ns (sdfxtp_4) | 0.8219 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q fall, ss_100C_1v60, 0.05 ns, 0.005 pF | <= 0.6574 ns (sdfxtp_4) | 0.8799 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q rise, ss_100C_1v60, 0.2 ns, 0.05 pF | <= 0.9112 ns (sdfxtp_4) | 1.0545 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: CLK->Q fall, ss_100C_1v60, 0.2 ns, 0.05 pF | <= 0.8314 ns (sdfxtp_4) | 1.0698 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup rise, ss_100C_1v60, 0.05 ns | <= 0.2645 ns (sdfxtp_4) | 0.4795 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup fall, ss_100C_1v60, 0.05 ns | <= 0.4550 ns (sdfxtp_4) | 0.7752 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup rise, ss_100C_1v60, 0.2 ns | <= 0.2805 ns (sdfxtp_4) | 0.4959 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
| og_sdfso_4 vs sdfxtp_4: D setup fall, ss_100C_1v60, 0.2 ns | <= 0.4713 ns (sdfxtp_4) | 0.8107 ns | reports/og_sdfso_4_vs_sdfxtp_4.md |
