* Operating-point trim with the controller's rule: MSB first, the trial bit is kept
* while mid stays above vdd/2, then the half-unit is switched on. Leaves the code in
* the const vector code and the b0..b4 and half sources set.
let code = 0
let bitval = 16
repeat 5
  let setcode = code + bitval
.include set_code.inc
  op
  let above = v(xdut.mid) gt vsup/2
  set above = $&above
  setplot const
  if $above
    let code = setcode
  end
  let bitval = bitval/2
end
let setcode = code
.include set_code.inc
alter vhalf dc = $&vsup
op
echo "code = $&code"
