# og_sdfso_4 at 14 sites (a study, not the cell)

A layout of og_sdfso_4 at 14 sites (6.44 um) that keeps the sizing bench's D-branch widths
(MDn, MDn2 0.65; MDp, MDp2 0.98), drawn while the 13-site v1 (the cell) was drawn, as a
fallback. The width rule (`max_sites_sdfso_4 13` in template.rules) excludes it.

- `og_sdfso_4.tcl`: drawing script (the project's procedures and a few local ones);
  `og_sdfso_4.spice`: its schematic (sizing/muxfit.spice with MDp 0.98, MSp2 0.42,
  SEp 0.42, On 0.65, C2n 0.42; no stack reordered).
- Floorplan: master and slave cores aligned, clock polys full height (x 1.93 ckb: top T2p
  and bottom F1cp; x 2.36 ck: top F2cp and bottom T1p); li walls jog over a neighbouring
  gate to make room for a poly contact; CLK's gate poly crosses the centre band and comes
  down the bottom row's left edge to its pin; three met1 straps (ckb bottom, ck top, seb
  bottom), 10.42 um by the comparison report's measure.
- Gates, as run on it: Magic full DRC 0 between taps and in the abutment array, the kit's
  KLayout deck 0, netgen LVS match, template check failing width.max only (met1.other
  aside, as for the cell).
- Characterised like the cell (its files copied into cells/og_sdfso_4/, `make mag`,
  `make lib`, `report.py write`, in a scratch clone of the v1 commit), against the kit's
  sdfxtp_4 Liberty at tt_025C_1v80: CLK->Q 0.94-0.99x, D setup 1.12-1.33x; at ss_100C_1v60
  CLK->Q 0.72-0.77x, D setup 0.82-1.00x; area 1.17x (the 13-site cell: CLK->Q 0.98-1.07x,
  D setup 1.17-1.29x at tt, area 1.08x).
