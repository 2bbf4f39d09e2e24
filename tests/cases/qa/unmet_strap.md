# UNMET.md of the template cases: it records the met1 strap of case met1_strap, as the check writes it

| figure | target | measured | where it comes from |
| --- | --- | --- | --- |
| og_sdfso_4 met1 outside the rails | none (met1 only in the rails) | 1 shapes, 0.1064 um2, length 0.760 um (longer sides) | checks/qa/template_check.py |
