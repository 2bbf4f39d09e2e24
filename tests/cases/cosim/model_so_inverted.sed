# Case: model whose SO shows the inverted state; the truth table must fail.
s/buf bso (SO, state);/not bso (SO, state);/
