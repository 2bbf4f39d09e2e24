# expect: fail
# target: lef
# Deliberate test bug: the PIN blocks of D and SI renamed into each other (their END lines
# too), so the macro lists SI second and D fourth.
s/^  PIN D$/  PIN TMP/
s/^  END D$/  END TMP/
s/^  PIN SI$/  PIN D/
s/^  END SI$/  END D/
s/^  PIN TMP$/  PIN SI/
s/^  END TMP$/  END SI/
