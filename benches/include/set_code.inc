* drive b0..b4 from the const vector setcode, LSB first
let k = 0
let rest = setcode
repeat 5
  if rest - 2*floor(rest/2) > 0.5
    alter vb$&k dc = $&vsup
  else
    alter vb$&k dc = 0
  end
  let rest = floor(rest/2)
  let k = k + 1
end
