* Operating-point trim with the controller's rule: MSB first, the trial bit is kept
* while mid stays above vdd/2, then the half-unit is switched on. Leaves the code in
* the const vector code and the b0..b4 and half sources set.
let code = 0
let bitval = 16
repeat 5
  let trial = code + bitval
  let k = 0
  let rest = trial
  repeat 5
    if rest - 2*floor(rest/2) > 0.5
      alter vb$&k dc = $&vsup
    else
      alter vb$&k dc = 0
    end
    let rest = floor(rest/2)
    let k = k + 1
  end
  op
  let above = v(xdut.mid) gt vsup/2
  set above = $&above
  setplot const
  if $above
    let code = trial
  end
  let bitval = bitval/2
end
let k = 0
let rest = code
repeat 5
  if rest - 2*floor(rest/2) > 0.5
    alter vb$&k dc = $&vsup
  else
    alter vb$&k dc = 0
  end
  let rest = floor(rest/2)
  let k = k + 1
end
alter vhalf dc = $&vsup
op
let mid_trim = v(xdut.mid)
set mid_trim = $&mid_trim
setplot const
echo "code = $&code"
