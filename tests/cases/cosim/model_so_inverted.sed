# Deliberate test bug, applied by tests/2_timing/21_model_truth.sh to a copy of the model: breaks
# SO (it shows the inverted state); the truth table must fail.
s/buf bso (SO, state);/not bso (SO, state);/
