# Unmet figures

One row a figure the library does not yet meet. CI prints this list; no release is cut while it holds a row.

| figure | target | measured | where it comes from |
| --- | --- | --- | --- |
| og_sdfso_4 width | at most 13 sites (5.98 um), aiming for 12 | 19 sites (8.74 um; 1.58x the area of sdfxtp_4) | v0 floorplan, cells/og_sdfso_4/DESIGN.md |
| og_sdfso_4 internal met1 | 0 (met1 only in the rails) | 9 shapes, 4.62 um2 (about 24 um of links) | v0 joins stages with met1: SE, seb, mx, the clocks, s1 |
