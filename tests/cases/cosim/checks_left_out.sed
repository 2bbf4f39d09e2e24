# Deliberate test bug: a copy of the og_sdfso_4 model whose behavioural timing checks under
# Icarus are compiled out (their `ifdef __ICARUS__ renamed to a name nothing defines), so a
# setup, hold or pulse-width violation no longer turns Q and SO to X. Applied by
# tests/2_timing/22_model_checks.sh to a copy; every "inside" case must then go wrong.
s/^`ifdef __ICARUS__$/`ifdef OGLE_TEST_BUG_CHECKS_LEFT_OUT/
