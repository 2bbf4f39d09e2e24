# Deliberate test bug: the SITE statement of og_sdfso_4 deleted from the committed OGLE LEF; the
# block build must stop, naming the LEF, not place a cell it cannot check against rows.
# input: ogle_lef
# expect: OGLE LEF .*/lef/ogle.lef: macro og_sdfso_4 has no site
sed -i '/^MACRO og_sdfso_4/,/^END og_sdfso_4/{/^ *SITE /d}' "$1"
