# Unmet figures

One row a figure the library does not yet meet. CI prints this list; no release is cut while it holds a row.

| figure | target | measured | where it comes from |
| --- | --- | --- | --- |
| og_sdfso_4 width | <= 13 sites (max_sites_sdfso_4) | 19 sites (8.740 um) | checks/qa/template_check.py |
| og_sdfso_4 met1 outside the rails | none (met1 only in the rails) | 9 shapes, 4.6954 um2, length 24.310 um (longer sides) | checks/qa/template_check.py |
