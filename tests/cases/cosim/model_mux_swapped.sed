# Deliberate test bug, applied by tests/2_timing/21_model_truth.sh to a copy of the model: breaks
# the scan mux (it picks D when SE=1 and SI when SE=0); the truth table must fail.
s/(SE_d === 1'b0) ? D_d :/(SE_d === 1'b0) ? SI_x :/
s/(SE_d === 1'b1) ? SI_d :/(SE_d === 1'b1) ? D_d :/
s/SI_x/SI_d/
