* modulator_code.ctl : tuned codes at the end of a modulator run
.control
let code_end = length(time) - 1
let code_half = v(vdd)[code_end] / 2
let ramp_code = 0
let loop_code = 0
foreach bit 0 1 2 3 4 5 6 7
  let ramp_code = ramp_code + (2 ^ $bit) * (v(ramp_code$bit)[code_end] gt code_half)
end
foreach bit 0 1 2 3
  let loop_code = loop_code + (2 ^ $bit) * (v(loop_code$bit)[code_end] gt code_half)
end
echo "ramp_code = $&ramp_code"
echo "loop_code = $&loop_code"
.endc
