# expect: fail
# target: v
# Deliberate test bug: D and SE exchanged in the model's port list (module header only).
1,/^);/{
s/^    D,$/    TMP,/
s/^    SE,$/    D,/
s/^    TMP,$/    SE,/
}
