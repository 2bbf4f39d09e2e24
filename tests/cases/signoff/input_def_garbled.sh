# Deliberate test bug: a line no DEF reader knows added to the COMPONENTS of the block's DEF.
# input: def
# expect: merge_gds: DEF .* does not read
sed -i "/^COMPONENTS /a @@ garbled ;" "$1"
