# Studies

Layout and circuit explorations that are not cells of the library: nothing here is built,
characterised or shipped, and no Makefile target reads this folder.

- `og_sdfso_4_c/`: a 13-site placement of og_sdfso_4's 40 devices with no signal routing,
  and the notes on why a met1-free layout at that width was not reached (NOTES.md).
