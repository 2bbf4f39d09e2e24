# Deliberate test bug: the STA summary cut in the middle of its first corner row (the rows after it lost).
# input: sta_summary
# expect: line [0-9]+ not understood
n=$(grep -n "^[a-z]*_[0-9]*C_" "$1" | head -1 | cut -d: -f1)
{ head -n $((n - 1)) "$1"; sed -n "${n}p" "$1" | cut -d" " -f1-3; } > "$1.cut" && mv "$1.cut" "$1"
