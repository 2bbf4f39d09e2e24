# UNMET.md of the template cases: it records CLK with one access point (case pin_off_x), as the check writes it

| figure | target | measured | where it comes from |
| --- | --- | --- | --- |
| og_sdfso_4 pin CLK access points | >= 2 on-grid (pin_access_min) | 1 | checks/qa/template_check.py |
