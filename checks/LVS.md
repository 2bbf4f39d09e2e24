# Cell LVS (checks/lvs.sh)

Magic's LVS netlist against the hand-written schematic with netgen, plus three terms netgen
does not give by itself. Pass only when all hold:

- netgen, with the kit's `sky130A_setup.tcl` and MOSFET parallel merging turned off
  (`netgen_setup.tcl`): "Circuits match uniquely", no property errors, nothing that failed
  to match;
- the same number of nfets and pfets in both netlists;
- the same ports in the same order on both `.subckt` lines.

Measured with netgen on this machine (og_sdfso_4 v0 extraction, the schematic edited on a
copy, one device at a time):

- With the kit's setup alone, two ports exchanged in the schematic's `.subckt` line (D and SI,
  Q and SO) still give "Circuits match uniquely" and no property errors: netgen matches the
  top-level pins by name. Hence the port-order term.
- With the kit's setup alone, one of the four Q nfet fingers at W +2 % passes (the group's
  summed W moves 0.5 %); with parallel merging off it gives property errors. Hence
  `netgen_setup.tcl`.
- The W and L tolerance is relative, 1 %: for an nfet drawn W 0.65 the schematic W 0.6560,
  0.6564, 0.6565 and 0.6436 pass, 0.6566, 0.6570, 0.6435 and 0.6434 give property errors; for
  L 0.15, 0.1486, 0.1514 and 0.1515 pass, 0.1516, 0.1485 and 0.1484 fail. The cases of
  `tests/cases/lvs/schematic` therefore step 1.1 and 0.9 times the tolerance read from the
  kit's setup file, not the edge itself, where rounding decides.

Cases: `tests/cases/lvs/*.tcl` damage the layout (run by tests/1_physical/13_lvs.sh);
`tests/cases/lvs/schematic/*.tcl` damage the schematic through `damage_spice.tcl` (run by
15_lvs_schematic.sh); each failing case names the reason it must fail for.
