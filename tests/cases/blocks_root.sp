* Litaf runner test: $ROOT in a body
.include $ROOT/tests/cases/blocks_root.inc
.control
op
let tap_v = v(tap)
echo "root_tap = $&tap_v"
.endc
.end
