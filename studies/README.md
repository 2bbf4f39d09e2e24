# Studies

Layout and circuit explorations that are not cells of the library: nothing here is built,
characterised or shipped, and no Makefile target reads this folder.

- `og_sdfso_4_c/`: a 13-site placement of og_sdfso_4's 40 devices with no signal routing,
  and the notes on why a met1-free layout at that width was not reached (NOTES.md).
- `og_sdfso_4_v1/`: the floorplan study for og_sdfso_4 v1 (at most 13 sites): width budget,
  the aligned master/slave cores on two full-height clock polys, the crossings left, what the
  kit's sdfxtp_4 does in its mux, rules measured, and why a routed 13-site layout did not
  close (NOTES.md). No layout is committed yet.
