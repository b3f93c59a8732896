akiden_dac step error over the 32 codes, half-unit off

Xdut vdd 0 b0 b1 b2 b3 b4 half vg2 akiden_dac

Vdd vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vhalf half 0 0
.csparam vsup={vdd}

.control
set num_threads=1
let vg = vector(32)
let code = 0

* every code on the operating point, vg2 kept in the const plot
repeat 32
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
  op
  let level = v(vg2)
  setplot const
  let vg[code] = op.level
  let code = code + 1
end

* worst step against the mean step
let mean_step = (vg[0] - vg[31]) / 31
let step_error_lsb = 0
let j = 0
repeat 31
  let error = abs(vg[j] - vg[j+1] - mean_step) / mean_step
  if error > step_error_lsb
    let step_error_lsb = error
  end
  let j = j + 1
end
let step_mv = mean_step * 1e3
print step_error_lsb step_mv
.endc

.end
