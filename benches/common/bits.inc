* CODE PINS
let supply = @vdd[dc]
let bit4 = floor(code/16)
let bit3 = floor(code/8) - 2*bit4
let bit2 = floor(code/4) - 2*floor(code/8)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit0 = code - 2*floor(code/2)
let level = bit4*supply
alter vc4 dc = $&level
let level = bit3*supply
alter vc3 dc = $&level
let level = bit2*supply
alter vc2 dc = $&level
let level = bit1*supply
alter vc1 dc = $&level
let level = bit0*supply
alter vc0 dc = $&level
echo "code = $&code"
