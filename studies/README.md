# Studies

Layout and circuit explorations that are not cells of the library: the build never builds,
characterises or ships anything here, and no Makefile target reads this folder.

- `og_sdfso_4_c/`: a 13-site placement of og_sdfso_4's 40 devices with no signal routing,
  and the notes on why a met1-free layout at that width was not reached (NOTES.md).
- `og_sdfso_4_v1/`: the floorplan studies that preceded og_sdfso_4 v1 (width budget, aligned
  cores on full-height clock polys, the crossings, the kit's mux, rules measured; NOTES.md,
  attempt2.md) and `w14/`, a 14-site layout that keeps the sizing bench's D branch, drawn
  as a fallback and characterised once (its README). v1 itself is the cell.
